from efidle.layout import Decap

CELL = Decap(sites=4, contacts="one")

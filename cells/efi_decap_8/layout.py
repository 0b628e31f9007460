from efidle.layout import Decap

CELL = Decap(sites=8, contacts="one")

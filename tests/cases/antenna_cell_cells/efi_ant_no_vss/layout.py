from efidle.layout import Antenna

CELL = Antenna(sites=2, junction=0.608)

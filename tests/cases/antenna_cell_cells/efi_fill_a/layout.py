from efidle.layout import Fill

CELL = Fill(sites=2)

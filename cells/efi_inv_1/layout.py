from efidle.layout import Cell, Mos

CELL = Cell(
    sites=3,
    nmos=["VSS", Mos("MN", "A", w=0.46), "Y"],
    pmos=["VDD", Mos("MP", "A", w=0.92), "Y"],
)

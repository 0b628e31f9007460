from efidle.layout import Cell, Mos

# n1 keeps one contact low in its column so that Y crosses above it on the 1.26 um track
CELL = Cell(
    sites=4,
    nmos=["Y", Mos("NA", "A", w=0.92), "n1", Mos("NB", "B", w=0.92), "VSS"],
    pmos=["VDD", Mos("PA", "A", w=0.92), "Y", Mos("PB", "B", w=0.92), "VDD"],
    low=("n1",),
    probes=("n1",),
)

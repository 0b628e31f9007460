from efidle.layout import Cell, Mos

# every finger is narrower than a contact, so each column is a dog-bone at the wider pitch
CELL = Cell(
    sites=4,
    nmos=["Y", Mos("NA", "A", w=0.15), "n1", Mos("NB", "B", w=0.15), "VSS"],
    pmos=["VDD", Mos("PA", "A", w=0.15), "Y", Mos("PB", "B", w=0.15), "VDD"],
    low=("n1",),
    probes=("n1",),
)

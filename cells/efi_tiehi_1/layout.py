from efidle.layout import Cell, Mos

# the gate column is split: L_HI's pad sits low over the VSS column and n's pad above it over the n column
CELL = Cell(
    sites=3,
    nmos=["n", Mos("MN", "L_HI", w=0.15), "VSS"],
    pmos=["VDD", Mos("MP", "n", w=0.15), "L_HI"],
    probes=("n",),
)

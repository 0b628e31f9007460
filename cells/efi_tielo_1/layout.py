from efidle.layout import Cell, Mos

# the gate column is split: n's pad sits low over the VSS column and L_LO's pad above it over the L_LO column
CELL = Cell(
    sites=3,
    nmos=["L_LO", Mos("MN", "n", w=0.15), "VSS"],
    pmos=["VDD", Mos("MP", "L_LO", w=0.15), "n"],
    probes=("n",),
)

from efidle.layout import BREAK, Cell, Mos, least_sites

# the NAND2, the inverter and each tie sit in diffusion of their own; every device is 0.15/0.13 um
NMOS = ["Y", Mos("NA", "A", w=0.15), "n1", Mos("NB", "B", w=0.15), "VSS", BREAK,
        "Y2", Mos("N2A", "A2", w=0.15), "n2", Mos("N2B", "A2", w=0.15), "VSS", BREAK,
        "L_LO", Mos("LON", "n_lo", w=0.15), "VSS", BREAK,
        "n_hi", Mos("HIN", "L_HI", w=0.15), "VSS"]
PMOS = ["VDD", Mos("PA", "A", w=0.15), "Y", Mos("PB", "B", w=0.15), "VDD", BREAK,
        "Y2", Mos("P2A", "A2", w=0.15), "p2", Mos("P2B", "A2", w=0.15), "VDD", BREAK,
        "VDD", Mos("LOP", "L_LO", w=0.15), "n_lo", BREAK,
        "VDD", Mos("HIP", "n_hi", w=0.15), "L_HI"]

CELL = Cell(
    sites=least_sites(NMOS, PMOS),
    nmos=NMOS,
    pmos=PMOS,
    low=("n1", "n2", "p2"),
    probes=("n1", "n2", "p2", "n_lo", "n_hi"),
)

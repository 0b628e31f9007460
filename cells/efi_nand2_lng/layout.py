from pathlib import Path

from efidle.layout import Cell, Mos, least_sites
from efidle.lsweep import read_lengths

LN, LP = read_lengths(Path(__file__).with_name("efi_nand2_lng.spice"))
NMOS = ["Y", Mos("NA", "A", w=0.92, l=LN), "n1", Mos("NB", "B", w=0.92, l=LN), "VSS"]
PMOS = ["VDD", Mos("PA", "A", w=0.92, l=LP), "Y", Mos("PB", "B", w=0.92, l=LP), "VDD"]

CELL = Cell(sites=least_sites(NMOS, PMOS), nmos=NMOS, pmos=PMOS, low=("n1",), probes=("n1",))

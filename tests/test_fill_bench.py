import re
from pathlib import Path

import pytest

from efidle import spice
from efidle.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "fill.sp"
EXTRACTED = ROOT / "build" / "extracted" / "efi_fill_1.spice"
TT = Corner("tt", "tt", 1.2, 25.0, "efidle_typ_1p20V_25C.lib")
LIMIT_PA = 1.0

# an off lv NMOS of the kit's least size, drain on VDD and gate, source and body on VSS
STRAY_DEVICE = "XMstray VDD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"


def bench_lines(pattern):
    found = [line for line in BENCH.read_text().splitlines() if re.match(pattern, line)]
    assert len(found) == 1, f"{BENCH}: {len(found)} lines match {pattern}"
    return found[0]


def dc_of(netlist, folder):
    """The fill bench's DC figure of efi_fill_1 for a netlist, measured by the bench's own line."""
    measure = bench_lines(r"let dc_fill_1_pa = ")
    lines = ["efi_fill_1 between the rails"] + spice.header(TT, [netlist])
    lines += [bench_lines(r"vfill1 "), bench_lines(r"xfill1 ")]
    lines = [line.replace("{vdd}", f"{TT.vdd:g}") for line in lines]
    lines += spice.control([measure], ["dc_fill_1_pa"], analysis="op")
    return spice.run(folder, lines, ["dc_fill_1_pa"])["dc_fill_1_pa"]


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: missing; run make extract")
    return EXTRACTED.read_text()


def test_the_drawn_fill_cell_draws_nothing_between_its_rails(extracted, tmp_path):
    assert dc_of(EXTRACTED, tmp_path / "drawn") <= LIMIT_PA


def test_a_device_between_the_rails_breaks_the_dc_row(extracted, tmp_path):
    assert "XMstray" not in extracted
    stray = tmp_path / "efi_fill_1.spice"
    stray.write_text(extracted.replace(".ends efi_fill_1", f"{STRAY_DEVICE}\n.ends efi_fill_1"))
    assert dc_of(stray, tmp_path / "stray") > LIMIT_PA

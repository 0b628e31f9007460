import re
from pathlib import Path

import pytest

from efidle import rowbench, spice
from efidle.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "fill.sp"
DECAP_BENCH = ROOT / "benches" / "decap.sp"
EXTRACTED = ROOT / "build" / "extracted" / "efi_fill_1.spice"
DECAP = ROOT / "build" / "extracted" / "efi_decap_4.spice"
TT = Corner("tt", "tt", 1.2, 25.0, "efidle_typ_1p20V_25C.lib")
LIMIT_PA = 1.0

# an off lv NMOS of the kit's least size, drain on VDD and gate, source and body on VSS
STRAY_DEVICE = "XMstray VDD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"


def bench_lines(pattern, bench=BENCH):
    found = [line for line in bench.read_text().splitlines() if re.match(pattern, line)]
    assert len(found) == 1, f"{bench}: {len(found)} lines match {pattern}"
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


# the decap bench's own capacitance lines, which the supply-step calculation of tests/test_row_benches.py
# holds through rowbench

def test_decap_bench_lines_give_the_rowbench_capacitance(tmp_path):
    if not DECAP.is_file():
        pytest.fail(f"{DECAP}: missing; run make extract")
    lines = ["efi_decap_4 between the rails"] + spice.header(TT, [DECAP])
    lines += [bench_lines(r"vefi4 ", DECAP_BENCH).replace("{vdd}", f"{TT.vdd:g}"),
              bench_lines(r"xefi4 ", DECAP_BENCH)]
    analysis = bench_lines(r"ac lin ", DECAP_BENCH)
    lines += spice.control([bench_lines(r"let cap_efi_4_ff = ", DECAP_BENCH)], ["cap_efi_4_ff"], analysis=analysis)
    bench = spice.run(tmp_path / "bench", lines, ["cap_efi_4_ff"])["cap_efi_4_ff"]
    reading = rowbench.measure(TT, {"efi_decap_4": DECAP}, tmp_path / "rowbench", 1)["efi_decap_4"]
    assert bench == pytest.approx(reading.cap_ff, rel=1e-3)

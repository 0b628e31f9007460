import os
import re
import subprocess
from pathlib import Path

import pytest

from efidle import cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GARBLED = CASES / "cdl_garbled"


def test_one_cell_matches_the_hand_written_view(tmp_path):
    assert cdl.main(["efi_nand2_eq", "--out", str(tmp_path / "one.cdl")]) == 0
    assert (tmp_path / "one.cdl").read_text() == (CASES / "cdl_nand2_eq.cdl").read_text()


def test_committed_view_equals_a_fresh_write(tmp_path):
    assert cdl.main(["--out", str(tmp_path / "efidle.cdl")]) == 0
    assert (tmp_path / "efidle.cdl").read_bytes() == (ROOT / "cdl" / "efidle.cdl").read_bytes()


# number form

@pytest.mark.parametrize("written, kit", [("0.99u", "990.00n"), ("1u", "1.000u"), ("1.12u", "1.12u"),
                                          ("0.15u", "150.00n"), ("1155n", "1.155u"), ("9.2e-7", "920.00n")])
def test_lengths_take_the_kit_form(written, kit):
    assert cdl.kit_form(cdl.length(written, "t.spice")) == kit


def test_kit_sizes_read_back_in_their_own_form():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; this test reads the ihp-sg13g2 kit"
    kit = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    # these few sizes in the kit's view are written off its usual form
    irregular = {"300n", "300.0n", "500.0n", "660.0n", "700.0n", "880.0n"}
    devices = [line for line in kit.read_text().splitlines() if line.startswith("M")]
    sizes = {size for line in devices for size in re.findall(r" [wl]=(\S+)", line)}
    assert len(sizes) > 20
    assert {size for size in sizes if cdl.kit_form(cdl.length(size, "kit")) != size} == irregular


# refused input

@pytest.mark.parametrize("cell, words", [
    ("efi_no_subckt", "efi_no_subckt.spice: no .subckt efi_no_subckt"),
    ("efi_short_line", "efi_short_line.spice: unreadable instance line: XNA sg13_lv_nmos"),
    ("efi_three_nets", "efi_three_nets.spice: XNA has 3 nets where a MOS device has 4"),
    ("efi_no_length", "efi_no_length.spice: XNA has no l"),
    ("efi_no_unit", "efi_no_unit.spice: XNA: 0.92 lies outside 1 nm to 1 mm"),
    ("efi_subcircuit", "efi_subcircuit.spice: XU1 calls sg13g2_inv_1, which is not one of the kit's MOS models"),
    ("efi_m_line", "efi_m_line.spice: .subckt efi_m_line holds a line that is no X instance: MNA"),
    ("efi_extra_port", "efi_extra_port.spice: port C of .subckt efi_extra_port is not declared in"),
    ("efi_missing_port", "efi_missing_port.v.in: port C is not a port of .subckt efi_missing_port"),
    ("efi_no_ground", "efi_no_ground.spice: .subckt efi_no_ground has no VSS port"),
])
def test_garbled_schematic_is_refused_and_writes_nothing(tmp_path, capsys, cell, words):
    out = tmp_path / "out" / "efidle.cdl"
    assert cdl.main(["--cells", str(GARBLED), "efi_inv_ok", cell, "--out", str(out)]) == 1
    assert words in capsys.readouterr().err
    assert not out.parent.exists()


def test_refused_write_keeps_the_old_view(tmp_path):
    out = tmp_path / "efidle.cdl"
    out.write_text("* old\n")
    assert cdl.main(["--cells", str(GARBLED), "efi_inv_ok", "efi_no_length", "--out", str(out)]) == 1
    assert out.read_text() == "* old\n" and list(tmp_path.iterdir()) == [out]


def test_swapped_directions_are_refused(tmp_path, capsys):
    assert cdl.main(["--cells", str(GARBLED), "efi_swapped", "--out", str(tmp_path / "efidle.cdl")]) == 1
    assert "efi_swapped.spice: input Y of" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def kit_lvs(tmp_path, netlist, cell):
    """The outcome line of the kit's KLayout LVS deck on the cell's GDS against a CDL file."""
    python = os.environ.get("PYTHON_EXE", "")
    deck = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    assert python and deck.is_file(), "PYTHON_EXE and the kit's LVS deck under PDK_ROOT are needed"
    run_dir = tmp_path / "lvs"
    done = subprocess.run([python, str(deck), f"--layout={ROOT / 'build' / 'gds' / f'{cell}.gds'}",
                           f"--netlist={netlist}", f"--topcell={cell}", f"--run_dir={run_dir}"],
                          capture_output=True, text=True, timeout=300)
    # the deck exits 0 whether or not the netlists match, so its outcome line is read
    outcomes = [found.group(1) for log in run_dir.glob("lvs_run_*.log") for line in log.read_text().splitlines()
                if (found := re.search(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$", line))]
    assert len(outcomes) == 1, done.stdout + done.stderr
    return outcomes[0]


def test_kit_lvs_deck_matches_a_cell_against_the_view(tmp_path):
    assert kit_lvs(tmp_path, ROOT / "cdl" / "efidle.cdl", "efi_nand2_eq") == "Comparison mode: PASS (netlists match)."


def test_kit_lvs_deck_refuses_a_view_of_another_width(tmp_path):
    text = (ROOT / "cdl" / "efidle.cdl").read_text()
    wrong = tmp_path / "wrong.cdl"
    wrong.write_text(text.replace("MNA Y A n1 VSS sg13_lv_nmos m=1 w=920.00n",
                                  "MNA Y A n1 VSS sg13_lv_nmos m=1 w=740.00n", 1))
    assert wrong.read_text() != text
    assert kit_lvs(tmp_path, wrong, "efi_nand2_eq") == "Comparison mode: FAIL (netlists do not match)."

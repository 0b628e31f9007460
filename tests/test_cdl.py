import os
import re
import subprocess
from pathlib import Path

import pytest

from decimal import Decimal

from efidle import cdl
from efidle.netlist import Device, read_devices

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
GARBLED = CASES / "cdl_garbled"
ANTENNA = CASES / "antenna_cdl"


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


@pytest.mark.parametrize("written, metres", [("0.13m", "1.3e-4"), ("0.13M", "1.3e-4"), ("0.13u", "1.3e-7"),
                                             ("130n", "1.3e-7"), ("1.3e5p", "1.3e-7"), ("1.3e8f", "1.3e-7"),
                                             ("1.3e-4", "1.3e-4")])
def test_lengths_take_each_scale_factor(written, metres):
    assert cdl.length(written, "t.spice") == Decimal(metres)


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


# antenna diodes

# a diode line in the kit's own form, read off the kit's views: lengths in n below 1 um and in u from 1 um,
# areas in f below 1 pm2 and in p from it, with no trailing zero
LENGTH = r"(?:[1-9][0-9]{0,2}(?:\.[0-9]*[1-9])?n|[1-9][0-9]*(?:\.[0-9]*[1-9])?u)"
AREA = r"(?:[1-9][0-9]{0,2}(?:\.[0-9]{0,2}[1-9])?f|[1-9][0-9]*(?:\.[0-9]{0,2}[1-9])?p)"
KIT_DIODE = re.compile(rf"(D\S+) (\S+) (\S+) (dantenna|dpantenna) m=([1-9][0-9]*) w=({LENGTH}) l=({LENGTH}) "
                       rf"a=({AREA}) p=({LENGTH})")


def kit_view(library):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; this test reads the ihp-sg13g2 kit"
    return (Path(root) / f"ihp-sg13g2/libs.ref/{library}/cdl/{library}.cdl").read_text()


def block(text, name):
    found = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS$", text, re.M | re.S)
    assert found, f"no .SUBCKT {name}"
    return found.group().splitlines()


def kit_antenna():
    return block(kit_view("sg13g2_stdcell"), "sg13g2_antennanp")


def number(text):
    found = re.fullmatch(r"([0-9.]+)([fpnu])", text)
    assert found, f"{text} is not a SPICE number"
    return Decimal(found.group(1)).scaleb(cdl.SCALES[found.group(2)])


def test_antenna_line_has_the_form_of_the_kit_s_antenna_line():
    kit = [line for line in kit_antenna() if line.startswith("DD1 ")]
    ours = [line for line in block(cdl.cell_text("efi_ant_1"), "efi_ant_1") if line.startswith("D")]
    assert len(kit) == 1 and len(ours) == 1
    theirs, mine = KIT_DIODE.fullmatch(kit[0]), KIT_DIODE.fullmatch(ours[0])
    assert theirs and mine, ours[0]
    assert mine.group(1, 2, 3, 4, 5) == theirs.group(1, 2, 3, 4, 5) == ("DD1", "VSS", "A", "dantenna", "1")
    assert [word.split("=")[0] for word in ours[0].split()[4:]] == ["m", "w", "l", "a", "p"]


def test_kit_sizes_reproduce_the_kit_s_antenna_lines():
    kit = {line.split()[0]: line for line in kit_antenna() if line.startswith("D")}
    anode = Device("XD1", ("VSS", "A"), "dantenna", {"w": "780n", "l": "780n"})
    cathode = Device("XD0", ("A", "VDD"), "dpantenna", {"w": "1.05u", "l": "1.34u"})
    assert cdl.device_line(anode, "t.spice") == kit["DD1"] == "DD1 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u"
    assert cdl.device_line(cathode, "t.spice") == kit["DD0"]


def test_antenna_cell_with_the_kit_s_sizes_is_the_kit_s_view():
    ours = block(cdl.cell_text("efi_antnp", ANTENNA), "efi_antnp")
    assert ours == [line.replace("sg13g2_antennanp", "efi_antnp") for line in kit_antenna()]


def test_antenna_ports_and_pin_info_are_the_kit_s():
    ours = block(cdl.cell_text("efi_ant_1"), "efi_ant_1")
    assert ours[:2] == [line.replace("sg13g2_antennanp", "efi_ant_1") for line in kit_antenna()[:2]]
    assert ours[1] == "*.PININFO A:I VDD:B VSS:B"


def test_antenna_area_and_perimeter_follow_the_schematic():
    schematic = ROOT / "cells" / "efi_ant_1" / "efi_ant_1.spice"
    [device] = read_devices(schematic, "efi_ant_1")
    width, size = (cdl.length(device.parameters[key], "efi_ant_1") for key in ("w", "l"))
    [line] = [line for line in block(cdl.cell_text("efi_ant_1"), "efi_ant_1") if line.startswith("D")]
    written = dict(word.split("=") for word in line.split()[4:])
    assert number(written["w"]) == width and number(written["l"]) == size
    assert number(written["p"]) == 2 * width + 2 * size
    # the kit keeps three decimals of an area, so a is within half a unit of its last place
    last = Decimal("1e-18") if written["a"].endswith("f") else Decimal("1e-15")
    assert abs(number(written["a"]) - width * size) <= last / 2


def test_kit_diode_numbers_read_back_in_their_own_form():
    lines = [line for library in ("sg13g2_stdcell", "sg13g2_io")
             for line in kit_view(library).splitlines() if re.match(r"D\S+ \S+ \S+ d", line)]
    regular = [found for line in lines if (found := KIT_DIODE.fullmatch(line))]
    # a few diodes in the kit's IO view are written off its usual form
    assert {line for line in lines if not KIT_DIODE.fullmatch(line)} == {
        line for line in lines if " w=780.00n l=780.00n a=608.400f p=3.12u" in line}
    assert len(regular) >= 10
    for found in regular:
        width, size = number(found.group(6)), number(found.group(7))
        assert cdl.short_form(width) == found.group(6) and cdl.short_form(size) == found.group(7)
        assert cdl.area_form(width * size) == found.group(8)
        assert cdl.short_form(2 * (width + size)) == found.group(9)


@pytest.mark.parametrize("written, kit", [("999n", "999n"), ("0.9995u", "999.5n"), ("1000n", "1u"), ("1u", "1u"),
                                          ("1.005u", "1.005u"), ("0.78u", "780n"), ("27.78u", "27.78u"),
                                          ("9.995e-7", "999.5n")])
def test_diode_lengths_take_the_kit_form(written, kit):
    assert cdl.short_form(cdl.length(written, "t.spice")) == kit


@pytest.mark.parametrize("square_metres, kit", [
    ("608.4e-15", "608.4f"), ("999.999e-15", "999.999f"), ("999.9994e-15", "999.999f"),
    ("999.9995e-15", "1p"), ("1e-12", "1p"), ("1.0004e-12", "1p"), ("1.0005e-12", "1.001p"),
    ("1.407e-12", "1.407p"), ("35.0028e-12", "35.003p"), ("0.025e-15", "0.025f"),
])
def test_diode_areas_take_the_kit_form(square_metres, kit):
    assert cdl.area_form(Decimal(square_metres)) == kit


@pytest.mark.parametrize("cell, words", [
    ("efi_ant_reversed", "efi_ant_reversed.spice: XD1 is a dantenna with its anode on A, "
                         "but its anode is the substrate and must be VSS"),
    ("efi_ant_anode_on_supply", "efi_ant_anode_on_supply.spice: XD1 is a dantenna with its anode on VDD"),
    ("efi_ant_cathode_on_ground", "efi_ant_cathode_on_ground.spice: XD0 is a dpantenna with its cathode on VSS, "
                                  "but its cathode is the NWell and must be VDD"),
    ("efi_ant_cathode_first", "efi_ant_cathode_first.spice: XD0 is a dpantenna with its cathode on A"),
    ("efi_ant_no_length", "efi_ant_no_length.spice: XD1 has no l"),
    ("efi_ant_given_area", "efi_ant_given_area.spice: XD1 has parameters a, where a diode takes only w, l and m"),
    ("efi_ant_garbled_length", "efi_ant_garbled_length.spice: XD1: 0..815u is not a length"),
    ("efi_ant_three_nets", "efi_ant_three_nets.spice: XD1 has 3 nets where a diode has 2"),
    ("efi_ant_no_count", "efi_ant_no_count.spice: XD1: m=0 is not a positive whole number"),
    ("efi_ant_loose_input", "efi_ant_loose_input.spice: input B of"),
])
def test_garbled_antenna_is_refused_and_writes_nothing(tmp_path, capsys, cell, words):
    out = tmp_path / "out" / "efidle.cdl"
    assert cdl.main(["--cells", str(ANTENNA), "efi_antnp", cell, "--out", str(out)]) == 1
    assert words in capsys.readouterr().err
    assert not out.parent.exists()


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


def test_kit_lvs_deck_matches_the_antenna_against_the_view(tmp_path):
    assert kit_lvs(tmp_path, ROOT / "cdl" / "efidle.cdl", "efi_ant_1") == "Comparison mode: PASS (netlists match)."


def test_kit_lvs_deck_refuses_an_antenna_written_cathode_first(tmp_path):
    text = (ROOT / "cdl" / "efidle.cdl").read_text()
    wrong = tmp_path / "reversed.cdl"
    wrong.write_text(re.sub(r"^DD1 VSS A dantenna ", "DD1 A VSS dantenna ", text, count=1, flags=re.M))
    assert wrong.read_text() != text
    assert kit_lvs(tmp_path, wrong, "efi_ant_1") == "Comparison mode: FAIL (netlists do not match)."

import re
from pathlib import Path

import pytest

from efidle import cdl, function, liberty, rowbench
from efidle.characterise import CharacteriseError, row_kind
from efidle.characterise.decks import Device
from efidle.corners import read_corners
from efidle.liberty import LibertyError
from efidle.spice import kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FILLS = ["efi_fill_1", "efi_fill_2"]
DECAPS = ["efi_decap_4", "efi_decap_8"]


def device(name, cells=ROOT / "cells"):
    logic = function.read(Path(cells) / name / f"{name}.v.in", name)
    return Device(name, (), str(ROOT / "build" / "extracted" / f"{name}.spice"), logic)


def schematic(name):
    return ROOT / "cells" / name / f"{name}.spice"


@pytest.fixture(scope="module")
def kit_typical():
    return liberty.read(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


# kinds of row cell

@pytest.mark.parametrize("name", ["efi_inv_1", "efi_nand2_eq", "efi_tiehi_1"])
def test_logic_cell_is_no_row_cell(name):
    assert row_kind(device(name), schematic(name)) is None


def test_logic_cell_is_known_without_its_schematic(tmp_path):
    assert row_kind(device("efi_inv_1"), tmp_path / "none.spice") is None


@pytest.mark.parametrize("name", FILLS)
def test_cell_without_a_device_is_a_fill(name):
    assert row_kind(device(name), schematic(name)) == "fill"


@pytest.mark.parametrize("name", DECAPS)
def test_cell_with_a_device_and_no_signal_is_a_decap(name):
    assert row_kind(device(name), schematic(name)) == "decap"


def test_schematic_without_the_subckt_is_refused():
    with pytest.raises(CharacteriseError, match="row_no_subckt.spice: no .subckt efi_fill_1"):
        row_kind(device("efi_fill_1"), CASES / "row_no_subckt.spice")


def test_missing_schematic_of_a_row_cell_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="none.spice: missing"):
        row_kind(device("efi_decap_4"), tmp_path / "none.spice")


# liberty groups of row cells

def group(kind, name="efi_row", area=1.8144, leakage=0.0):
    text = "library (efidle_test) {\n" + "\n".join(liberty._row_cell({"name": name, "area": area, "row": kind},
                                                                      leakage)) + "\n}\n"
    return liberty.parse(text, "row cell").one("cell", name)


@pytest.mark.parametrize("kind, flag, other", [("fill", "is_filler_cell", "is_decap_cell"),
                                               ("decap", "is_decap_cell", "is_filler_cell")])
def test_row_cell_carries_the_flag_of_its_kind_alone(kind, flag, other):
    cell = group(kind)
    assert cell.value(flag) == "true" and other not in cell.attributes
    assert cell.value("cell_footprint") == kind


@pytest.mark.parametrize("kind, ours, kit", [("fill", "efi_fill_1", "sg13g2_fill_1"),
                                             ("decap", "efi_decap_4", "sg13g2_decap_4")])
def test_row_cell_is_marked_as_the_kit_marks_its_own(kit_typical, kind, ours, kit):
    theirs = kit_typical.one("cell", kit)
    mine = group(kind, ours, theirs.number("area"), theirs.number("cell_leakage_power"))
    assert mine.attributes == theirs.attributes
    assert mine.groups == [] and theirs.groups == []


def test_row_cell_keeps_its_area_and_leakage():
    cell = group("decap", area=7.2576, leakage=131.038)
    assert (cell.number("area"), cell.number("cell_leakage_power")) == (7.2576, 131.038)


@pytest.mark.parametrize("kind", ["spare", "Fill", "", None])
def test_unknown_kind_of_row_cell_is_refused(kind):
    with pytest.raises(LibertyError, match=f"efi_row: {re.escape(repr(kind))} is not a kind of row cell"):
        liberty._row_cell({"name": "efi_row", "area": 1.8144, "row": kind}, 0.0)


@pytest.mark.parametrize("corner", [corner.liberty for corner in read_corners()])
def test_built_liberty_marks_each_row_cell(corner):
    top = liberty.read(ROOT / "build" / "lib" / corner)
    for name in FILLS + DECAPS:
        cell = top.one("cell", name)
        kind = "fill" if name in FILLS else "decap"
        assert cell.value(liberty.ROW_FLAGS[kind]) == "true" and cell.value("cell_footprint") == kind
        assert cell.all("pin") == [] and cell.all("leakage_power") == []


@pytest.mark.parametrize("corner", read_corners(), ids=lambda corner: corner.name)
def test_decap_leakage_in_the_liberty_is_vdd_times_the_bench_leakage(corner, tmp_path):
    top = liberty.read(ROOT / "build" / "lib" / corner.liberty)
    written = top.one("cell", "efi_decap_4").number("cell_leakage_power") * liberty.leakage_scale(top)
    netlist = ROOT / "build" / "extracted" / "efi_decap_4.spice"
    reading = rowbench.measure(corner, {"efi_decap_4": netlist}, tmp_path, 1)["efi_decap_4"]
    assert reading.leak_pa > 0
    assert written == pytest.approx(corner.vdd * reading.leak_pa, rel=0.01)


# cdl view of row cells

def kit_block(name):
    """Lines of a cell in the kit's CDL view, from its .SUBCKT to its .ENDS."""
    text = (kit_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl").read_text()
    found = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS$", text, re.M | re.S)
    assert found, f"the kit's CDL view has no {name}"
    return found.group().splitlines()


def our_block(name, cells=ROOT / "cells"):
    text = cdl.cell_text(name, cells)
    assert text.endswith(".ENDS\n\n")
    return text.rstrip("\n").splitlines()


# a device line in the kit's own form: name, four nets, model, then m, w, l and ng in that order
KIT_DEVICE = re.compile(r"M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos m=[1-9][0-9]* w=(\S+) l=(\S+) ng=[1-9][0-9]*")


@pytest.mark.parametrize("ours, kit", [("efi_fill_1", "sg13g2_fill_1"), ("efi_fill_2", "sg13g2_fill_2")])
def test_fill_view_is_the_kit_s_fill_by_another_name(ours, kit):
    assert our_block(ours) == [line.replace(kit, ours) for line in kit_block(kit)]


@pytest.mark.parametrize("ours, kit", [("efi_decap_4", "sg13g2_decap_4"), ("efi_decap_8", "sg13g2_decap_8")])
def test_decap_view_has_the_form_of_the_kit_s_decap(ours, kit):
    mine, theirs = our_block(ours), kit_block(kit)
    assert mine[:2] == [line.replace(kit, ours) for line in theirs[:2]]
    assert mine[-1] == theirs[-1] == ".ENDS"
    assert all(KIT_DEVICE.fullmatch(line) for line in theirs[2:-1])
    devices = [KIT_DEVICE.fullmatch(line) for line in mine[2:-1]]
    assert devices and all(devices)
    for found in devices:
        for size in found.groups():
            assert cdl.kit_form(cdl.length(size, ours)) == size


def test_decap_view_gives_the_schematic_device():
    assert our_block("efi_decap_4")[2] == "MMP far VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.13u ng=1"


@pytest.mark.parametrize("name, words", [
    ("efi_fill_stray", "efi_fill_stray.spice: .subckt efi_fill_stray holds a line that is no X instance: R1"),
    ("efi_decap_kit", "efi_decap_kit.spice: XU1 calls sg13g2_decap_4, which is not one of the kit's MOS models"),
])
def test_garbled_row_cell_is_refused(name, words):
    with pytest.raises(cdl.CdlError, match=re.escape(words)):
        cdl.cell_text(name, CASES / "row_cdl")


def test_refused_row_cell_writes_no_view(tmp_path, capsys):
    out = tmp_path / "efidle.cdl"
    assert cdl.main(["--cells", str(CASES / "row_cdl"), "efi_fill_stray", "--out", str(out)]) == 1
    assert "no X instance" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []

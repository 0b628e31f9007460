import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from efidle.layout import build, main
from efidle.primitives import LayoutError

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name, ports", [("efi_inv_1", ["A", "Y", "VDD", "VSS"]),
                                         ("efi_nand2_eq", ["A", "B", "Y", "VDD", "VSS"]),
                                         ("efi_tiehi_1", ["L_HI", "VDD", "VSS"]),
                                         ("efi_tielo_1", ["L_LO", "VDD", "VSS"])])
def test_every_port_is_labelled_on_its_metal(name, ports, tmp_path):
    build(name, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    cell = layout.cell(name)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
    labels = {}
    for shape in cell.shapes(layout.layer(8, 25)).each():
        labels[shape.text.string] = shape.text.trans.disp
    assert set(ports) <= set(labels)
    for text, point in labels.items():
        assert metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1, text


def test_nand2_labels_n1_low_in_its_column(tmp_path):
    build("efi_nand2_eq", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "efi_nand2_eq.gds"))
    texts = {s.text.string: s.text.trans.disp for s in layout.cell("efi_nand2_eq").shapes(layout.layer(8, 25)).each()}
    assert 500 <= texts["n1"].y <= 850


def bad_cell(tmp_path, description):
    folder = tmp_path / "cells" / "efi_bad"
    folder.mkdir(parents=True)
    (folder / "layout.py").write_text(description)
    (folder / "efi_bad.spice").write_text(".subckt efi_bad A Y VDD VSS\n.ends\n")
    return tmp_path / "cells"


def test_failed_cell_leaves_no_output(tmp_path):
    cells = bad_cell(tmp_path, "CELL = None\n")
    with pytest.raises(LayoutError, match="defines no CELL"):
        build("efi_bad", tmp_path / "out", cells=cells)
    assert not (tmp_path / "out").exists()


def test_command_line_names_the_failing_cell(tmp_path, capsys):
    assert main(["efi_missing", "--out", str(tmp_path)]) == 1
    assert "efi_missing" in capsys.readouterr().err


def test_garbled_layout_file_names_itself(tmp_path):
    cells = bad_cell(tmp_path, "CELL = Cell(sites=3,\n")
    with pytest.raises(LayoutError, match="layout.py: SyntaxError"):
        build("efi_bad", tmp_path / "out", cells=cells)


def long_nand2(tmp_path, pmos_length):
    """A copy of efi_nand2_lng whose schematic gives its PMOS another length, or has no schematic for None."""
    folder = tmp_path / "cells" / "efi_nand2_lng"
    shutil.copytree(ROOT / "cells" / "efi_nand2_lng", folder)
    schematic = folder / "efi_nand2_lng.spice"
    if pmos_length is None:
        schematic.unlink()
    else:
        lines = [re.sub(r"\bl=\S+", f"l={pmos_length}", line) if "sg13_lv_pmos" in line else line
                 for line in schematic.read_text().splitlines()]
        schematic.write_text("\n".join(lines) + "\n")
    stale = tmp_path / "out" / "gds" / "efi_nand2_lng.gds"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    return tmp_path / "cells", stale


@pytest.mark.parametrize("pmos_length, message", [
    (None, "efi_nand2_lng.spice: missing"),
    ("", "efi_nand2_lng.spice: unreadable instance line"),
    ("0.02u", "efi_nand2_lng.spice: sg13_lv_pmos length 0.02 um is outside"),
])
def test_long_nand2_without_good_lengths_writes_no_gds(tmp_path, pmos_length, message):
    cells, stale = long_nand2(tmp_path, pmos_length)
    with pytest.raises(LayoutError, match=message):
        build("efi_nand2_lng", tmp_path / "out", cells=cells)
    assert not stale.exists()


def test_long_nand2_widens_for_long_lengths(tmp_path):
    cells, _ = long_nand2(tmp_path, "0.5u")
    placement, _ = build("efi_nand2_lng", tmp_path / "out", cells=cells)
    assert placement.width == 5 * 480

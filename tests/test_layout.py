import klayout.db as db
import pytest

from efidle.layout import build, main, read_ports
from efidle.primitives import LayoutError


@pytest.mark.parametrize("name, ports", [("efi_inv_1", ["A", "Y", "VDD", "VSS"]),
                                         ("efi_nand2_eq", ["A", "B", "Y", "VDD", "VSS"])])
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


def test_schematic_without_the_subckt_is_refused(tmp_path):
    schematic = tmp_path / "x.spice"
    schematic.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(LayoutError, match="no .subckt efi_inv_1"):
        read_ports(schematic, "efi_inv_1")


def test_ports_read_across_continuation_lines(tmp_path):
    schematic = tmp_path / "x.spice"
    schematic.write_text(".subckt efi_x A B\n+ Y VDD VSS\n.ends\n")
    assert read_ports(schematic, "efi_x") == ["A", "B", "Y", "VDD", "VSS"]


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

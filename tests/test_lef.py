import re
from pathlib import Path

import pytest

from efidle import lef
from efidle.geometry import Rect
from efidle.layout import build
from efidle.tech import nm

ROOT = Path(__file__).resolve().parent.parent


def parse_pins(text):
    pins, obstructions, current = {}, set(), None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = pins.setdefault(words[1], set())
        elif words[:1] == ["OBS"]:
            current = obstructions
        elif words[:1] == ["END"] and len(words) == 2 and words[1] in pins:
            current = None
        elif words[:1] == ["RECT"]:
            x0, y0, x1, y1 = (nm(float(value)) for value in words[1:5])
            current.add(Rect(x0, y0, x1, y1))
    return pins, obstructions


@pytest.mark.parametrize("name", ["efi_inv_1", "efi_nand2_eq", "efi_tiehi_1", "efi_tielo_1"])
def test_lef_pins_are_the_routers_pin_shapes(name, tmp_path):
    placement, routing = build(name, tmp_path)
    pins, obstructions = parse_pins((tmp_path / "lef" / f"{name}.lef").read_text())
    assert pins == {port: set(boxes) for port, boxes in routing.pins.items()}
    inner = {box for net, boxes in routing.nets.items() if net not in routing.pins for box in boxes}
    assert obstructions == inner


def test_nand2_n1_is_an_obstruction_and_its_inputs_are_inputs(tmp_path):
    build("efi_nand2_eq", tmp_path)
    text = (tmp_path / "lef" / "efi_nand2_eq.lef").read_text()
    assert re.search(r"PIN A\s+DIRECTION INPUT", text)
    assert re.search(r"PIN Y\s+DIRECTION OUTPUT", text)
    assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER", text)
    assert "OBS" in text


def test_pin_without_shapes_is_refused():
    with pytest.raises(lef.LefError, match="pin A has no shape"):
        lef.macro("x", 480, 3780, "CoreSite", [("A", "INPUT", "SIGNAL", [], [])])


def test_coordinates_are_written_in_micrometres():
    lines = lef.macro("x", 1440, 3780, "CoreSite", [("A", "INPUT", "SIGNAL", [Rect(-220, 1505, 595, 1860)], [])])
    assert "        RECT -0.22 1.505 0.595 1.86 ;" in lines
    assert "  SIZE 1.44 BY 3.78 ;" in lines


@pytest.mark.parametrize("name, output", [("efi_tiehi_1", "L_HI"), ("efi_tielo_1", "L_LO")])
def test_tie_output_on_a_gate_pad_is_an_output_with_diffusion_area(name, output, tmp_path):
    build(name, tmp_path)
    text = (tmp_path / "lef" / f"{name}.lef").read_text()
    assert re.search(rf"PIN {output}\s+DIRECTION OUTPUT ;\s+USE SIGNAL ;\s+ANTENNADIFFAREA 0.1005 ", text)
    assert "ANTENNAGATEAREA" not in text
    assert "PIN n" not in text


def test_antenna_lines_follow_the_direction():
    assert lef.antenna("INPUT", 119600, 0) == ["ANTENNAMODEL OXIDE1 ;", "  ANTENNAGATEAREA 0.1196 LAYER Metal1 ;"]
    assert lef.antenna("OUTPUT", 0, 662400) == ["ANTENNADIFFAREA 0.6624 LAYER Metal1 ;"]
    assert lef.antenna("INOUT", 119600, 662400) == []


# size reader

def test_size_is_read_from_its_macro():
    assert lef.size(ROOT / "lef" / "efi_nand2_eq.lef", "efi_nand2_eq") == (1.92, 3.78)


@pytest.mark.parametrize("text, message", [
    ("MACRO efi_x\n  SIZE 1.44 BY 3.78 ;\nEND efi_x\n", "no MACRO efi_inv_1"),
    ("MACRO efi_inv_1\n  CLASS CORE ;\nEND efi_inv_1\n", "MACRO efi_inv_1 needs one SIZE line"),
    ("MACRO efi_inv_1\n  SIZE 1.44 3.78 ;\nEND efi_inv_1\n", "MACRO efi_inv_1 needs one SIZE line"),
    ("MACRO efi_inv_1\n  SIZE 1.44 BY 3.78 ;\n  SIZE 1.92 BY 3.78 ;\nEND efi_inv_1\n", "MACRO efi_inv_1 needs one SIZE line"),
    ("MACRO efi_inv_1\n  SIZE 0 BY 3.78 ;\nEND efi_inv_1\n", "MACRO efi_inv_1 has an empty SIZE"),
    ("MACRO efi_inv_1\n  SIZE 1.44 BY 3.78 ;\n", "no MACRO efi_inv_1"),
])
def test_garbled_size_is_refused(tmp_path, text, message):
    path = tmp_path / "efi_inv_1.lef"
    path.write_text(text)
    with pytest.raises(lef.LefError, match=f"{path}: {message}"):
        lef.size(path, "efi_inv_1")


def test_missing_lef_is_named(tmp_path):
    with pytest.raises(lef.LefError, match="none.lef: missing; run make layout"):
        lef.size(tmp_path / "none.lef", "efi_inv_1")

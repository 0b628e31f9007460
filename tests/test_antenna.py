import re
from pathlib import Path

import pytest

from efidle import function

ROOT = Path(__file__).resolve().parent.parent
LOGIC_CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/*.v.in"))
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpfa]?)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def diffusion_um2(netlist, net):
    """Sum of ad where the net is the drain and as where it is the source, over every MOS."""
    total = 0.0
    found = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not any("sg13_lv_" in w for w in words):
            continue
        drain, _, source = words[1:4]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        for node, key in ((drain, "ad"), (source, "as")):
            if node == net:
                total += si(values[key]) * 1e12
                found = True
    assert found, f"{netlist}: no device touches {net}"
    return total


def antenna(lef_path, pin, keyword):
    text = Path(lef_path).read_text()
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.M | re.S)
    assert block, f"{lef_path}: no pin {pin}"
    value = re.search(rf"{keyword} ([0-9.]+) LAYER Metal1 ;", block.group(1))
    assert value, f"{lef_path}: pin {pin} has no {keyword}"
    return float(value.group(1))


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_output_diffusion_area_is_the_extracted_sum(name):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    assert netlist.is_file(), f"{netlist}: missing; run make extract"
    logic = function.read(ROOT / "cells" / name / f"{name}.v.in", name)
    for output in logic.outputs:
        lef_area = antenna(ROOT / "build" / "lef" / f"{name}.lef", output, "ANTENNADIFFAREA")
        assert lef_area == pytest.approx(diffusion_um2(netlist, output), abs=5e-5)


@pytest.mark.parametrize("name, pin, area", [
    ("efi_inv_1", "A", 0.46 * 0.13 + 0.92 * 0.13),
    ("efi_nand2_eq", "A", 2 * 0.92 * 0.13),
    ("efi_nand2_min", "B", 2 * 0.15 * 0.13),
])
def test_input_gate_area_is_w_times_l(name, pin, area):
    assert antenna(ROOT / "build" / "lef" / f"{name}.lef", pin, "ANTENNAGATEAREA") == pytest.approx(area, abs=5e-5)


def test_reader_of_spice_numbers_refuses_a_garbled_one():
    assert si("55.5f") == pytest.approx(55.5e-15, rel=1e-9, abs=0)
    assert si("55.5a") == pytest.approx(55.5e-18, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        si("0.1005pp")

import subprocess
import sys
from pathlib import Path

import pytest

from efidle.netlist import NetlistError, read_devices, read_ports

ROOT = Path(__file__).resolve().parent.parent


def schematic(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    return path


# ports

def test_ports_read_across_continuation_lines(tmp_path):
    path = schematic(tmp_path, ".subckt efi_x A B\n+ Y VDD VSS\n.ends\n")
    assert read_ports(path, "efi_x") == ["A", "B", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (".subckt other A Y VDD VSS\n.ends\n", "no .subckt efi_inv_1"),
    (".subckt efi_inv_1 w=1\n.ends\n", ".subckt efi_inv_1 has no ports"),
])
def test_bad_subckt_line_is_refused(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        read_ports(schematic(tmp_path, text), "efi_inv_1")


def test_missing_netlist_is_named(tmp_path):
    with pytest.raises(NetlistError, match="none.spice: missing"):
        read_ports(tmp_path / "none.spice", "efi_inv_1")


# devices

def test_devices_of_a_schematic_keep_nets_model_and_sizes():
    devices = read_devices(ROOT / "cells" / "efi_nand2_eq" / "efi_nand2_eq.spice", "efi_nand2_eq")
    assert [device.name for device in devices] == ["XNA", "XNB", "XPA", "XPB"]
    assert devices[1].nets == ("n1", "B", "VSS", "VSS") and devices[1].model == "sg13_lv_nmos"
    assert devices[2].parameters == {"w": "0.92u", "l": "0.13u", "ng": "1", "m": "1"}


def test_devices_join_continuations_across_comments_and_stop_at_their_own_ends(tmp_path):
    path = schematic(tmp_path, ".subckt efi_x A Y\nXN Y A VSS VSS sg13_lv_nmos w=1u\n* note\n"
                               "+ l=0.2u\n.ends efi_x\n.subckt efi_y A Y\nXP Y A VDD VDD sg13_lv_pmos\n.ends\n")
    devices = read_devices(path, "efi_x")
    assert [(device.name, device.parameters.get("l")) for device in devices] == [("XN", "0.2u")]


@pytest.mark.parametrize("text, message", [
    (".subckt efi_x A Y\nXN Y A VSS VSS sg13_lv_nmos w=1u\n", ".subckt efi_x has no .ends"),
    (".subckt efi_x A Y\nXN sg13_lv_nmos\n.ends\n", "unreadable instance line: XN sg13_lv_nmos"),
    (".subckt efi_x A Y\nXN Y A VSS VSS sg13_lv_nmos w=\n.ends\n", "unreadable instance line"),
])
def test_garbled_devices_are_refused(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        read_devices(schematic(tmp_path, text), "efi_x")


# simulation modules

def test_simulation_modules_load_no_layout_code():
    probe = ("import sys, efidle.leakage, efidle.lsweep, efidle.characterise, efidle.study.__main__, "
             "efidle.study.datasheet; "
             "print(' '.join(sorted(name for name in sys.modules if name in ('gdstk', 'klayout') "
             "or name.startswith(('efidle.layout', 'efidle.placer', 'efidle.router', 'efidle.primitives')))))")
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.split() == []

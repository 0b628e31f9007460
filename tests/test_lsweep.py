import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from efidle import liberty, lsweep, spice
from efidle.corners import Corner
from efidle.layout import build
from efidle.lsweep import SweepError
from efidle.netlist import read_devices, read_ports
from efidle.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.2, 25.0, "efidle_typ_1p20V_25C.lib")
HEADER = "ln_um,lp_um,delay_ps,tt_00_pW,tt_01_pW,tt_10_pW,tt_11_pW"
REFERENCE = "0.13,0.13,100.00,40,75,39,158"


def table(tmp_path, *rows, header=HEADER):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(["# sweep table written for a test", header, *rows]) + "\n")
    return lsweep.read_table(path)


def chosen(tmp_path, *rows):
    row = lsweep.pick(table(tmp_path, REFERENCE, *rows))
    return (str(row.ln), str(row.lp))


# grid

def test_grid_is_fine_below_0_20_and_coarse_above():
    values = lsweep.lengths()
    assert [str(value) for value in values[:7]] == ["0.14", "0.15", "0.16", "0.17", "0.18", "0.19", "0.20"]
    assert str(values[-1]) == "1.00" and str(values[-2]) == "0.95"
    assert len(values) == 23 and len(lsweep.pairs()) == 1 + 23 * 23


def test_netlist_lengthens_each_type_alone():
    text = lsweep.netlist(Decimal("0.14"), Decimal("0.45"))
    nmos = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    pmos = [line for line in text.splitlines() if "sg13_lv_pmos" in line]
    assert len(nmos) == 2 and all("w=0.92u l=0.14u" in line for line in nmos)
    assert len(pmos) == 2 and all("w=0.92u l=0.45u" in line for line in pmos)
    assert ".subckt nand2_ln140_lp450 A B Y VDD VSS" in text


def test_netlist_without_a_pmos_is_refused(tmp_path):
    source = tmp_path / "nand2.spice"
    source.write_text(".subckt efi_nand2_eq A B Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(SweepError, match="no NMOS or no PMOS"):
        lsweep.netlist(Decimal("0.2"), Decimal("0.2"), source)


# picking

@pytest.mark.parametrize("rows, pair", [
    (["0.14,0.14,110,50,60,45,90", "0.14,0.20,120,48,60,44,90"], ("0.14", "0.20")),
    (["0.14,0.20,120,48,60,44,90", "0.14,0.14,110,50,60,45,90"], ("0.14", "0.20")),
    (["0.14,0.14,110,30,60,45,90", "0.14,0.20,120,48,31,44,90"], ("0.14", "0.14")),
    (["0.14,0.20,120,48,31,44,90", "0.14,0.14,110,30,60,45,90"], ("0.14", "0.14")),
])
def test_least_least_state_wins_in_either_order(tmp_path, rows, pair):
    assert chosen(tmp_path, *rows) == pair


def test_first_of_a_tie_is_kept(tmp_path):
    assert chosen(tmp_path, "0.15,0.14,110,40,60,45,90", "0.14,0.15,110,60,40,45,90") == ("0.15", "0.14")


def test_pair_exactly_at_the_delay_limit_passes(tmp_path):
    assert chosen(tmp_path, "0.14,0.14,110,50,60,45,90", "0.20,0.14,150.00,20,30,25,40") == ("0.20", "0.14")


def test_pair_just_past_the_delay_limit_is_removed(tmp_path):
    assert chosen(tmp_path, "0.14,0.14,110,50,60,45,90", "0.20,0.14,150.01,20,30,25,40") == ("0.14", "0.14")


def test_limit_is_exact_on_an_awkward_reference(tmp_path):
    result = table(tmp_path, "0.13,0.13,89.31,40,75,39,158", "0.14,0.14,133.965,50,60,45,90")
    assert result.limit_ps() == Decimal("133.965")
    assert result.passes(result.rows[1])


def test_reference_is_never_chosen(tmp_path):
    assert chosen(tmp_path, "0.14,0.14,110,50,60,45,90") == ("0.14", "0.14")


def test_no_pair_within_the_limit_fails(tmp_path):
    with pytest.raises(SweepError, match="no pair passes the delay screen"):
        chosen(tmp_path, "0.14,0.60,151,,,,")


def test_removed_pair_may_carry_power_and_is_still_not_chosen(tmp_path):
    assert chosen(tmp_path, "0.30,0.30,176,10,10,10,10", "0.14,0.14,110,50,60,45,90") == ("0.14", "0.14")


# garbled tables

@pytest.mark.parametrize("rows, message", [
    (["0.14,0.14,110,50,60,45"], "6 fields, the header has 7"),
    (["0.14,0.14,fast,50,60,45,90"], "must be plain numbers"),
    (["0.1_4,0.14,110,50,60,45,90"], "must be plain numbers"),
    (["0.14,0.14,110,50,60, 45,90"], "not four numbers"),
    (["0.12,0.14,110,50,60,45,90"], "pair 0.12/0.14 is not on the sweep's grid"),
    (["0.14,0.21,110,50,60,45,90"], "pair 0.14/0.21 is not on the sweep's grid"),
    (["0.30,0.30,176,,,,"], "equal lengths but no standby power"),
    (["#0.14,0.14,110,50,60,45,90"], "comment line among the data"),
    (["0.14,0.14,110,50,sixty,45,90"], "not four numbers"),
    (["0.14,0.14,110,50,,45,90"], "not four numbers"),
    (["0.14,0.14,110,50,-60,45,90"], "must be positive"),
    (["0.14,0.14,-110,50,60,45,90"], "must be positive"),
    (["0.14,0.14,110,50,60,45,90", "0.14,0.14,111,50,60,45,90"], "appears twice"),
    (["0.14,0.14,110,,,,"], "passes the delay screen but has no standby power"),
])
def test_garbled_rows_are_refused(tmp_path, rows, message):
    with pytest.raises(SweepError, match=message):
        table(tmp_path, REFERENCE, *rows)


def test_power_at_only_some_corners_is_refused(tmp_path):
    header = HEADER + ",ss_00_pW,ss_01_pW,ss_10_pW,ss_11_pW"
    with pytest.raises(SweepError, match="at some corners and not at others"):
        table(tmp_path, REFERENCE + ",,,,", header=header)


def test_table_without_its_reference_is_refused(tmp_path):
    with pytest.raises(SweepError, match="reference pair 0.13/0.13 once"):
        table(tmp_path, "0.14,0.14,110,50,60,45,90")


@pytest.mark.parametrize("header, message", [
    ("ln_um,lp_um,delay,tt_00_pW,tt_01_pW,tt_10_pW,tt_11_pW", "must start ln_um,lp_um,delay_ps"),
    ("ln_um,lp_um,delay_ps,tt_00_pW,tt_01_pW,tt_11_pW,tt_10_pW", "power columns must be"),
    ("ln_um,lp_um,delay_ps,tt_00_pW,tt_01_pW,tt_10_pW,tt_11_nW", "unknown column tt_11_nW"),
])
def test_garbled_header_is_refused(tmp_path, header, message):
    with pytest.raises(SweepError, match=message):
        table(tmp_path, REFERENCE, header=header)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(SweepError, match="none.csv: missing"):
        lsweep.read_table(tmp_path / "none.csv")


def test_committed_sweep_gives_the_committed_schematic():
    row = lsweep.pick(lsweep.read_table(lsweep.TABLE))
    assert (float(row.ln), float(row.lp)) == lsweep.read_lengths()
    written = lsweep.SCHEMATIC.read_text().splitlines()
    assert written[0].startswith("* generated by make lsweep")
    assert written[1:] == lsweep.schematic_text(row, "").splitlines()[1:]


# lengths in the schematic

def long_schematic(tmp_path, ln="0.14u", lp="0.35u", text=None):
    path = tmp_path / "efi_nand2_lng.spice"
    if text is None:
        text = (f".subckt efi_nand2_lng A B Y VDD VSS\n"
                f"XNA Y A n1 VSS sg13_lv_nmos w=0.92u l={ln}\nXNB n1 B VSS VSS sg13_lv_nmos w=0.92u l={ln}\n"
                f"XPA Y A VDD VDD sg13_lv_pmos w=0.92u l={lp}\nXPB Y B VDD VDD sg13_lv_pmos w=0.92u l={lp}\n"
                f".ends efi_nand2_lng\n")
    path.write_text(text)
    return path


@pytest.mark.parametrize("ln, lp, lengths", [
    ("0.14u", "0.35u", (0.14, 0.35)),
    ("0.14u", "1.00u", (0.14, 1.0)),
    ("1.0u", "0.140u", (1.0, 0.14)),
])
def test_lengths_within_the_sweep_are_read(tmp_path, ln, lp, lengths):
    assert lsweep.read_lengths(long_schematic(tmp_path, ln, lp)) == lengths


@pytest.mark.parametrize("ln, lp, message", [
    ("0.135u", "0.35u", "sg13_lv_nmos length 0.135 um is outside the sweep's 0.14 to 1.00 um"),
    ("0.14u", "1.005u", "sg13_lv_pmos length 1.005 um is outside the sweep's 0.14 to 1.00 um"),
    ("0.142u", "0.35u", "sg13_lv_nmos length 0.142 um is off the 0.005 um drawing grid"),
    ("0.14", "0.35u", "sg13_lv_nmos length 0.14 is not a number of um"),
    ("0.14u", "", "unreadable instance line"),
])
def test_lengths_past_the_sweep_are_refused(tmp_path, ln, lp, message):
    path = long_schematic(tmp_path, ln, lp)
    with pytest.raises(SweepError, match=f"{path}: {message}"):
        lsweep.read_lengths(path)


@pytest.mark.parametrize("text, message", [
    (".subckt efi_nand2_lng A B Y VDD VSS\nXNA Y A n1 VSS sg13_lv_nmos w=0.92u l=0.14u\n"
     "XNB n1 B VSS VSS sg13_lv_nmos w=0.92u l=0.15u\nXPA Y A VDD VDD sg13_lv_pmos w=0.92u l=0.14u\n.ends\n",
     r"every sg13_lv_nmos needs one length, found \['0.14u', '0.15u'\]"),
    (".subckt efi_nand2_lng A B Y VDD VSS\nXNA Y A n1 VSS sg13_lv_nmos w=0.92u l=0.14u\n.ends\n",
     r"every sg13_lv_pmos needs one length, found \[\]"),
    (".subckt efi_nand2_lng A B Y VDD VSS\nXNA Y A n1 VSS sg13_lv_nmos w=0.92u\n"
     "XPA Y A VDD VDD sg13_lv_pmos w=0.92u l=0.14u\n.ends\n", "sg13_lv_nmos length None is not a number of um"),
    (".subckt efi_nand2_eq A B Y VDD VSS\n.ends\n", "no .subckt efi_nand2_lng"),
])
def test_garbled_schematic_lengths_are_refused(tmp_path, text, message):
    path = long_schematic(tmp_path, text=text)
    with pytest.raises(SweepError, match=f"{path}: {message}"):
        lsweep.read_lengths(path)


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(SweepError, match="efi_nand2_lng.spice: missing; run make lsweep"):
        lsweep.read_lengths(tmp_path / "efi_nand2_lng.spice")


def test_sweep_result_reaches_the_schematic_and_the_layout(tmp_path):
    folder = tmp_path / "cells" / "efi_nand2_lng"
    shutil.copytree(ROOT / "cells" / "efi_nand2_lng", folder)
    row = lsweep.Row(Decimal("0.15"), Decimal("0.20"), Decimal("100.00"), {})
    schematic = folder / "efi_nand2_lng.spice"
    schematic.write_text(lsweep.schematic_text(row, "a run written for a test"))

    devices = read_devices(schematic, "efi_nand2_lng")
    lengths = {(device.model, device.parameters.get("l")) for device in devices}
    assert lengths == {("sg13_lv_nmos", "0.15u"), ("sg13_lv_pmos", "0.20u")}
    assert read_ports(schematic, "efi_nand2_lng") == read_ports(lsweep.SOURCE, "efi_nand2_eq")

    placement, _ = build("efi_nand2_lng", tmp_path / "out", cells=tmp_path / "cells")
    assert placement.gate_area["A"] == placement.gate_area["B"] == 920 * 150 + 920 * 200


# delay runs

# the sweep runs schematic netlists into four real inverter inputs, the Liberty extracted netlists into their
# lumped capacitance; at this point the two agreed within 1.2 % on every arc. 5 % still tells the rise of one
# input from its fall, 7 % apart, and catches a deck with eight loads (a third more) or 20 % thresholds
DELAY_TOLERANCE = 0.05
SLEW_NS = 0.0966
LOADS = 4
ARCS = {"delay_a1": ("A", "fall"), "delay_a2": ("A", "rise"), "delay_b1": ("B", "fall"), "delay_b2": ("B", "rise")}


def liberty_delays_ps():
    """efi_nand2_eq's typical Liberty delay of each arc at the sweep's slew into four efi_inv_1 inputs, linear
    in load between the two table points around that load."""
    lib = liberty.read(ROOT / "lib" / "efidle_typ_1p20V_25C.lib")
    load = LOADS * lib.one("cell", "efi_inv_1").one("pin", "A").number("capacitance")
    found = {}
    for timing in lib.one("cell", "efi_nand2_eq").one("pin", "Y").all("timing"):
        for edge in ("rise", "fall"):
            slews, loads, rows = liberty.table(timing.one(f"cell_{edge}"))
            row = rows[slews.index(SLEW_NS)]
            k = next(k for k in range(1, len(loads)) if loads[k] >= load)
            share = (load - loads[k - 1]) / (loads[k] - loads[k - 1])
            found[(timing.value("related_pin"), edge)] = 1000 * (row[k - 1] + share * (row[k] - row[k - 1]))
    return found


def test_reference_arcs_are_within_5_percent_of_the_typical_liberty(tmp_path):
    name = "reference"
    source = tmp_path / f"{name}.spice"
    source.write_text(lsweep.netlist(*lsweep.REFERENCE, name=name))
    lines, names = lsweep.delay_deck(TT, name, str(source), spice.POINT_LIMIT)
    measured = spice.run(tmp_path / "delay", lines, names)
    expected = liberty_delays_ps()
    for result, arc in ARCS.items():
        assert measured[result] * 1e12 == pytest.approx(expected[arc], rel=DELAY_TOLERANCE), (result, arc)


def test_sweep_worst_delay_of_the_reference_is_within_5_percent_of_the_typical_liberty(tmp_path):
    table_, runs, measured = lsweep.sweep(tmp_path, 2, [TT], only=[lsweep.REFERENCE])
    row = table_.rows[0]
    assert runs == 1 and measured == 1
    assert set(row.power["tt"]) == set(lsweep.STATES)
    worst = max(liberty_delays_ps().values())
    assert float(row.delay_ps) == pytest.approx(worst, rel=DELAY_TOLERANCE)
    assert float(lsweep.read_table(lsweep.TABLE).reference().delay_ps) == pytest.approx(worst, rel=DELAY_TOLERANCE)


def settled(a1=0.0, a2=1.2, b1=0.0, b2=1.2):
    return {"level_a1": a1, "level_a2": a2, "level_b1": b1, "level_b2": b2}


def test_delay_run_settled_within_one_percent_passes():
    lsweep.DelayJob("run", (), (), 10, 1.2).check(settled(a1=0.0119, b2=1.2 - 0.0119))


@pytest.mark.parametrize("levels", [settled(a1=0.0121), settled(b2=1.2 - 0.0121)])
def test_delay_run_just_past_one_percent_fails(levels):
    with pytest.raises(SimulationError, match="run: output"):
        lsweep.DelayJob("run", (), (), 10, 1.2).check(levels)


def test_delay_deck_wires_each_copy_by_port_name():
    lines, _ = lsweep.delay_deck(TT, "nand2", "nand2.spice", 100, ports=("Y", "A", "B", "VSS", "VDD"))
    assert "xa ya in VDD VSS VDD nand2" in lines and "xb yb VDD in VSS VDD nand2" in lines

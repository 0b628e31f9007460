from pathlib import Path

import pytest

from efidle import function, leakage, liberty, spice
from efidle.corners import Corner
from efidle.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TT = Corner("tt", "tt", 1.2, 25.0, "efidle_typ_1p20V_25C.lib")
STATE_10 = {"A": True, "B": False}


def logged(old="", new=""):
    text = (CASES / "ngspice_leakage.log").read_text()
    assert old in text
    return text.replace(old, new)


def reading_of(powers):
    """Readings whose power is the given list in pW, from the supply alone."""
    return [leakage.Reading((("A", bool(index & 2)), ("B", bool(index & 1))),
                            (("VDD", 1.2, -power * 1e-12 / 1.2),))
            for index, power in enumerate(powers)]


# the committed log

def test_each_terminal_current_is_read_from_its_own_line():
    reading = leakage.read_log(logged(), TT, STATE_10, "run")
    assert [(net, volts, amps) for net, volts, amps in reading.sources] == [
        ("VDD", 1.2, -3.09562e-11), ("VSS", 0.0, 1.83321e-11), ("A", 1.2, -1.32012e-15), ("B", 0.0, 1.26255e-11)]


def test_standby_power_of_one_state_matches_the_hand_sum():
    # 1.2 V x 30.9562 pA from VDD plus 1.2 V x 0.00132012 pA from the driver of A; VSS and B are at 0 V
    reading = leakage.read_log(logged(), TT, STATE_10, "run")
    assert reading.power * 1e12 == pytest.approx(37.1474 + 0.0015841, abs=1e-4)
    assert reading.supply_power * 1e12 == pytest.approx(37.1474, abs=1e-4)


def test_terminal_currents_of_the_log_sum_to_zero():
    reading = leakage.read_log(logged(), TT, STATE_10, "run")
    assert abs(sum(amps for _, _, amps in reading.sources)) < 1e-16


@pytest.mark.parametrize("old, new, message", [
    ("result current_B 1.26255E-11\n", "", "no value for current_B"),
    ("result current_VSS 1.83321E-11", "result current_VSS 1.83.321E-11", "current_VSS is not a number"),
    ("result current_A -1.32012E-15", "result current_A", "unreadable result line"),
])
def test_damaged_log_fails(old, new, message):
    with pytest.raises(SimulationError, match=f"run3: {message}"):
        leakage.read_log(logged(old, new), TT, STATE_10, "run3")


def test_deck_prints_every_current_alone():
    circuit = leakage.Circuit("efi_nand2_eq", ("A", "B", "Y", "VDD", "VSS"), "eq.spice", ("A", "B"))
    lines, names = leakage.deck(TT, circuit, {"A": False, "B": True})
    echoes = [line for line in lines if line.startswith("echo")]
    assert names == ["current_VDD", "current_VSS", "current_A", "current_B"]
    assert len(echoes) == 4 and all(line.count("$&") == 1 for line in echoes)
    assert "vA A 0 0" in lines and "vB B 0 1.2" in lines


# selectors

@pytest.mark.parametrize("powers, least, worst", [
    ([40.0, 75.0, 39.0, 158.0], "10", "11"),
    ([158.0, 39.0, 75.0, 40.0], "01", "00"),
])
def test_selectors_pick_from_unequal_figures_in_either_order(powers, least, worst):
    readings = reading_of(powers)
    assert leakage.least(readings).label == least
    assert leakage.worst(readings).label == worst


def test_selectors_keep_the_first_of_a_tie():
    readings = reading_of([50.0, 20.0, 20.0, 50.0])
    assert leakage.least(readings).label == "01"
    assert leakage.worst(readings).label == "00"


def test_selectors_refuse_an_empty_set():
    with pytest.raises(leakage.LeakageError, match="no state"):
        leakage.least([])


# cells and runs

def test_cell_inputs_come_from_its_function():
    circuit = leakage.circuit("efi_nand2_eq", ROOT / "cells" / "efi_nand2_eq" / "efi_nand2_eq.spice")
    assert circuit.inputs == ("A", "B")
    assert function.states(circuit.inputs)[1] == {"A": False, "B": True}


def test_netlist_without_a_rail_port_is_refused(tmp_path):
    netlist = tmp_path / "efi_inv_1.spice"
    netlist.write_text(".subckt efi_inv_1 A Y VDD\n.ends\n")
    with pytest.raises(leakage.LeakageError, match="no port VSS"):
        leakage.circuit("efi_inv_1", netlist)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(leakage.LeakageError, match="none.spice: missing"):
        leakage.circuit("efi_inv_1", tmp_path / "none.spice")


def test_schematic_inverter_is_measured_in_both_states(tmp_path):
    circuit = leakage.circuit("efi_inv_1", ROOT / "cells" / "efi_inv_1" / "efi_inv_1.spice")
    readings = leakage.measure([circuit], [TT], tmp_path, 2)[("efi_inv_1", "tt")]
    assert [reading.label for reading in readings] == ["0", "1"]
    assert all(0 < reading.power < 1e-9 for reading in readings)


def test_deck_that_errors_names_its_folder(tmp_path):
    netlist = tmp_path / "efi_inv_1.spice"
    netlist.write_text((ROOT / "cells" / "efi_inv_1" / "efi_inv_1.spice").read_text()
                       .replace("sg13_lv_nmos", "nokit_nmos"))
    circuit = leakage.circuit("efi_inv_1", netlist)
    with pytest.raises(leakage.LeakageError, match=f"{tmp_path / 'work'}/tt/efi_inv_1/state_"):
        leakage.measure([circuit], [TT], tmp_path / "work", 2)


def test_netlist_with_a_floating_port_is_refused(tmp_path):
    netlist = tmp_path / "efi_inv_1.spice"
    netlist.write_text(".subckt efi_inv_1 A Y VDD VSS VNW\n.ends\n")
    with pytest.raises(leakage.LeakageError, match="port VNW of efi_inv_1 is neither"):
        leakage.circuit("efi_inv_1", netlist)


def test_table_marks_the_least_state_and_gives_currents_into_the_cell():
    circuit = leakage.Circuit("efi_inv_1", ("A", "Y", "VDD", "VSS"), "inv.spice", ("A",))
    readings = {("efi_inv_1", "tt"): [
        leakage.Reading((("A", False),), (("VDD", 1.2, -30e-12), ("VSS", 0.0, 30e-12), ("A", 0.0, 0.0))),
        leakage.Reading((("A", True),), (("VDD", 1.2, -20e-12), ("VSS", 0.0, 25e-12), ("A", 1.2, -5e-12)))]}
    lines = leakage.table([circuit], [TT], readings)
    assert lines[1].split()[3:] == ["30.000", "-30.000", "A=0.000", "36.00"]
    assert lines[2].split()[3:] == ["20.000", "-25.000", "A=5.000", "30.00", "least"]


@pytest.mark.parametrize("argv, message", [
    (["efi_inv_1", "--corner", "nokit"], "no corner nokit"),
    (["efi_missing"], "efi_missing.spice: missing"),
])
def test_command_line_refuses_what_it_cannot_measure(argv, message, capsys, tmp_path):
    assert leakage.main([*argv, "--extracted", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert message in capsys.readouterr().err


def test_command_line_refuses_no_workers():
    with pytest.raises(SystemExit):
        leakage.main(["efi_inv_1", "--workers", "0"])


# tie cells, whose Liberty leakage sign-off does not simulate again

@pytest.mark.parametrize("name, tied", [("efi_tiehi_1", {"L_HI": "VDD", "n": "0"}),
                                        ("efi_tielo_1", {"L_LO": "0", "n": "VDD"})])
def test_tie_leakage_is_the_gate_power_of_its_devices_on_ideal_rails(name, tied, tmp_path):
    cell = liberty.read(ROOT / "lib" / "efidle_typ_1p20V_25C.lib").one("cell", name)
    listed = cell.number("cell_leakage_power")

    # the extracted devices with every net on the rail that the tie holds it at
    nets = {"VDD": "VDD", "VSS": "0", **tied}
    devices = []
    for line in (ROOT / "build" / "extracted" / f"{name}.spice").read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            devices.append(" ".join([words[0], *(nets[net] for net in words[1:5]), *words[5:]]))
    assert len(devices) == 2
    deck = ["* tie devices on ideal rails", *spice.header(TT, []), "vVDD VDD 0 1.2", *devices]
    deck += spice.control(["let current_VDD = i(vVDD)"], ["current_VDD"], analysis="op")
    ideal = -1.2 * spice.run(tmp_path / "ideal", deck, ["current_VDD"])["current_VDD"] * 1e12
    assert listed == pytest.approx(ideal, rel=0.02)

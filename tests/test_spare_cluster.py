from pathlib import Path

import pytest

from efidle import function, leakage, spice
from efidle.characterise.decks import Device
from efidle.corners import read_corners
from efidle.netlist import read_ports
from efidle.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CELL = "efi_spare_c"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNERS = {corner.name: corner for corner in read_corners()}

# sign-off's logic check takes an output within 10 % of a rail as at that rail
MARGIN = 0.1
TIES = {"L_HI": True, "L_LO": False}


def tie_misses(readings, vdd):
    """(pin, state, volts) of every tie reading away from its rail, over {state: {pin: volts}}."""
    misses = []
    for state, levels in readings.items():
        for pin, high in TIES.items():
            if pin not in levels:
                raise SimulationError(f"state {state}: no reading of {pin}")
            volts = levels[pin]
            if (high and volts < (1 - MARGIN) * vdd) or (not high and volts > MARGIN * vdd):
                misses.append((pin, state, volts))
    return misses


def tie_readings(corner, netlist, folder):
    logic = function.read(ROOT / "cells" / CELL / f"{CELL}.v.in", CELL)
    device = Device(CELL, tuple(read_ports(netlist, CELL)), str(netlist), logic)
    readings = {}
    for state in logic.states():
        label = leakage.label(state)
        lines = [f"* {CELL} tie outputs, state {label}"]
        lines += spice.header(corner, [netlist])
        lines += spice.supplies(corner, device, state)
        names = [f"level_{pin}" for pin in TIES]
        lines += spice.control([f"let level_{pin} = v({pin})" for pin in TIES], names, analysis="op")
        values = spice.run(Path(folder) / f"{corner.name}_{label}", lines, names)
        readings[label] = {pin: values[f"level_{pin}"] for pin in TIES}
    return readings


# limits of the tie check

@pytest.mark.parametrize("pin, volts, missed", [("L_HI", 1.08, False), ("L_HI", 1.0799, True),
                                                ("L_LO", 0.12, False), ("L_LO", 0.1201, True)])
def test_tie_reading_just_past_its_margin_is_a_miss(pin, volts, missed):
    levels = {"L_HI": 1.2, "L_LO": 0.0, pin: volts}
    assert bool(tie_misses({"000": levels}, 1.2)) == missed


def test_tie_reading_missing_a_pin_is_refused():
    with pytest.raises(SimulationError, match="no reading of L_LO"):
        tie_misses({"000": {"L_HI": 1.2}}, 1.2)


def test_missing_netlist_fails_the_tie_run(tmp_path):
    with pytest.raises(Exception, match="missing|No such file"):
        tie_readings(CORNERS["tt"], tmp_path / "none.spice", tmp_path)


# tie outputs after extraction

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tie_outputs_hold_their_rails_in_every_input_state(corner, tmp_path):
    readings = tie_readings(CORNERS[corner], EXTRACTED, tmp_path)
    assert len(readings) == 8
    assert tie_misses(readings, CORNERS[corner].vdd) == []

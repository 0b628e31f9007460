import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from efidle import function, selection, spice
from efidle.corners import CornerError, positive, read_corners, workers
from efidle.netlist import NetlistError, read_ports
from efidle.spice import SimulationError
from efidle.tech import ROOT

RAILS = ("VDD", "VSS")


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Circuit:
    """A netlist to measure: its subcircuit name, port order, file and inputs."""

    name: str
    ports: tuple
    netlist: str
    inputs: tuple


@dataclass(frozen=True)
class Reading:
    """One operating point: each source's voltage and the current that ngspice gives through it."""

    state: tuple
    sources: tuple

    def current(self, net):
        for name, _, amps in self.sources:
            if name == net:
                return amps
        raise KeyError(net)

    @property
    def power(self):
        """Power delivered by every source together, in W."""
        return -sum(volts * amps for _, volts, amps in self.sources)

    @property
    def supply_power(self):
        return -sum(volts * amps for name, volts, amps in self.sources if name == "VDD")

    @property
    def label(self):
        return label(dict(self.state))


def label(state):
    return "".join(str(int(level)) for level in state.values())


def deck(corner, circuit, state, limit=spice.POINT_LIMIT):
    """Deck and result names of one operating point, each source's current echoed on its own line."""
    lines = [f"* {circuit.name} leakage, state {' '.join(f'{net}={int(level)}' for net, level in state.items())}"]
    lines += spice.header(corner, [circuit.netlist])
    lines += spice.supplies(corner, circuit, state)
    measures = [f"let current_{net} = i(v{net})" for net in (*RAILS, *state)]
    lines += spice.control(measures, names(state), limit, analysis="op")
    return lines, names(state)


def names(state):
    return [f"current_{net}" for net in (*RAILS, *state)]


def read_log(text, corner, state, folder):
    """A Reading from the log of one run of deck()."""
    return reading(corner, state, spice.parse(text, names(state), folder))


def reading(corner, state, values):
    """A Reading from the parsed results of a deck made by deck()."""
    levels = {"VDD": corner.vdd, "VSS": 0.0}
    levels.update({net: corner.vdd if level else 0.0 for net, level in state.items()})
    return Reading(tuple(state.items()), tuple((net, volts, values[f"current_{net}"])
                                               for net, volts in levels.items()))


def least(readings):
    """The reading of least standby power; the first wins a tie."""
    return _chosen(selection.least(readings, lambda reading: reading.power))


def worst(readings):
    """The reading of greatest standby power; the first wins a tie."""
    return _chosen(selection.greatest(readings, lambda reading: reading.power))


def _chosen(reading):
    if reading is None:
        raise LeakageError("no state to choose from")
    return reading


def circuit(name, netlist, cells=ROOT / "cells", like=None):
    """A library cell measured on the given netlist, with its inputs from its function template, or from that of
    the efidle cell that it is like where it has none of its own."""
    source = like or name
    try:
        logic = function.read(Path(cells) / source / f"{source}.v.in", source)
    except function.FunctionError as error:
        raise LeakageError(str(error)) from None
    return circuit_of(name, netlist, logic)


def circuit_of(name, netlist, logic):
    """A cell measured on the given netlist with the inputs of the given function, its ports checked against it."""
    try:
        ports = tuple(read_ports(netlist, name))
    except NetlistError as error:
        raise LeakageError(str(error)) from None
    missing = [net for net in (*RAILS, *logic.inputs) if net not in ports]
    if missing:
        raise LeakageError(f"{netlist}: .subckt {name} has no port {', '.join(missing)}")
    unknown = [net for net in ports if net not in (*RAILS, *logic.inputs, *logic.outputs)]
    if unknown:
        raise LeakageError(f"{netlist}: port {', '.join(unknown)} of {name} is neither a rail, an input "
                           f"nor an output, and would float")
    return Circuit(name, ports, str(netlist), tuple(logic.inputs))


def measure(circuits, corners, work, pool_size, limit=spice.POINT_LIMIT):
    """Readings of every circuit in every state at every corner, keyed by (circuit, corner) name."""
    jobs, keys = {}, {}
    for item in circuits:
        for corner in corners:
            for state in function.states(item.inputs):
                lines, wanted = deck(corner, item, state, limit)
                folder = Path(work) / corner.name / item.name / f"state_{label(state)}"
                key = (item.name, corner.name, label(state))
                jobs[key] = spice.Job(str(folder), tuple(lines), tuple(wanted), limit)
                keys[key] = (corner, state)
    try:
        results = spice.run_all(jobs, pool_size)
    except SimulationError as error:
        raise LeakageError(str(error)) from None
    readings = {}
    for key, values in results.items():
        corner, state = keys[key]
        readings.setdefault(key[:2], []).append(reading(corner, state, values))
    return readings


def table(circuits, corners, readings):
    """Rows of the currents into each terminal and the power, one per state, with the least state marked."""
    lines = [f"{'cell':<16} {'corner':<6} {'state':<5} {'i_vdd pA':>10} {'i_vss pA':>10} "
             f"{'i_in pA':>20} {'power pW':>10}"]
    for item in circuits:
        for corner in corners:
            rows = readings[(item.name, corner.name)]
            lowest = least(rows)
            for row in rows:
                inputs = " ".join(f"{net}={_into(row, net):.3f}" for net in item.inputs)
                mark = "  least" if row is lowest else ""
                lines.append(f"{item.name:<16} {corner.name:<6} {row.label:<5} "
                             f"{_into(row, 'VDD'):>10.3f} {_into(row, 'VSS'):>10.3f} "
                             f"{inputs:>20} {row.power * 1e12:>10.2f}{mark}")
    return lines


def _into(reading, net):
    """Current into the cell's terminal in pA; ngspice gives a source's current the other way."""
    return 0.0 - reading.current(net) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.leakage")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of signoff/efidle.toml; default every one")
    parser.add_argument("--schematic", action="store_true", help="measure cells/NAME/NAME.spice, not the extraction")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--work", default=str(ROOT / "build" / "leakage"))
    parser.add_argument("--workers", type=positive, default=workers())
    args = parser.parse_args(argv)
    try:
        corners = read_corners()
        unknown = set(args.corner or ()) - {corner.name for corner in corners}
        if unknown:
            raise LeakageError(f"no corner {', '.join(sorted(unknown))} in signoff/efidle.toml")
        corners = [corner for corner in corners if not args.corner or corner.name in args.corner]
        circuits = []
        for name in args.cells:
            netlist = ROOT / "cells" / name / f"{name}.spice" if args.schematic else Path(args.extracted) / f"{name}.spice"
            if not Path(netlist).is_file():
                raise LeakageError(f"{netlist}: missing")
            circuits.append(circuit(name, netlist))
        start = time.monotonic()
        readings = measure(circuits, corners, args.work, args.workers)
        elapsed = time.monotonic() - start
    except (LeakageError, CornerError) as error:
        print(f"efidle.leakage: {error}", file=sys.stderr)
        return 1
    for line in table(circuits, corners, readings):
        print(line)
    print(f"efidle.leakage: {sum(len(rows) for rows in readings.values())} operating points "
          f"in {elapsed:.1f} s on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

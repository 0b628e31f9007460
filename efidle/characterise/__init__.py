import time
from dataclasses import dataclass
from pathlib import Path

from efidle import function, leakage, lef, liberty, rowbench, selection, spice
from efidle.characterise import decks
from efidle.characterise.decks import Device
from efidle.corners import workers
from efidle.netlist import NetlistError, read_devices, read_ports
from efidle.spice import SimulationError
from efidle.tech import ROOT, write_atomic

# the kit's table templates that efidle's tables take their grids and names from
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
ENERGY_TEMPLATE = "POWER_7x7ds1"

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    thresholds: dict

    @property
    def fractions(self):
        """Delay, lower and upper slew thresholds as shares of the supply."""
        return tuple(self.thresholds[f"{name}_rise"] / 100
                     for name in ("input_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"))


def kit_liberty(corner):
    """The kit's Liberty file of the same conditions as the corner's, efidle_X.lib against sg13g2_stdcell_X.lib."""
    if not corner.liberty.startswith("efidle_"):
        raise CharacteriseError(f"corner {corner.name}: {corner.liberty} is not named efidle_CONDITIONS.lib")
    try:
        folder = spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
    except SimulationError as error:
        raise CharacteriseError(str(error)) from None
    return folder / corner.liberty.replace("efidle_", "sg13g2_stdcell_", 1)


def read_grid(corner, path=None):
    path = path or kit_liberty(corner)
    try:
        header = liberty.read(path, header_only=True)
        for name, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            if abs(header.number(name) - expected) > 1e-9:
                raise CharacteriseError(f"{path}: {name} is {header.number(name):g}, corner {corner.name} "
                                        f"has {expected:g}")
        delay = header.one("lu_table_template", DELAY_TEMPLATE)
        energy = header.one("power_lut_template", ENERGY_TEMPLATE)
        thresholds = {name: header.number(name) for name in THRESHOLDS}
        axes = []
        for template in (delay, energy):
            axes.append(tuple(tuple(liberty.numbers(template.complex[index][0], str(path)))
                              for index in ("index_1", "index_2")))
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from None
    except KeyError as error:
        raise CharacteriseError(f"{path}: a table template has no {error}") from None
    if axes[0] != axes[1]:
        raise CharacteriseError(f"{path}: {DELAY_TEMPLATE} and {ENERGY_TEMPLATE} have different grids")
    for name in THRESHOLDS[::2]:
        if thresholds[name] != thresholds[name.replace("_rise", "_fall")]:
            raise CharacteriseError(f"{path}: {name} differs from its falling twin; only equal ones are measured")
    if thresholds["input_threshold_pct_rise"] != thresholds["output_threshold_pct_rise"]:
        raise CharacteriseError(f"{path}: input and output delay thresholds differ; only equal ones are measured")
    if not 0 < thresholds["slew_lower_threshold_pct_rise"] < thresholds["slew_upper_threshold_pct_rise"] < 100:
        raise CharacteriseError(f"{path}: slew thresholds are not in order")
    slews, loads = axes[0]
    for name, axis in (("slew", slews), ("load", loads)):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
            raise CharacteriseError(f"{path}: the {name} index is not positive and rising")
    return Grid(slews, loads, thresholds)


def row_kind(device, schematic):
    """The kind of a row-support cell as the kit marks such cells, or None for a logic cell. An antenna cell
    has inputs and no output, and of the cells with no signal port a fill cell's schematic holds no device."""
    if device.logic.outputs:
        return None
    if device.logic.inputs:
        return "antenna"
    try:
        return "decap" if read_devices(schematic, device.name) else "fill"
    except NetlistError as error:
        raise CharacteriseError(str(error)) from None


def read_device(name, cells=ROOT / "cells", extracted=ROOT / "build" / "extracted", lefs=ROOT / "build" / "lef"):
    """The cell's extracted netlist, ports and logic, with its area from the LEF that the layout step wrote."""
    folder = Path(cells) / name
    netlist = Path(extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: missing; run make extract")
    try:
        ports = tuple(read_ports(folder / f"{name}.spice", name))
        extracted_ports = tuple(read_ports(netlist, name))
        logic = function.read(folder / f"{name}.v.in", name)
        width, height = lef.size(Path(lefs) / f"{name}.lef", name)
    except (NetlistError, function.FunctionError, lef.LefError) as error:
        raise CharacteriseError(str(error)) from None
    if extracted_ports != ports:
        raise CharacteriseError(f"{netlist}: ports {list(extracted_ports)} differ from the schematic's {list(ports)}")
    return Device(name, ports, str(netlist), logic), width * height


@dataclass(frozen=True)
class Job(spice.Job):
    vdd: float = 0.0
    levels: tuple = ()
    edges: tuple = ()
    span_s: float = 0.0
    load_pf: float = 0.0

    def check(self, values):
        check_settled(self, values)


# share of the supply within which an output must have settled before the next edge
SETTLED = 0.01


def check_settled(job, values):
    for number, level in enumerate(job.levels, start=1):
        final = values[f"level{number}"]
        if abs(final - level) > SETTLED * job.vdd:
            raise SimulationError(f"{job.folder}: the output is at {final:.4g} V at the end of edge {number}, "
                                  f"not within {SETTLED:.0%} of the supply from {level:g} V")


def slowest(candidates):
    """The entry of greatest delay among (side state, delay, ...) tuples; the first wins a tie."""
    best = selection.greatest(candidates, lambda candidate: candidate[1])
    if best is None:
        raise CharacteriseError("no side state to choose from")
    return best


def _label(state):
    return "_".join(f"{net}{int(value)}" for net, value in sorted(state.items())) or "none"


def plan(device, corner, grid, work, limit):
    """Every run of one cell at one corner, keyed by what it measures."""
    jobs = {}
    base = Path(work) / corner.name / device.name
    for state in device.logic.states():
        lines, names = leakage.deck(corner, device, state, limit)
        jobs[("leakage", _label(state))] = Job(str(base / f"leakage_{_label(state)}"),
                                               tuple(lines), tuple(names), limit)
    for output in device.logic.outputs:
        for pin, _, sides in device.logic.arcs(output):
            for side in sides:
                levels = tuple(corner.vdd if device.logic.evaluate({**side, pin: high})[output] else 0.0
                               for high in (True, False))
                for i, slew in enumerate(grid.slews):
                    for j, load in enumerate(grid.loads):
                        at = decks.point(pin, output, side, slew, load, grid.fractions)
                        lines, names, edges = decks.transient(corner, device, at, limit)
                        folder = base / f"{pin}_{output}_{_label(side)}_{i}_{j}"
                        jobs[("arc", output, pin, _label(side), i, j)] = Job(
                            str(folder), tuple(lines), tuple(names), limit, corner.vdd, levels, edges,
                            (at.t2 - at.t1) * 1e-9, load)
    return jobs


def run_jobs(jobs, pool_size):
    try:
        return spice.run_all(jobs, pool_size)
    except SimulationError as error:
        raise CharacteriseError(str(error)) from None


def _edges(job, values, pin, side, vdd, supply_leak):
    """(edge, (side, delay, slew, energy)) for both output edges of one transient; the pin rises first."""
    for number, (edge, pin_high) in enumerate(zip(job.edges, (True, False)), start=1):
        energy = -vdd * values[f"supply{number}"] - supply_leak[_label({**side, pin: pin_high})] * job.span_s
        if edge == "rise":
            energy -= job.load_pf * 1e-12 * vdd * vdd
        yield edge, (side, values[f"delay{number}"], values[f"slew{number}"], energy)


def describe(device, corner, grid, jobs, results, area, spacer=None):
    """The Liberty description of one cell from its runs; spacer is "fill", "decap" or "antenna" for a
    row-support cell."""
    vdd = corner.vdd
    cell = {"name": device.name, "area": area, "leakage": [], "pins": {}, "outputs": {}, "row": spacer}
    if spacer == "antenna":
        return _antenna(device, cell, results)

    # leakage from every source
    supply_leak = {}
    for state in device.logic.states():
        reading = leakage.reading(corner, state, results[("leakage", _label(state))])
        supply_leak[_label(state)] = reading.supply_power
        cell["leakage"].append((function.when(state) if state else None, reading.power * 1e12))

    # delay, slew and energy of the slowest side state at each point
    charges = {pin: {"rise": [], "fall": []} for pin in device.logic.inputs}
    for output in device.logic.outputs:
        arcs = []
        for pin, sense, sides in device.logic.arcs(output):
            tables = {edge: {"delay": [], "slew": [], "energy": []} for edge in ("rise", "fall")}
            for i in range(len(grid.slews)):
                row = {edge: {"delay": [], "slew": [], "energy": []} for edge in ("rise", "fall")}
                for j in range(len(grid.loads)):
                    candidates = {"rise": [], "fall": []}
                    for side in sides:
                        key = ("arc", output, pin, _label(side), i, j)
                        for edge, figures in _edges(jobs[key], results[key], pin, side, vdd, supply_leak):
                            candidates[edge].append(figures)
                        charges[pin]["rise"].append(-results[key]["charge1"] / vdd)
                        charges[pin]["fall"].append(results[key]["charge2"] / vdd)
                    for edge, figures in row.items():
                        _, delay, slew, energy = slowest(candidates[edge])
                        figures["delay"].append(delay * 1e9)
                        figures["slew"].append(slew * 1e9)
                        figures["energy"].append(energy * 1e12)
                for edge, figures in row.items():
                    for kind, values in figures.items():
                        tables[edge][kind].append(values)
            arcs.append({"pin": pin, "sense": sense, "tables": tables})
        cell["outputs"][output] = {"function": device.logic.expression(output), "arcs": arcs}

    # pin capacitance as charge over swing
    if spacer:
        return cell
    for pin, edges in charges.items():
        if not edges["rise"]:
            raise CharacteriseError(f"{device.name}: input {pin} switches no output, so it has no capacitance")
        cell["pins"][pin] = {edge: [value * 1e12 for value in values] for edge, values in edges.items()}
    return cell


def _antenna(device, cell, results):
    """The antenna bench's figures: leakage with the input low and high, and its capacitance at 0 V."""
    if len(device.logic.inputs) != 1:
        raise CharacteriseError(f"{device.name}: an antenna cell has one input, not {len(device.logic.inputs)}")
    pin = device.logic.inputs[0]
    reading = rowbench.antenna_reading(results[("antenna",)])
    if not reading.cap_ff > 0:
        raise CharacteriseError(f"{device.name}: input {pin} reads {reading.cap_ff:g} fF at 0 V")
    cell["leakage"] = [(f"!{pin}", reading.low_pw), (pin, reading.high_pw)]
    cell["pins"][pin] = reading.cap_ff * 1e-3
    return cell


def characterise(corner, names, out=ROOT / "build" / "lib", work=ROOT / "build" / "characterise",
                 cells=ROOT / "cells", extracted=ROOT / "build" / "extracted", lefs=ROOT / "build" / "lef",
                 pool_size=None, limit=spice.POINT_LIMIT, grid=None):
    """Write one corner's Liberty file from fresh ngspice runs; on any failure no file is left."""
    target = Path(out) / corner.liberty
    target.unlink(missing_ok=True)
    grid = grid or read_grid(corner)
    devices = [read_device(name, cells, extracted, lefs) for name in names]
    kinds = {device.name: row_kind(device, Path(cells) / device.name / f"{device.name}.spice") for device, _ in devices}
    jobs = {}
    for device, _ in devices:
        if kinds[device.name] == "antenna":
            try:
                jobs[(device.name, "antenna")] = rowbench.antenna_job(corner, device.name, device.netlist, work)
            except SimulationError as error:
                raise CharacteriseError(str(error)) from None
            continue
        jobs.update({(device.name, *key): job for key, job in plan(device, corner, grid, work, limit).items()})
    start = time.monotonic()
    results = run_jobs(jobs, pool_size or workers())
    elapsed = time.monotonic() - start
    described = []
    for device, area in devices:
        own = {key[1:]: value for key, value in results.items() if key[0] == device.name}
        mine = {key[1:]: job for key, job in jobs.items() if key[0] == device.name}
        described.append(describe(device, corner, grid, mine, own, area, kinds[device.name]))
    text = liberty.write(corner, grid, described, DELAY_TEMPLATE, ENERGY_TEMPLATE)
    write_atomic(target, lambda path: Path(path).write_text(text))
    return target, len(jobs), elapsed

import re
from dataclasses import dataclass
from pathlib import Path

from efidle import function, leakage, lef, rowbench, selection, spice
from efidle.corners import Corner, read_corners
from efidle.leakage import Circuit, LeakageError
from efidle.lsweep import HALF_NS, LOAD_COUNT, SETTLED, STEP_NS
from efidle.netlist import NetlistError, read_devices, read_ports
from efidle.spice import SimulationError
from efidle.study.table import STATES, WHOLE, Figures, StudyError
from efidle.tech import ROOT
from efidle.verilog import SLEW_NS

RIVALS = ("efi_nand2_eq", "efi_nand2_min", "efi_nand2_lng")
KIT_SPARES = ("sg13g2_nand2_1", "sg13g2_nand2_2")
SPARES = RIVALS + KIT_SPARES
INVERTER = "efi_inv_1"
TIES = {"1": "efi_tiehi_1", "0": "efi_tielo_1"}
INPUTS = ("A", "B")
RAILS = ("VDD", "VSS")

# cells measured beside the spares for the comparison report, by state and by arc; a kit cell takes the
# function of the efidle cell that it is like
COMPARED = ("efi_inv_1", "sg13g2_inv_1", "efi_spare_c")
KIT_TIES = {"1": "sg13g2_tiehi", "0": "sg13g2_tielo"}
LIKE = {"sg13g2_inv_1": "efi_inv_1", "sg13g2_tiehi": "efi_tiehi_1", "sg13g2_tielo": "efi_tielo_1"}
ANTENNAS = ("efi_ant_1", "sg13g2_antennanp")

# the NWell of each fill cell, in the fill bench's own lines
FILL_BENCH = ROOT / "benches" / "fill.sp"
WELL_LINE = re.compile(r"(xwell(\d+)) well\2 0 ddnwpsub w=[0-9]+(?:\.[0-9]+)?u l=[0-9]+(?:\.[0-9]+)?u")

# the specification's limit on the operating point against its transient tail
OP_TRAN_LIMIT_PCT = 10.0

# study corners beyond sign-off's, at the typical corner's process and supply
TEMPERATURE_RUNS = {"tt_m40": -40.0, "tt_125": 125.0}

# tail runs: each stop is tried in turn until the tail is flat
TAIL_STOPS_US = (100, 400, 1600, 6400)
TAIL_SHARE = 0.2
TAIL_SLOPE = 0.01
STEP_AT_NS = 1.0
EDGE_NS = 0.1
TAIL_POINTS = 500

EXTRACTED = ROOT / "build" / "extracted"
LEFS = ROOT / "build" / "lef"


def kit_lef():
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def study_corners(corners, names):
    """The named corners: sign-off's own, and the temperature runs at the typical corner."""
    known = {corner.name: corner for corner in corners}
    typical = known.get("tt")
    if typical:
        for name, temp in TEMPERATURE_RUNS.items():
            known.setdefault(name, Corner(name, typical.process, typical.vdd, temp, ""))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)}; the study knows {', '.join(known)}")
    return [known[name] for name in names]


def temperatures():
    """{corner: temperature} of every corner the study knows: sign-off's own and the temperature runs."""
    corners = read_corners()
    names = [corner.name for corner in corners] + list(TEMPERATURE_RUNS)
    return {corner.name: corner.temp for corner in study_corners(corners, names)}


@dataclass(frozen=True)
class Spare:
    """A NAND2 under study: its circuit and the net between its two series NMOS."""

    circuit: Circuit
    stack: str

    @property
    def name(self):
        return self.circuit.name


def stack_node(netlist, name):
    """The one inner net that only NMOS sources and drains touch, which is the series node of a NAND2."""
    try:
        ports = set(read_ports(netlist, name))
        devices = read_devices(netlist, name)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    touches = {}
    for device in devices:
        if len(device.nets) != 4:
            raise StudyError(f"{netlist}: {device.name} is not a four-terminal MOS")
        drain, gate, source, _ = device.nets
        for net, terminal in ((drain, "diffusion"), (gate, "gate"), (source, "diffusion")):
            if net not in ports:
                touches.setdefault(net, set()).add((terminal, device.model))
    found = [net for net, kinds in touches.items()
             if kinds and all(terminal == "diffusion" and "nmos" in model for terminal, model in kinds)]
    if len(found) != 1:
        raise StudyError(f"{netlist}: {name} needs one series NMOS node, found {len(found)}")
    return found[0]


def spare(name, netlist):
    """A NAND2 with ports A, B, Y and the rails, measured on the given netlist."""
    if not Path(netlist).is_file():
        raise StudyError(f"{netlist}: missing; run make and signoff extract")
    try:
        ports = tuple(read_ports(netlist, name))
    except NetlistError as error:
        raise StudyError(str(error)) from None
    if sorted(ports) != sorted((*INPUTS, "Y", *RAILS)):
        raise StudyError(f"{netlist}: {name} has ports {' '.join(ports)}, not A, B, Y, VDD and VSS")
    return Spare(Circuit(name, ports, str(netlist), INPUTS), stack_node(netlist, name))


def levels(label):
    return {net: bit == "1" for net, bit in zip(INPUTS, label)}


def complement(label):
    return "".join("0" if bit == "1" else "1" for bit in label)


def op_deck(corner, item, label, limit):
    """The operating point of one state, each source's current and the series node echoed alone."""
    state = levels(label)
    lines = [f"* {item.name} operating point, state A={label[0]} B={label[1]}"]
    lines += spice.header(corner, [item.circuit.netlist])
    lines += spice.supplies(corner, item.circuit, state)
    names = leakage.names(state) + ["v_n1"]
    measures = [f"let current_{net} = i(v{net})" for net in (*RAILS, *INPUTS)]
    measures.append(f"let v_n1 = v(xdut.{item.stack})")
    lines += spice.control(measures, names, limit, analysis="op")
    return lines, names


def tail_deck(corner, item, label, stop_us, limit):
    """A transient that enters the state from its complement, with each source's mean current over the two
    halves of the last part of the run."""
    vdd = corner.vdd
    before, after = levels(complement(label)), levels(label)
    lines = [f"* {item.name} tail, state A={label[0]} B={label[1]} entered from {complement(label)}"]
    lines += spice.header(corner, [item.circuit.netlist])
    # trapezoidal integration rings after the input step with microamps of alternating current around a
    # picoamp tail, so the run uses gear; ABSTOL is far below the default because the tail is picoamps
    lines.append(".options abstol=1e-15 method=gear")
    lines += [f"vVDD VDD 0 {vdd:g}", "vVSS VSS 0 0"]
    for net in INPUTS:
        first, last = (vdd if level else 0.0 for level in (before[net], after[net]))
        lines.append(f"v{net} {net} 0 pwl(0 {first:g} {STEP_AT_NS:g}n {first:g} "
                     f"{STEP_AT_NS + EDGE_NS:g}n {last:g})")
    lines.append(f"xdut {' '.join(item.circuit.ports)} {item.name}")
    lines.append(f".tran {stop_us / TAIL_POINTS:g}u {stop_us:g}u 0 {stop_us / TAIL_POINTS:g}u")
    start = stop_us * (1 - TAIL_SHARE)
    middle = stop_us * (1 - TAIL_SHARE / 2)
    measures, names = [], []
    for net in (*RAILS, *INPUTS):
        for half, (begin, end) in (("first", (start, middle)), ("second", (middle, stop_us))):
            measures.append(f"meas tran {half}_{net} avg i(v{net}) from={begin:g}u to={end:g}u")
            names.append(f"{half}_{net}")
    lines += spice.control(measures, names, limit)
    return lines, names


@dataclass(frozen=True)
class Tail:
    """The mean standby power and pull-down current over the last part of a tail run."""

    power: float
    first: float
    second: float
    pull_down: float
    stop_us: float

    @property
    def flat(self):
        """The change across the tail, twice the difference of its halves, is within TAIL_SLOPE of its mean."""
        return abs(2 * (self.second - self.first)) < TAIL_SLOPE * abs(self.power)


def _source_power(corner, label, currents):
    volts = {"VDD": corner.vdd, "VSS": 0.0, **{net: corner.vdd if level else 0.0
                                               for net, level in levels(label).items()}}
    return -sum(volts[net] * amps for net, amps in currents.items())


def pull_down(label, currents):
    """The current out of VSS less what the high inputs feed into the cell, from the sources' currents in
    ngspice's sense."""
    return currents["VSS"] + sum(currents[net] for net, level in levels(label).items() if level)


def tail(corner, label, values, stop_us):
    halves = {half: {net: values[f"{half}_{net}"] for net in (*RAILS, *INPUTS)} for half in ("first", "second")}
    means = {net: (halves["first"][net] + halves["second"][net]) / 2 for net in (*RAILS, *INPUTS)}
    return Tail(_source_power(corner, label, means), _source_power(corner, label, halves["first"]),
                _source_power(corner, label, halves["second"]), pull_down(label, means), stop_us)


@dataclass(frozen=True)
class DriveJob(spice.Job):
    """A delay and charge run whose outputs must have settled to their rails at the end of each edge."""

    vdd: float = 0.0
    copies: tuple = ()

    def check(self, values):
        for copy in self.copies:
            for number, level in ((1, 0.0), (2, self.vdd)):
                final = values[f"level_{copy}{number}"]
                if abs(final - level) > SETTLED * self.vdd:
                    raise SimulationError(f"{self.folder}: output of copy {copy} is at {final:.4g} V at the end "
                                          f"of edge {number}, not within {SETTLED:.0%} of {level:g} V")


@dataclass(frozen=True)
class Arc:
    """An input that switches one output, with the level of every other input while it does."""

    pin: str
    output: str
    sides: tuple

    @property
    def copy(self):
        return self.pin.lower()


def single_output_arcs(circuit):
    """Each input into Y with the others high, as a NAND2 or an inverter is driven."""
    return tuple(Arc(pin, "Y", tuple((net, True) for net in circuit.inputs if net != pin)) for pin in circuit.inputs)


def logic_arcs(logic):
    """Each input into the output that depends on it, with the first side state in counting order that makes the
    output follow it."""
    arcs = []
    for output in logic.outputs:
        for pin, sense, sides in logic.arcs(output):
            # the drive run takes the output low after the input's rise
            if sense != "negative_unate":
                raise StudyError(f"{logic.name}: {pin} to {output} does not invert, which the study does not measure")
            arcs.append(Arc(pin, output, tuple(sides[0].items())))
    pins = [arc.pin for arc in arcs]
    if len(set(pins)) != len(pins):
        raise StudyError(f"{logic.name}: an input drives more than one output, which the study does not measure")
    return tuple(arcs)


def drive_deck(corner, circuit, load, limit, lumped_pf=None, arcs=None):
    """One transient with a copy of the cell for each arc: its input switches with the others at their side
    levels, through its own ammeter, into LOAD_COUNT efi_inv_1 inputs on its output, or into a capacitor where
    lumped_pf is given. Without arcs, each input drives Y with the others high."""
    vdd = corner.vdd
    ramp = SLEW_NS / 0.6
    t1, t2 = 0.1, 0.1 + HALF_NS
    stop = t2 + HALF_NS
    netlists = [circuit.netlist]
    if lumped_pf is None and Path(load).resolve() != Path(circuit.netlist).resolve():
        netlists.append(load)
    into = f"{LOAD_COUNT} efi_inv_1 loads" if lumped_pf is None else f"{lumped_pf:g} pF"
    lines = [f"* {circuit.name} delay and input charge into {into}"]
    lines += spice.header(corner, netlists)
    lines += [f"vVDD VDD 0 {vdd:g}", "vVSS VSS 0 0",
              f"vin in 0 pwl(0 0 {t1:g}n 0 {t1 + ramp:.6g}n {vdd:g} {t2:g}n {vdd:g} {t2 + ramp:.6g}n 0)"]
    arcs = single_output_arcs(circuit) if arcs is None else arcs
    copies = [arc.copy for arc in arcs]
    for arc, copy in zip(arcs, copies):
        nets = {port: f"open_{copy}_{port.lower()}" for port in circuit.ports}
        nets.update({net: "VDD" if level else "VSS" for net, level in arc.sides})
        nets.update({arc.pin: f"in_{copy}", arc.output: f"y{copy}", "VDD": "VDD", "VSS": "VSS"})
        lines.append(f"vmeter_{copy} in in_{copy} 0")
        lines.append(f"x{copy} {' '.join(nets[port] for port in circuit.ports)} {circuit.name}")
        if lumped_pf is None:
            lines += [f"xload_{copy}{k} y{copy} load_{copy}{k} VDD VSS {INVERTER}" for k in range(LOAD_COUNT)]
        else:
            lines.append(f"cload_{copy} y{copy} 0 {lumped_pf:g}p")
    # the stop lies half a step off the step grid, as in the L sweep's delay run
    lines.append(f".tran {STEP_NS:g}n {stop + 4.5 * STEP_NS:g}n 0 {STEP_NS:g}n")
    half = vdd / 2
    measures, names = [], []
    for copy in copies:
        for number, (begin, end) in ((1, (t1, t2)), (2, (t2, stop))):
            measures += [
                f"meas tran delay_{copy}{number} trig v(in) val={half:g} cross={number} "
                f"targ v(y{copy}) val={half:g} cross={number}",
                f"meas tran level_{copy}{number} find v(y{copy}) at={end:g}n",
                f"meas tran charge_{copy}{number} integ i(vmeter_{copy}) from={begin:g}n to={end:g}n",
            ]
            names += [f"delay_{copy}{number}", f"level_{copy}{number}", f"charge_{copy}{number}"]
    lines += spice.control(measures, names, limit)
    return DriveJob, lines, names, tuple(copies)


def input_capacitance(values, copy, vdd):
    """Charge taken from the input's source over both edges, over twice the swing, in F."""
    return (values[f"charge_{copy}1"] - values[f"charge_{copy}2"]) / (2 * vdd)


class Run:
    """The jobs of one study and the figures that come of them."""

    def __init__(self, corners, work, extracted=EXTRACTED, lefs=LEFS, limit=spice.POINT_LIMIT,
                 spares=SPARES, cells=ROOT / "cells", compared_cells=COMPARED):
        self.corners, self.work, self.limit = corners, Path(work), limit
        self.extracted, self.lefs = Path(extracted), Path(lefs)
        self.spares = [spare(name, self.extracted / f"{name}.spice") for name in spares]
        self.compared = [compared(name, self.extracted / f"{name}.spice", cells) for name in compared_cells]
        self.inverter = next((circuit for circuit, _ in self.compared if circuit.name == INVERTER), None)
        if self.inverter is None:
            raise StudyError(f"the study needs {INVERTER}, the load of every delay, among its compared cells")
        try:
            self.ties = [leakage.circuit(name, self.extracted / f"{name}.spice", cells, LIKE.get(name))
                         for name in (*TIES.values(), *KIT_TIES.values())]
        except LeakageError as error:
            raise StudyError(str(error)) from None
        self.antennas = list(ANTENNAS)
        for name in self.antennas:
            if not (self.extracted / f"{name}.spice").is_file():
                raise StudyError(f"{self.extracted / f'{name}.spice'}: missing; run make and signoff extract")
        self.wells = fill_wells()
        self.areas = {}
        for name in (*(item.name for item in self.spares), *(circuit.name for circuit, _ in self.compared),
                     *TIES.values(), *KIT_TIES.values(), *self.antennas):
            path = kit_lef() if name.startswith("sg13g2_") else self.lefs / f"{name}.lef"
            try:
                width, height = lef.size(path, name)
            except lef.LefError as error:
                raise StudyError(str(error)) from None
            # a LEF size is on the nanometre grid, so its area is exact to 1e-6 um2
            self.areas[name] = round(width * height, 6)

    def _folder(self, corner, name, what):
        return str(self.work / corner.name / name / what)

    def first_jobs(self):
        jobs = {}
        for corner in self.corners:
            for item in self.spares:
                for label in STATES:
                    lines, names = op_deck(corner, item, label, self.limit)
                    jobs[("op", corner.name, item.name, label)] = spice.Job(
                        self._folder(corner, item.name, f"op_{label}"), tuple(lines), tuple(names), self.limit)
                    jobs.update(self.tail_jobs(corner, item, label, TAIL_STOPS_US[0]))
            drives = [(item.circuit, None) for item in self.spares] + self.compared
            for circuit, arcs in drives:
                kind, lines, names, copies = drive_deck(corner, circuit, self.extracted / f"{INVERTER}.spice",
                                                        self.limit, arcs=arcs)
                jobs[("drive", corner.name, circuit.name, WHOLE)] = kind(
                    self._folder(corner, circuit.name, "drive"), tuple(lines), tuple(names), self.limit,
                    corner.vdd, copies)
            for circuit, _ in self.compared:
                for state in function.states(circuit.inputs):
                    label = leakage.label(state)
                    lines, names = leakage.deck(corner, circuit, state, self.limit)
                    jobs[("state", corner.name, circuit.name, label)] = spice.Job(
                        self._folder(corner, circuit.name, f"op_{label}"), tuple(lines), tuple(names), self.limit)
            for circuit in self.ties:
                lines, names = leakage.deck(corner, circuit, {}, self.limit)
                jobs[("tie", corner.name, circuit.name, WHOLE)] = spice.Job(
                    self._folder(corner, circuit.name, "op"), tuple(lines), tuple(names), self.limit)
            for name in self.antennas:
                try:
                    jobs[("antenna", corner.name, name, WHOLE)] = rowbench.antenna_job(
                        corner, name, self.extracted / f"{name}.spice", self.work)
                except SimulationError as error:
                    raise StudyError(str(error)) from None
            lines, names = well_deck(corner, self.wells)
            jobs[("well", corner.name, WELL_CELLS, WHOLE)] = spice.Job(
                self._folder(corner, WELL_CELLS, "op"), tuple(lines), tuple(names), self.limit)
        return jobs

    def tail_jobs(self, corner, item, label, stop_us):
        lines, names = tail_deck(corner, item, label, stop_us, self.limit)
        folder = self._folder(corner, item.name, f"tail_{label}_{stop_us:g}us")
        return {("tail", corner.name, item.name, label): spice.Job(folder, tuple(lines), tuple(names), self.limit)}

    def measure(self, pool_size):
        """Every figure of every spare at every corner; the first failed run stops the study with its folder
        named, and nothing is returned from a partial set."""
        corners = {corner.name: corner for corner in self.corners}
        spares = {item.name: item for item in self.spares}
        jobs = self.first_jobs()
        results = _run(jobs, pool_size)
        tails = {}
        for round_number, stop_us in enumerate(TAIL_STOPS_US):
            waiting = {}
            for key in [key for key in results if key[0] == "tail"]:
                _, corner_name, name, label = key
                found = tail(corners[corner_name], label, results.pop(key), stop_us)
                if found.flat:
                    tails[(corner_name, name, label)] = found
                elif round_number + 1 < len(TAIL_STOPS_US):
                    waiting.update(self.tail_jobs(corners[corner_name], spares[name], label,
                                                  TAIL_STOPS_US[round_number + 1]))
                else:
                    raise StudyError(f"{jobs[key].folder}: the tail is not flat after {stop_us:g} us, its "
                                     f"halves {found.first * 1e12:.4g} and {found.second * 1e12:.4g} pW")
            if not waiting:
                break
            jobs.update(waiting)
            results.update(_run(waiting, pool_size))
        return self.figures(results, tails)

    def figures(self, results, tails):
        figures = Figures(path=str(self.work))
        for corner in self.corners:
            inverter = results[("drive", corner.name, INVERTER, WHOLE)]
            reference = input_capacitance(inverter, "a", corner.vdd)
            for circuit, arcs in self.compared:
                self._compared_figures(figures, corner, circuit, arcs, results)
            for circuit in self.ties:
                reading = leakage.reading(corner, {}, results[("tie", corner.name, circuit.name, WHOLE)])
                figures.put(circuit.name, corner.name, WHOLE, "area", self.areas[circuit.name])
                figures.put(circuit.name, corner.name, WHOLE, "standby", reading.power * 1e12)
            for item in self.spares:
                self._spare_figures(figures, corner, item, results, tails, reference)
            for name in self.antennas:
                reading = rowbench.antenna_reading(results[("antenna", corner.name, name, WHOLE)])
                figures.put(name, corner.name, WHOLE, "area", self.areas[name])
                figures.put(name, corner.name, WHOLE, "i_reverse", reading.high_pa)
                figures.put(name, corner.name, WHOLE, "cap", reading.cap_ff)
            values = results[("well", corner.name, WELL_CELLS, WHOLE)]
            for cell in self.wells.cells:
                figures.put(cell, corner.name, WHOLE, "nwell", values[f"nwell_{cell}"] * 1e12)
        return figures

    def _compared_figures(self, figures, corner, circuit, arcs, results):
        name = circuit.name
        figures.put(name, corner.name, WHOLE, "area", self.areas[name])
        for state in function.states(circuit.inputs):
            label = leakage.label(state)
            reading = leakage.reading(corner, state, results[("state", corner.name, name, label)])
            figures.put(name, corner.name, label, "p", reading.power * 1e12)
        drive = results[("drive", corner.name, name, WHOLE)]
        for arc in arcs:
            figures.put(name, corner.name, WHOLE, f"cin_{arc.copy}",
                        input_capacitance(drive, arc.copy, corner.vdd) * 1e15)
            # the input rises first, so the first delay is the output's fall
            figures.put(name, corner.name, WHOLE, f"delay_{arc.copy}_fall", drive[f"delay_{arc.copy}1"] * 1e12)
            figures.put(name, corner.name, WHOLE, f"delay_{arc.copy}_rise", drive[f"delay_{arc.copy}2"] * 1e12)

    def _spare_figures(self, figures, corner, item, results, tails, reference):
        name = item.name
        for label in STATES:
            values = results[("op", corner.name, name, label)]
            reading = leakage.reading(corner, levels(label), values)
            currents = {net: amps for net, _, amps in reading.sources}
            found = tails[(corner.name, name, label)]
            power = reading.power
            put = lambda figure, value: figures.put(name, corner.name, label, figure, value)
            put("p", power * 1e12)
            for net in (*RAILS, *INPUTS):
                put(f"i_{net.lower()}", -currents[net] * 1e12)
            put("i_pd", pull_down(label, currents) * 1e12)
            put("v_n1", values["v_n1"] * 1e3)
            put("tail", found.power * 1e12)
            put("i_pd_tail", found.pull_down * 1e12)
            put("op_tran_pct", op_tran_pct(power, found.power))
            put("tail_length", found.stop_us)
        drive = results[("drive", corner.name, name, WHOLE)]
        figures.put(name, corner.name, WHOLE, "area", self.areas[name])
        for copy in ("a", "b"):
            capacitance = input_capacitance(drive, copy, corner.vdd)
            figures.put(name, corner.name, WHOLE, f"cin_{copy}", capacitance * 1e15)
            figures.put(name, corner.name, WHOLE, f"cin_ratio_{copy}", capacitance / reference)
            # the input rises first, so the first delay is the output's fall
            figures.put(name, corner.name, WHOLE, f"delay_{copy}_fall", drive[f"delay_{copy}1"] * 1e12)
            figures.put(name, corner.name, WHOLE, f"delay_{copy}_rise", drive[f"delay_{copy}2"] * 1e12)


def compared(name, netlist, cells):
    """A cell measured beside the spares, with the arc of each input."""
    if not Path(netlist).is_file():
        raise StudyError(f"{netlist}: missing; run make and signoff extract")
    source = LIKE.get(name, name)
    try:
        logic = function.read(Path(cells) / source / f"{source}.v.in", source)
        circuit = leakage.circuit_of(name, netlist, logic)
        arcs = logic_arcs(logic)
    except (LeakageError, function.FunctionError) as error:
        raise StudyError(str(error)) from None
    loose = [pin for pin in circuit.inputs if pin not in {arc.pin for arc in arcs}]
    if loose:
        raise StudyError(f"{netlist}: {name} has no arc from {', '.join(loose)}")
    return circuit, arcs


WELL_CELLS = "fill_wells"


@dataclass(frozen=True)
class Wells:
    """The fill bench's gmin option and the xwell line of each fill cell."""

    option: str
    lines: dict

    @property
    def cells(self):
        return list(self.lines)


def fill_wells(path=FILL_BENCH):
    """The NWell of each fill cell as the fill bench draws it, xwellN standing for efi_fill_N."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: missing") from None
    lines = {}
    for line in text.splitlines():
        if not line.startswith("xwell"):
            continue
        match = WELL_LINE.fullmatch(line.strip())
        if not match:
            raise StudyError(f"{path}: unreadable NWell line: {line.strip()}")
        cell = f"efi_fill_{match.group(2)}"
        if cell in lines:
            raise StudyError(f"{path}: {cell} has two NWell lines")
        lines[cell] = line.strip()
    if not lines:
        raise StudyError(f"{path}: the fill bench holds no NWell line")
    options = [line.strip() for line in text.splitlines() if line.startswith(".option gmin=")]
    if len(options) != 1:
        raise StudyError(f"{path}: {len(options)} gmin options, not one")
    return Wells(options[0], lines)


def well_deck(corner, wells):
    """The reverse current of each fill cell's NWell at the corner's supply, as the fill bench takes it."""
    lines = ["* the NWell of each fill cell against the substrate", f".lib cornerDIO.lib dio_{corner.process}",
             f".temp {corner.temp:g}", wells.option]
    measures, names = [], []
    for cell, line in wells.lines.items():
        number = WELL_LINE.fullmatch(line).group(2)
        lines += [f"vwell{number} well{number} 0 {corner.vdd:g}", line]
        measures.append(f"let nwell_{cell} = -i(vwell{number})")
        names.append(f"nwell_{cell}")
    return lines + spice.control(measures, names, analysis="op"), names


def op_tran_pct(op, tail_value):
    if tail_value <= 0:
        raise StudyError(f"a tail of {tail_value * 1e12:.4g} pW cannot be compared")
    return abs(op - tail_value) / tail_value * 100


def _run(jobs, pool_size):
    try:
        return spice.run_all(jobs, pool_size)
    except SimulationError as error:
        raise StudyError(str(error)) from None


def counting_order(labels):
    return sorted(labels, key=lambda label: (len(label), label))


def least_state(powers):
    """The state of least figure in counting order; the first wins a tie."""
    return _chosen(selection.least(counting_order(powers), powers.get))


def worst_state(powers):
    """The state of greatest figure in counting order; the first wins a tie."""
    return _chosen(selection.greatest(counting_order(powers), powers.get))


def _chosen(state):
    if state is None:
        raise StudyError("no state to choose from")
    return state


def stack_order(pull_downs):
    """Whether the pull-down current with both inputs low is below that of either one-high state."""
    return pull_downs["00"] < pull_downs["01"] and pull_downs["00"] < pull_downs["10"]

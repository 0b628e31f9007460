import csv
import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from efidle import leakage, selection, spice
from efidle.netlist import NetlistError, read_devices, read_ports
from efidle.spice import SimulationError
from efidle.tech import ROOT
from efidle.verilog import SLEW_NS

# the specification's limit on the worst delay against efi_nand2_eq's
DELAY_LIMIT = Decimal("1.5")

REFERENCE = (Decimal("0.13"), Decimal("0.13"))
SOURCE = ROOT / "cells" / "efi_nand2_eq" / "efi_nand2_eq.spice"
LOAD = ROOT / "cells" / "efi_inv_1" / "efi_inv_1.spice"
LOAD_COUNT = 4
INPUTS = ("A", "B")
STATES = ("00", "01", "10", "11")

# each half of the delay run, and its largest time step
HALF_NS = 3.0
STEP_NS = 0.002
SETTLED = 0.01

TABLE = ROOT / "reports" / "lsweep.csv"
LONG = "efi_nand2_lng"
SCHEMATIC = ROOT / "cells" / LONG / f"{LONG}.spice"
REPORT = ROOT / "doc" / "lsweep.rst"
PLOT = ROOT / "doc" / "lsweep.svg"


NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?")


class SweepError(Exception):
    pass


def lengths():
    """Swept lengths in um: a 0.01 um grid below 0.20 um and a 0.05 um grid from there to 1.00 um."""
    fine = [Decimal(value).scaleb(-2) for value in range(14, 20)]
    coarse = [Decimal(value).scaleb(-2) for value in range(20, 101, 5)]
    return fine + coarse


GRID = frozenset(lengths())


def pairs():
    return [REFERENCE] + [(ln, lp) for ln in lengths() for lp in lengths()]


def _name(ln, lp):
    return f"nand2_ln{int(ln * 1000)}_lp{int(lp * 1000)}"


def netlist(ln, lp, source=SOURCE, name=None):
    """efi_nand2_eq's schematic with every NMOS at length ln and every PMOS at lp, as a new subcircuit."""
    text = Path(source).read_text()
    lines = []
    changed = {"nmos": 0, "pmos": 0}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            line = line.replace("efi_nand2_eq", name or _name(ln, lp))
        for kind, length in (("nmos", ln), ("pmos", lp)):
            if f"sg13_lv_{kind}" in line:
                line, count = re.subn(r"\bl=[0-9.]+u", f"l={length}u", line)
                if count != 1:
                    raise SweepError(f"{source}: no single l= on the line: {line}")
                changed[kind] += 1
        lines.append(line)
    if not all(changed.values()):
        raise SweepError(f"{source}: no NMOS or no PMOS to lengthen")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class DelayJob(spice.Job):
    vdd: float = 0.0

    def check(self, values):
        for dut in ("a", "b"):
            for number, level in ((1, 0.0), (2, self.vdd)):
                final = values[f"level_{dut}{number}"]
                if abs(final - level) > SETTLED * self.vdd:
                    raise SimulationError(f"{self.folder}: output {dut} is at {final:.4g} V at the end of "
                                          f"edge {number}, not within {SETTLED:.0%} of {level:g} V")


def delay_deck(corner, name, netlist_path, limit, ports=("A", "B", "Y", "VDD", "VSS")):
    """One transient with two copies of the gate: A switches with B high, and B with A high."""
    vdd = corner.vdd
    ramp = SLEW_NS / 0.6
    t1, t2 = 0.1, 0.1 + HALF_NS
    stop = t2 + HALF_NS
    lines = [f"* {name} delay, each input switching with the other high, four efi_inv_1 loads"]
    lines += spice.header(corner, [netlist_path, LOAD])
    lines += [f"vVDD VDD 0 {vdd:g}", "vVSS VSS 0 0",
              f"vin in 0 pwl(0 0 {t1:g}n 0 {t1 + ramp:.6g}n {vdd:g} {t2:g}n {vdd:g} {t2 + ramp:.6g}n 0)",
              _instance("xa", {"A": "in", "B": "VDD", "Y": "ya"}, ports, name),
              _instance("xb", {"A": "VDD", "B": "in", "Y": "yb"}, ports, name)]
    for dut in ("a", "b"):
        lines += [f"xload_{dut}{k} y{dut} load_{dut}{k} VDD VSS efi_inv_1" for k in range(LOAD_COUNT)]
    # with its stop on the step grid nearly every run of this deck ended with a step too small at the stop,
    # and half a step off the grid none did
    lines.append(f".tran {STEP_NS:g}n {stop + 4.5 * STEP_NS:g}n 0 {STEP_NS:g}n")
    half = vdd / 2
    measures, names = [], []
    for dut in ("a", "b"):
        for number, end in ((1, t2), (2, stop)):
            measures += [
                f"meas tran delay_{dut}{number} trig v(in) val={half:g} cross={number} "
                f"targ v(y{dut}) val={half:g} cross={number}",
                f"meas tran level_{dut}{number} find v(y{dut}) at={end:g}n",
            ]
            names += [f"delay_{dut}{number}", f"level_{dut}{number}"]
    lines += spice.control(measures, names, limit)
    return lines, names


def _instance(label, nets, ports, name):
    rails = {"VDD": "VDD", "VSS": "VSS"}
    try:
        return f"{label} {' '.join({**rails, **nets}[port] for port in ports)} {name}"
    except KeyError as error:
        raise SweepError(f"{SOURCE}: port {error} is neither A, B, Y nor a rail") from None


@dataclass
class Row:
    ln: Decimal
    lp: Decimal
    delay_ps: Decimal
    power: dict

    @property
    def pair(self):
        return (self.ln, self.lp)

    def least(self, corner):
        """(state, power in pW) of the least state at a corner; the first state wins a tie."""
        figures = self.power.get(corner)
        if figures is None:
            raise SweepError(f"pair {self.ln}/{self.lp} has no standby power at {corner}")
        best = selection.least(STATES, figures.get)
        return best, figures[best]


@dataclass
class Table:
    corners: tuple
    rows: list
    path: str

    def reference(self):
        return next(row for row in self.rows if row.pair == REFERENCE)

    def limit_ps(self):
        return self.reference().delay_ps * DELAY_LIMIT

    def passes(self, row):
        return row.delay_ps <= self.limit_ps()


def read_table(path):
    """A sweep table: ln, lp, worst delay and the standby power of each state at each corner."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: missing") from None
    lines = text.splitlines()
    while lines and (not lines[0].strip() or lines[0].startswith("#")):
        lines.pop(0)
    if not lines:
        raise SweepError(f"{path}: no header")
    if any(not line.strip() or line.startswith("#") for line in lines[1:]):
        raise SweepError(f"{path}: a blank or comment line among the data")
    records = list(csv.reader(lines))
    header = records[0]
    if header[:3] != ["ln_um", "lp_um", "delay_ps"] or len(header) < 4:
        raise SweepError(f"{path}: the header must start ln_um,lp_um,delay_ps and name power columns")
    corners = []
    for column in header[3:]:
        match = re.fullmatch(r"(\w+)_([01]{2})_pW", column)
        if not match:
            raise SweepError(f"{path}: unknown column {column}")
        if match.group(1) not in corners:
            corners.append(match.group(1))
    expected = [f"{corner}_{state}_pW" for corner in corners for state in STATES]
    if header[3:] != expected:
        raise SweepError(f"{path}: power columns must be {','.join(expected)}")
    rows = []
    seen = set()
    for number, record in enumerate(records[1:], start=2):
        where = f"{path}: data line {number - 1}"
        if len(record) != len(header):
            raise SweepError(f"{where}: {len(record)} fields, the header has {len(header)}")
        if any(not NUMBER.fullmatch(field) for field in record[:3]):
            raise SweepError(f"{where}: lengths and delay must be plain numbers")
        ln, lp, delay = (Decimal(field) for field in record[:3])
        if delay <= 0:
            raise SweepError(f"{where}: the delay must be positive")
        if (ln, lp) != REFERENCE and (ln not in GRID or lp not in GRID):
            raise SweepError(f"{where}: pair {ln}/{lp} is not on the sweep's grid")
        if (ln, lp) in seen:
            raise SweepError(f"{where}: pair {ln}/{lp} appears twice")
        seen.add((ln, lp))
        power = {}
        for index, corner in enumerate(corners):
            fields = record[3 + 4 * index: 7 + 4 * index]
            if all(field == "" for field in fields):
                continue
            if any(not NUMBER.fullmatch(field) for field in fields):
                raise SweepError(f"{where}: standby power at {corner} is not four numbers")
            values = [float(field) for field in fields]
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise SweepError(f"{where}: standby power at {corner} must be positive")
            power[corner] = dict(zip(STATES, values))
        if power and len(power) != len(corners):
            raise SweepError(f"{where}: standby power at some corners and not at others")
        rows.append(Row(ln, lp, delay, power))
    table = Table(tuple(corners), rows, str(path))
    references = [row for row in rows if row.pair == REFERENCE]
    if len(references) != 1:
        raise SweepError(f"{path}: needs the reference pair {REFERENCE[0]}/{REFERENCE[1]} once")
    if not corners:
        raise SweepError(f"{path}: no power columns")
    for row in rows:
        if table.passes(row) and not row.power:
            raise SweepError(f"{path}: pair {row.ln}/{row.lp} passes the delay screen but has no standby power")
        if row.ln == row.lp and not row.power:
            raise SweepError(f"{path}: pair {row.ln}/{row.lp} has equal lengths but no standby power")
    return table


def pick(table):
    """The pair of least least-state standby power at the table's first corner among pairs that pass the
    delay screen, the reference aside; the first in the table wins a tie."""
    corner = table.corners[0]
    candidates = [row for row in table.rows if row.pair != REFERENCE and table.passes(row)]
    best = selection.least(candidates, lambda row: row.least(corner)[1])
    if best is None:
        raise SweepError(f"{table.path}: no pair passes the delay screen")
    return best


def read_lengths(path=SCHEMATIC):
    """(ln, lp) in um from efi_nand2_lng's schematic; a length that is missing, differs between devices of one
    type, lies outside the sweep's range or is off the drawing grid stops the build."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing; run make lsweep")
    try:
        devices = read_devices(path, LONG)
    except NetlistError as error:
        raise SweepError(str(error)) from None
    low, high = min(GRID), max(GRID)
    found = []
    for kind in ("nmos", "pmos"):
        values = {device.parameters.get("l") for device in devices if device.model == f"sg13_lv_{kind}"}
        if len(values) != 1:
            raise SweepError(f"{path}: every sg13_lv_{kind} needs one length, found {sorted(map(str, values))}")
        text = values.pop()
        match = re.fullmatch(r"([0-9]+(\.[0-9]+)?)u", text or "")
        if not match:
            raise SweepError(f"{path}: sg13_lv_{kind} length {text} is not a number of um")
        value = Decimal(match.group(1))
        if not low <= value <= high:
            raise SweepError(f"{path}: sg13_lv_{kind} length {value} um is outside the sweep's {low} to {high} um")
        if value % Decimal("0.005"):
            raise SweepError(f"{path}: sg13_lv_{kind} length {value} um is off the 0.005 um drawing grid")
        found.append(float(value))
    return tuple(found)


def sweep(work, pool_size, corners, limit=spice.POINT_LIMIT, only=None):
    """The delay screen at the first corner over every pair, then standby power of the pairs that pass
    and of every pair with equal lengths."""
    work = Path(work)
    typical = corners[0]
    chosen = only or pairs()
    try:
        ports = tuple(read_ports(SOURCE, "efi_nand2_eq"))
    except NetlistError as error:
        raise SweepError(str(error)) from None
    circuits = {}
    folder = work / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    for ln, lp in chosen:
        path = folder / f"{_name(ln, lp)}.spice"
        path.write_text(netlist(ln, lp))
        circuits[(ln, lp)] = leakage.Circuit(_name(ln, lp), ports, str(path), INPUTS)

    jobs = {}
    for pair, item in circuits.items():
        lines, names = delay_deck(typical, item.name, item.netlist, limit, ports)
        jobs[pair] = DelayJob(str(work / "delay" / item.name), tuple(lines), tuple(names), limit, typical.vdd)
    delays = spice.run_all(jobs, pool_size)
    worst = {}
    for pair, values in delays.items():
        figures = [value for name, value in values.items() if name.startswith("delay")]
        if not all(value > 0 for value in figures):
            raise SimulationError(f"{jobs[pair].folder}: a delay is not positive")
        worst[pair] = Decimal(f"{max(figures) * 1e12:.2f}")
    bound = worst[REFERENCE] * DELAY_LIMIT
    measured = [pair for pair in chosen if worst[pair] <= bound or pair[0] == pair[1] or pair == REFERENCE]
    readings = leakage.measure([circuits[pair] for pair in measured], corners, work / "leakage", pool_size,
                               limit)
    rows = []
    for pair in chosen:
        power = {}
        if pair in measured:
            for corner in corners:
                found = readings[(circuits[pair].name, corner.name)]
                power[corner.name] = {reading.label: reading.power * 1e12 for reading in found}
        rows.append(Row(pair[0], pair[1], worst[pair], power))
    return Table(tuple(corner.name for corner in corners), rows, str(work)), len(jobs), len(measured)


def table_text(table, run):
    lines = [f"# generated by make lsweep (python -m efidle.lsweep), {run}"]
    header = ["ln_um", "lp_um", "delay_ps"] + [f"{corner}_{state}_pW" for corner in table.corners
                                               for state in STATES]
    lines.append(",".join(header))
    for row in table.rows:
        fields = [str(row.ln), str(row.lp), f"{row.delay_ps:.2f}"]
        for corner in table.corners:
            figures = row.power.get(corner)
            fields += [f"{figures[state]:.3f}" for state in STATES] if figures else [""] * 4
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def schematic_text(row, run):
    """efi_nand2_lng's schematic at the chosen pair, from efi_nand2_eq's with its comments left out."""
    body = [line for line in netlist(row.ln, row.lp, name=LONG).splitlines() if not line.startswith("*")]
    title = f"* {LONG}: Y = !(A & B), efi_nand2_eq's widths at the lengths that the L sweep chose"
    return "\n".join([f"* generated by make lsweep (python -m efidle.lsweep), {run}", title, *body]) + "\n"

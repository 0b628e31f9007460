import csv
import io
import math
import re
from dataclasses import dataclass, field

from efidle.block import BlockError

SETS = ("efidle", "kit")
HEADER = ["set", "corner", "item", "spare", "master", "state", "leakage_pW"]
BLOCK = "block"
SPARES = "spares"
MARKER = re.compile(r"standby: (report|instances) (\w+) (\w+)$")
MASTER = re.compile(r"standby: master (\S+) ([0-9]+)$")
NUMBER = r"[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
TOTAL_ROW = re.compile(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[0-9.]+%$")
INSTANCE_ROW = re.compile(rf"({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)$")


@dataclass
class Report:
    """What the OpenSTA run printed: the block's leakage and each spare's, by set and corner, in pW."""

    totals: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    masters: dict = field(default_factory=dict)


def parse(text, source="standby"):
    """The figures of the standby script's output; a line out of place in a section fails."""
    found = Report()
    section = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        marker = MARKER.match(line)
        if marker:
            kind, set_name, corner = marker.groups()
            if set_name not in SETS:
                raise BlockError(f"{source}:{number}: unknown set {set_name}")
            section = (kind, set_name, corner)
            if kind == "instances":
                if (set_name, corner) in found.instances:
                    raise BlockError(f"{source}:{number}: a second instance report of {set_name} at {corner}")
                found.instances[(set_name, corner)] = {}
            continue
        if line.startswith("standby: masters "):
            set_name = line.split()[-1]
            if set_name not in SETS or set_name in found.masters:
                raise BlockError(f"{source}:{number}: a master list of an unknown set or a second one: '{line}'")
            section = ("masters", set_name, "")
            found.masters[set_name] = {}
            continue
        if line.startswith("standby: master "):
            master = MASTER.match(line)
            if not master:
                raise BlockError(f"{source}:{number}: cannot read the master line '{line}'")
            if section is None or section[0] != "masters":
                raise BlockError(f"{source}:{number}: a master outside the master list")
            if master.group(1) in found.masters[section[1]]:
                raise BlockError(f"{source}:{number}: master {master.group(1)} is listed twice")
            found.masters[section[1]][master.group(1)] = int(master.group(2))
            continue
        if section is None:
            continue
        kind, set_name, corner = section
        if kind == "report" and line.startswith("Total"):
            row = TOTAL_ROW.match(line)
            if not row:
                raise BlockError(f"{source}:{number}: cannot read the Total row '{line}'")
            if (set_name, corner) in found.totals:
                raise BlockError(f"{source}:{number}: a second Total row of {set_name} at {corner}")
            found.totals[(set_name, corner)] = float(row.group(3)) * 1e12
        elif kind == "instances" and line and not set(line) <= set("-") \
                and not line.startswith(("Internal", "Power")):
            row = INSTANCE_ROW.match(line)
            if not row:
                raise BlockError(f"{source}:{number}: cannot read the instance row '{line}'")
            shown = found.instances[(set_name, corner)]
            if row.group(5) in shown:
                raise BlockError(f"{source}:{number}: instance {row.group(5)} is shown twice")
            shown[row.group(5)] = float(row.group(3)) * 1e12
    return found


def check(found, corners, records, libraries):
    """Fail on a missing section, a spare that the report lacks, or a placed master with no Liberty cell.

    records: {set: spare plan}; libraries: {corner: set of Liberty cell names}."""
    for set_name in SETS:
        for corner in corners:
            if (set_name, corner) not in found.totals:
                raise BlockError(f"no Total row of the {set_name} spares at {corner}")
            shown = found.instances.get((set_name, corner))
            if shown is None:
                raise BlockError(f"no instance report of the {set_name} spares at {corner}")
            planned = instance_names(records[set_name])
            missing = [name for name in planned if name not in shown]
            if missing:
                raise BlockError(f"the instance report of the {set_name} spares at {corner} lacks "
                                 f"{', '.join(missing)}")
            extra = sorted(name for name in shown if name not in planned)
            if extra:
                raise BlockError(f"the instance report of the {set_name} spares at {corner} shows "
                                 f"{', '.join(extra)}, which no plan inserts")
        masters = found.masters.get(set_name)
        if not masters:
            raise BlockError(f"no master list of the {set_name} spares")
        for corner in corners:
            unknown = sorted(master for master in masters if master not in libraries[corner])
            if unknown:
                raise BlockError(f"placed masters with no Liberty cell at {corner}: {', '.join(unknown)}; "
                                 f"OpenSTA would charge them nothing")


@dataclass(frozen=True)
class Row:
    spare: str
    master: str
    state: str
    leakage_pw: float


@dataclass(frozen=True)
class Inserted:
    """An instance that a spare plan inserts, with the spare it serves and the state it is held in."""

    name: str
    master: str
    state: str
    spare: str


def inserted(records):
    """Every instance of a spare plan: each cell, and for a spare one tie for each level that it holds."""
    ties = {record.level: record.cell for record in records if record.kind == "tie"}
    found = []
    for record in records:
        found.append(Inserted(record.name, record.cell, record.state or record.level, record.name))
        if record.kind == "spare":
            for level in sorted(set(record.state), reverse=True):
                if level not in ties:
                    raise BlockError(f"the spare plan has no tie cell for level {level}")
                suffix = "hi" if level == "1" else "lo"
                found.append(Inserted(f"{record.name}_tie{suffix}", ties[level], level, record.name))
    return found


def instance_names(records):
    return [item.name for item in inserted(records)]


def rows(found, corners, records):
    """Table rows: each inserted instance, the spares' total and the block's total, for each set and corner."""
    table = []
    for set_name in SETS:
        items = inserted(records[set_name])
        for corner in corners:
            shown = found.instances[(set_name, corner)]
            table += [[set_name, corner, item.name, item.spare, item.master, item.state, shown[item.name]]
                      for item in items]
            table.append([set_name, corner, SPARES, "", "", "", sum(shown[item.name] for item in items)])
            table.append([set_name, corner, BLOCK, "", "", "", found.totals[(set_name, corner)]])
    return table


def text(table, note):
    buffer = io.StringIO()
    buffer.write(f"# {note}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(HEADER)
    for *fields, value in table:
        writer.writerow([*fields, f"{value:.6g}"])
    return buffer.getvalue()


def read(path):
    """{(set, corner, item): Row} of a standby table, with its note."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except FileNotFoundError:
        raise BlockError(f"{path}: missing") from None
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0].split(",") != HEADER:
        raise BlockError(f"{path}: the header must be {','.join(HEADER)}")
    found = {}
    for number, fields in enumerate(csv.reader(body[1:]), start=len(notes) + 2):
        if len(fields) != len(HEADER):
            raise BlockError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        set_name, corner, item, spare, master, state, value = fields
        try:
            power = float(value)
        except ValueError:
            raise BlockError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(power) or set_name not in SETS or (set_name, corner, item) in found:
            raise BlockError(f"{path}:{number}: cannot take row {','.join(fields)}")
        found[(set_name, corner, item)] = Row(spare, master, state, power)
    if not found:
        raise BlockError(f"{path}: no rows")
    return found, " ".join(notes)

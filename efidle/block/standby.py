import csv
import io
import math
import re
from dataclasses import dataclass, field

from efidle.block import BlockError
from efidle.block.plan import LEVELS, tie_name
from efidle.tech import read_text

SETS = ("efidle", "kit")
HEADER = ["set", "corner", "item", "spare", "master", "state", "leakage_pW"]
BLOCK = "block"
SPARES = "spares"
CLOCK = "clock"
FILL = "fill"
RECOMMENDED = "recommended"
CLUSTER = "cluster"
SUMMARIES = (RECOMMENDED, CLUSTER, SPARES, FILL, CLOCK, BLOCK)
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
MARKER = re.compile(r"standby: (report|instances|masters|fillers) (\w+) (\w+)$")
MASTER = re.compile(r"standby: master (\S+) ([0-9]+)$")
CONSTANT = re.compile(r"standby: constant (\S+) (\S+) (\S+)$")
NUMBER = r"[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
GROUP_ROW = re.compile(rf"(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[0-9.]+%$")
INSTANCE_ROW = re.compile(rf"({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)$")

# the groups' leakage may stray from the Total row by this share, from rounding to six digits
GROUP_SUM_SHARE = 1e-4

# OpenSTA's figure of a spare may stray from its Liberty leakage by this share
LIBERTY_SHARE = 0.01


@dataclass
class Report:
    """What the OpenSTA runs printed, by set and corner: the block's leakage and its groups', each spare's in
    pW, the placed masters, and the pins that the flow's own constants hold; and by fill set and corner, each
    fill and decap instance's leakage in pW."""

    totals: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    masters: dict = field(default_factory=dict)
    constants: dict = field(default_factory=dict)
    fillers: dict = field(default_factory=dict)


def _leakage_pw(row):
    return float(row.group(4)) * 1e12


def parse(text, source="standby", corner=None, fill_set=None):
    """The figures of the standby script's output; a line out of place in a section fails, and so does a
    section of another corner, or a fillers section of another fill set, than the one given."""
    found = Report()
    section = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        marker = MARKER.match(line)
        if marker:
            kind, set_name, at = marker.groups()
            if set_name not in SETS:
                raise BlockError(f"{source}:{number}: unknown set {set_name}")
            if corner is not None and at != corner:
                raise BlockError(f"{source}:{number}: a section at {at} in the run of {corner}")
            if kind == "fillers" and fill_set is not None and set_name != fill_set:
                raise BlockError(f"{source}:{number}: fillers of the {set_name} fill set in the {fill_set}-filled run")
            section = (kind, set_name, at)
            store = {"report": found.groups, "instances": found.instances, "masters": found.masters,
                     "fillers": found.fillers}[kind]
            if (set_name, at) in store:
                raise BlockError(f"{source}:{number}: a second {kind} section of {set_name} at {at}")
            store[(set_name, at)] = {}
            if kind == "masters":
                found.constants[(set_name, at)] = {}
            continue
        if line.startswith("standby: "):
            master, constant = MASTER.match(line), CONSTANT.match(line)
            if not (master or constant):
                raise BlockError(f"{source}:{number}: cannot read '{line}'")
            if section is None or section[0] != "masters":
                raise BlockError(f"{source}:{number}: a master or constant outside the master list")
            key = section[1:]
            if master:
                if master.group(1) in found.masters[key]:
                    raise BlockError(f"{source}:{number}: master {master.group(1)} is listed twice")
                found.masters[key][master.group(1)] = int(master.group(2))
            else:
                held = constant.groups()
                found.constants[key][held] = found.constants[key].get(held, 0) + 1
            continue
        if section is None:
            continue
        kind, set_name, at = section
        if kind == "report" and line.startswith(("Total", *GROUPS)):
            row = GROUP_ROW.match(line)
            name = line.split()[0]
            if not row or row.group(1) != name:
                raise BlockError(f"{source}:{number}: cannot read the {name} row '{line}'")
            if name == "Total":
                if (set_name, at) in found.totals:
                    raise BlockError(f"{source}:{number}: a second Total row of {set_name} at {at}")
                found.totals[(set_name, at)] = _leakage_pw(row)
            else:
                if name in found.groups[(set_name, at)]:
                    raise BlockError(f"{source}:{number}: a second {name} row of {set_name} at {at}")
                found.groups[(set_name, at)][name] = _leakage_pw(row)
        elif kind in ("instances", "fillers") and line and not set(line) <= set("-") \
                and not line.startswith(("Internal", "Power")):
            row = INSTANCE_ROW.match(line)
            if not row:
                raise BlockError(f"{source}:{number}: cannot read the instance row '{line}'")
            shown = (found.instances if kind == "instances" else found.fillers)[(set_name, at)]
            if row.group(5) in shown:
                raise BlockError(f"{source}:{number}: instance {row.group(5)} is shown twice")
            shown[row.group(5)] = float(row.group(3)) * 1e12
    return found


def combined(reports):
    """One report of the runs of several corners; a set and corner reported twice fails."""
    found = Report()
    for report in reports:
        for name in ("totals", "groups", "instances", "masters", "constants", "fillers"):
            mine, theirs = getattr(found, name), getattr(report, name)
            twice = sorted(set(mine) & set(theirs))
            if twice:
                raise BlockError(f"{' and '.join(' at '.join(key) for key in twice)} reported by two runs")
            mine.update(theirs)
    return found


def check(found, corners, records, libraries):
    """Fail on a missing section, a spare that the report lacks, groups that do not add up to the Total row,
    or a placed master with no Liberty cell.

    records: {set: spare plan}; libraries: {corner: set of Liberty cell names}."""
    for set_name in SETS:
        planned = instance_names(records[set_name])
        placed = None
        for corner in corners:
            key = (set_name, corner)
            if key not in found.totals:
                raise BlockError(f"no Total row of the {set_name} spares at {corner}")
            groups = found.groups[key]
            missing = [name for name in GROUPS if name not in groups]
            if missing:
                raise BlockError(f"no {', '.join(missing)} row of the {set_name} spares at {corner}")
            total = found.totals[key]
            if abs(sum(groups.values()) - total) > GROUP_SUM_SHARE * abs(total):
                raise BlockError(f"the groups of the {set_name} spares at {corner} add up to "
                                 f"{sum(groups.values()):.6g} pW, the Total row gives {total:.6g} pW")
            shown = found.instances.get(key)
            if shown is None:
                raise BlockError(f"no instance report of the {set_name} spares at {corner}")
            missing = [name for name in planned if name not in shown]
            if missing:
                raise BlockError(f"the instance report of the {set_name} spares at {corner} lacks "
                                 f"{', '.join(missing)}")
            extra = sorted(name for name in shown if name not in planned)
            if extra:
                raise BlockError(f"the instance report of the {set_name} spares at {corner} shows "
                                 f"{', '.join(extra)}, which no plan inserts")
            masters = found.masters.get(key)
            if not masters:
                raise BlockError(f"no master list of the {set_name} spares at {corner}")
            unknown = sorted(master for master in masters if master not in libraries[corner])
            if unknown:
                raise BlockError(f"placed masters with no Liberty cell at {corner}: {', '.join(unknown)}; "
                                 f"OpenSTA would charge them nothing")
            if placed is not None and masters != placed:
                raise BlockError(f"the master lists of the {set_name} spares differ between corners")
            placed = masters


def state_leakage(cell, state):
    """The Liberty leakage of a cell held in a state, in pW; a cell without states leaks the same in all."""
    if state in cell.leakage:
        return cell.leakage[state]
    if list(cell.leakage) == [""]:
        return cell.leakage[""]
    raise BlockError(f"{cell.name}: no Liberty leakage for state {state or 'without inputs'}")


def unheld_leakage(cell):
    """What OpenSTA charges a cell whose inputs it takes at its default duty of 0.5, in pW.

    OpenSTA weighs each state's leakage by the state's duty, but it leaves a state whose leakage is zero out of
    the duty that the states cover and charges cell_leakage_power over the rest, so an antenna cell with no
    leakage in its low state is charged the mean of its states over half the time as well."""
    if list(cell.leakage) == [""]:
        return cell.leakage[""]
    share = 0.5 ** len(cell.inputs)
    covered = sum(share for value in cell.leakage.values() if value > 0)
    rest = cell.default * (1 - covered) if cell.default is not None else 0.0
    return sum(share * value for value in cell.leakage.values()) + rest


def check_liberty(found, corners, records, cells):
    """Fail where OpenSTA charges an inserted instance other than its Liberty leakage in its tied state.

    cells: {corner: {name: plan.Cell}}, read by the project's own Liberty reader."""
    for set_name in SETS:
        for corner in corners:
            shown = found.instances[(set_name, corner)]
            for item in inserted(records[set_name]):
                if item.master not in cells[corner]:
                    raise BlockError(f"no Liberty cell {item.master} at {corner}")
                cell = cells[corner][item.master]
                # an antenna cell's input is a net of the design, held by nothing
                expected = unheld_leakage(cell) if cell.inputs and not item.state else state_leakage(cell, item.state)
                if abs(shown[item.name] - expected) > LIBERTY_SHARE * abs(expected):
                    raise BlockError(f"OpenSTA charges {item.name} ({item.master}) {shown[item.name]:.4g} pW at "
                                     f"{corner}, where its Liberty leakage in state {item.state} is "
                                     f"{expected:.4g} pW")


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
    """Every instance of a spare plan: each cell, and for a spare one tie for each level that it holds unless it
    takes the ties of a group. A group's spares and its tie records serve the spare named after the group."""
    ties = {record.level: record.cell for record in records if record.kind == "tie"}
    owners = {tie_name(record.group, level): record.group for record in records if record.group for level in LEVELS}
    found = []
    for record in records:
        found.append(Inserted(record.name, record.cell, record.state or record.level,
                              record.group or owners.get(record.name, record.name)))
        if record.kind == "spare" and not record.group:
            for level in sorted(set(record.state), reverse=True):
                if level not in ties:
                    raise BlockError(f"the spare plan has no tie cell for level {level}")
                suffix = "hi" if level == "1" else "lo"
                found.append(Inserted(f"{record.name}_tie{suffix}", ties[level], level, record.name))
    return found


def instance_names(records):
    return [item.name for item in inserted(records)]


def fill_leakage(masters, pinned, cells):
    """The Liberty leakage of the placed cells without signal pins, the fill and decap cells, in pW.

    masters: {master: count}; pinned: {master: whether it has signal pins}; cells: {name: plan.Cell}."""
    total = 0.0
    for master, count in masters.items():
        if not pinned[master]:
            if master not in cells:
                raise BlockError(f"no Liberty cell {master} for the fill and decap cells")
            total += count * state_leakage(cells[master], "")
    return total


def cluster_row(records, set_name, name):
    """The masters and the state of a cluster's row in one set: the cluster alone, or the kit cells that its record
    expanded into with the levels of their inputs."""
    members = [record for record in records if name in (record.name, record.group)]
    items = [item for item in inserted(records) if item.spare == name]
    if not members:
        raise BlockError(f"the {set_name} spare plan has no instance of the cluster {name}")
    state = "".join(record.state for record in members if record.kind in ("spare", "cluster"))
    return "+".join(item.master for item in items), state


def rows(found, corners, records, recommended, fills):
    """Table rows for each set and corner: each inserted instance, the recommended spare with its ties, the
    cluster where the efidle plan holds one, the spares' total, the Liberty leakage of the fill and decap cells,
    the block's Clock group and its total.

    recommended: the instance name of the spare that the datasheet recommends; fills: {(set, corner): pW}."""
    clusters = [record.name for record in records["efidle"] if record.kind == "cluster"]
    if len(clusters) > 1:
        raise BlockError(f"the efidle spare plan holds {len(clusters)} clusters, {', '.join(clusters)}, where the "
                         f"standby table has a row for one")
    table = []
    for set_name in SETS:
        items = inserted(records[set_name])
        chosen = [item for item in items if item.name == recommended]
        if not chosen:
            raise BlockError(f"the {set_name} spare plan has no spare {recommended}")
        grouped = {name: cluster_row(records[set_name], set_name, name) for name in clusters}
        for corner in corners:
            key = (set_name, corner)
            shown = found.instances[key]
            table += [[set_name, corner, item.name, item.spare, item.master, item.state, shown[item.name]]
                      for item in items]
            table.append([set_name, corner, RECOMMENDED, recommended, chosen[0].master, chosen[0].state,
                          sum(shown[item.name] for item in items if item.spare == recommended)])
            for name, (masters, state) in grouped.items():
                table.append([set_name, corner, CLUSTER, name, masters, state,
                              sum(shown[item.name] for item in items if item.spare == name)])
            table.append([set_name, corner, SPARES, "", "", "", sum(shown[item.name] for item in items)])
            table.append([set_name, corner, FILL, "", "", "", fills[key]])
            table.append([set_name, corner, CLOCK, "", "", "", found.groups[key]["Clock"]])
            table.append([set_name, corner, BLOCK, "", "", "", found.totals[key]])
    return table


def text(table, note, header=HEADER):
    """A generated table with its note, the value last in each row."""
    buffer = io.StringIO()
    buffer.write(f"# {note}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(header)
    for *fields, value in table:
        writer.writerow([*fields, f"{value:.6g}"])
    return buffer.getvalue()


def table_rows(path, header):
    """The note of a generated table and (line number, fields, value) for each of its rows, whose last field
    is a finite number."""
    lines = read_text(path, BlockError).splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0].split(",") != header:
        raise BlockError(f"{path}: the header must be {','.join(header)}")
    rows = []
    for number, fields in enumerate(csv.reader(body[1:]), start=len(notes) + 2):
        if len(fields) != len(header):
            raise BlockError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            value = float(fields[-1])
        except ValueError:
            raise BlockError(f"{path}:{number}: {fields[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{path}:{number}: cannot take row {','.join(fields)}")
        rows.append((number, fields, value))
    return " ".join(notes), rows


def read(path):
    """{(set, corner, item): Row} of a standby table, with its note."""
    note, rows = table_rows(path, HEADER)
    found = {}
    for number, fields, power in rows:
        set_name, corner, item, spare, master, state, _ = fields
        if set_name not in SETS or (set_name, corner, item) in found:
            raise BlockError(f"{path}:{number}: cannot take row {','.join(fields)}")
        found[(set_name, corner, item)] = Row(spare, master, state, power)
    if not found:
        raise BlockError(f"{path}: no rows")
    return found, note

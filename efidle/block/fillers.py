import math
import re
from dataclasses import dataclass
from pathlib import Path

from efidle import liberty, rowbench
from efidle.block import CORNERS, BlockError, standby
from efidle.corners import CornerError, read_corners
from efidle.spice import SimulationError
from efidle.tech import ROOT, read_toml

FILL_SETS = ("efidle", "kit")

# the fill and decap cells of each run, paired by position from the smallest
FILL_CELLS = {
    "efidle": ("efi_fill_1", "efi_fill_2", "efi_decap_4", "efi_decap_8"),
    "kit": ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8"),
}

# the run whose final database is sign-off's routed block, which must hold every efidle row cell
SIGNED_OFF = "efidle"

NETLISTS = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "efidle.toml"

HEADER = ["fill_set", "corner", "item", "value"]
BLOCK = "block_pW"
FILLERS = "fillers_pW"
LIBERTY = "fillers_liberty_pW"
DECAP = "decap_fF"
SUMMARIES = (BLOCK, FILLERS, LIBERTY, DECAP)
COUNT = "count"
CAP = "cap_fF"
PER_MASTER = re.compile(rf"({COUNT}|{CAP}):(\w+)$")


@dataclass(frozen=True)
class Block:
    """One run's block at one corner: its standby leakage, the leakage of its fill and decap cells by OpenSTA
    and by their Liberty cells, in pW, and the instances of each of the run's fill cells."""

    block_pw: float
    fillers_pw: float
    liberty_pw: float
    counts: dict


def kinds(paths, names):
    """{cell: "fill" or "decap"} from the Liberty flags of the named cells."""
    groups = {}
    try:
        for path in paths:
            groups.update({group.args[0]: group for group in liberty.read(path).all("cell")})
    except liberty.LibertyError as error:
        raise BlockError(str(error)) from None
    found = {}
    for name in names:
        if name not in groups:
            raise BlockError(f"no Liberty cell {name} among the fill and decap cells")
        flagged = [kind for kind, flag in liberty.ROW_FLAGS.items() if groups[name].attributes.get(flag) == "true"]
        if len(flagged) != 1:
            raise BlockError(f"{groups[name].where}: flagged as {' and '.join(flagged) or 'neither fill nor decap'}, "
                             f"one of them expected")
        found[name] = flagged[0]
    return found


def capacitances(corners, names, work, pool_size, netlists=NETLISTS, config=CONFIG):
    """{corner: {decap: capacitance in fF}} from an AC run of each decap's extracted netlist at each corner."""
    missing = [name for name in names if not (Path(netlists) / f"{name}.spice").is_file()]
    if missing:
        raise BlockError(f"no extracted netlist of the decap {', '.join(missing)} in {netlists}; run make extract")
    try:
        known = {corner.name: corner for corner in read_corners(config)}
    except CornerError as error:
        raise BlockError(str(error)) from None
    unknown = [name for name in corners if name not in known]
    if unknown:
        raise BlockError(f"{config}: no corner {', '.join(unknown)}")
    found = {}
    for name in corners:
        if not names:
            found[name] = {}
            continue
        try:
            readings = rowbench.measure(known[name], {decap: Path(netlists) / f"{decap}.spice" for decap in names},
                                        Path(work) / "decap", pool_size)
        except SimulationError as error:
            raise BlockError(f"decap capacitance at {name}: {error}") from None
        for decap, reading in readings.items():
            if not math.isfinite(reading.cap_ff) or reading.cap_ff <= 0:
                raise BlockError(f"decap capacitance at {name}: {decap} reads {reading.cap_ff} fF")
        found[name] = {decap: readings[decap].cap_ff for decap in names}
    return found


def blocks(found, fill_set, corners, pinned, cells):
    """{corner: Block} of one run, failing where the block holds a cell without signal pins that is not one of
    the run's fill cells, where the signed-off run lacks one of its fill cells, where the fillers section does
    not show every fill and decap instance, or where OpenSTA's total of them strays from their Liberty
    leakage by more than standby.LIBERTY_SHARE.

    found: standby.Report of the run; pinned: {corner: {master: whether it has signal pins}};
    cells: {corner: {name: plan.Cell}}, read by the project's own Liberty reader."""
    own = FILL_CELLS[fill_set]
    measured = {}
    for corner in corners:
        masters = found.masters.get(("efidle", corner))
        if not masters:
            raise BlockError(f"no master list of the {fill_set}-filled block at {corner}")
        shown = found.fillers.get((fill_set, corner))
        if shown is None:
            raise BlockError(f"no fillers section of the {fill_set}-filled run at {corner}")
        if ("efidle", corner) not in found.totals:
            raise BlockError(f"no Total row of the {fill_set}-filled block at {corner}")

        unknown = sorted(master for master in masters if master not in pinned[corner])
        if unknown:
            raise BlockError(f"placed masters with no Liberty cell at {corner}: {', '.join(unknown)}")
        stray = sorted(master for master in masters if not pinned[corner][master] and master not in own)
        if stray:
            raise BlockError(f"the {fill_set}-filled block holds {', '.join(stray)} at {corner}, which is not "
                             f"among its fill cells {', '.join(own)}")
        if fill_set == SIGNED_OFF:
            absent = [master for master in own if not masters.get(master)]
            if absent:
                raise BlockError(f"the {fill_set}-filled block lacks {', '.join(absent)}; sign-off's routed block "
                                 f"must hold every efidle row cell")
        counts = {master: masters.get(master, 0) for master in own}

        placed = sum(counts.values())
        if len(shown) != placed:
            raise BlockError(f"the fillers section of the {fill_set}-filled run at {corner} shows {len(shown)} "
                             f"instances, the master list {placed}")
        expected = 0.0
        for master, count in counts.items():
            if count:
                if master not in cells[corner]:
                    raise BlockError(f"no Liberty cell {master} at {corner}")
                expected += count * standby.state_leakage(cells[corner][master], "")
        charged = sum(shown.values())
        if abs(charged - expected) > standby.LIBERTY_SHARE * abs(expected):
            raise BlockError(f"OpenSTA charges the fill and decap cells of the {fill_set}-filled block "
                             f"{charged:.6g} pW at {corner}, where their Liberty leakage adds up to {expected:.6g} pW")
        measured[corner] = Block(found.totals[("efidle", corner)], charged, expected, counts)
    return measured


def library_names(config=CONFIG):
    """The cells of the [library] table of sign-off's configuration, in its order."""
    try:
        data = read_toml(config, BlockError)
    except OSError as error:
        raise BlockError(f"{config}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BlockError(f"{config}: not UTF-8 text") from None
    library = data.get("library")
    if not isinstance(library, dict):
        raise BlockError(f"{config}: no [library] table")
    names = library.get("cells")
    if not isinstance(names, list) or not names \
            or not all(isinstance(name, str) and re.fullmatch(r"\S+", name) for name in names):
        raise BlockError(f"{config}: [library] cells is not a list of cell names")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BlockError(f"{config}: [library] cells names {', '.join(twice)} more than once")
    return list(names)


def check_library(found, corners, names):
    """Fail where the master list of the signed-off block at a corner lacks one of the named library cells.

    found: standby.Report of the signed-off run; names: the cells of sign-off's [library] table."""
    if not names:
        raise BlockError("no library cells to look for in the signed-off block")
    for corner in corners:
        masters = found.masters.get(("efidle", corner))
        if not masters:
            raise BlockError(f"no master list of the {SIGNED_OFF}-filled block at {corner}")
        absent = [name for name in names if not masters.get(name)]
        if absent:
            raise BlockError(f"the {SIGNED_OFF}-filled block lacks {', '.join(absent)} at {corner}; sign-off's "
                             f"routed block must hold every library cell")


def rows(fill_set, measured, kinds, caps):
    """Table rows of one run: for each corner the block, the fill and decap cells by OpenSTA and by Liberty,
    the decap capacitance, the instances of each fill cell and the capacitance of each decap.

    measured: {corner: Block}; kinds: {cell: "fill" or "decap"}; caps: {corner: {decap: fF}}."""
    table = []
    for corner, block in measured.items():
        decaps = [master for master in block.counts if kinds[master] == "decap"]
        missing = [master for master in decaps if master not in caps.get(corner, {})]
        if missing:
            raise BlockError(f"no capacitance of the decap {', '.join(missing)} at {corner}")
        decap_ff = sum(block.counts[master] * caps[corner][master] for master in decaps)
        table += [[fill_set, corner, BLOCK, block.block_pw], [fill_set, corner, FILLERS, block.fillers_pw],
                  [fill_set, corner, LIBERTY, block.liberty_pw], [fill_set, corner, DECAP, decap_ff]]
        table += [[fill_set, corner, f"{COUNT}:{master}", count] for master, count in block.counts.items()]
        table += [[fill_set, corner, f"{CAP}:{master}", caps[corner][master]] for master in decaps]
    return table


def text(table, note):
    return standby.text(table, note, HEADER)


def _item(item, value):
    """Whether an item and its value can stand in the table: a summary, or a count or capacitance by master."""
    if item in SUMMARIES:
        return True
    per_master = PER_MASTER.match(item)
    if not per_master:
        return False
    if per_master.group(1) == COUNT:
        return value >= 0 and value == int(value)
    return value > 0


def read(path):
    """{(fill set, corner, item): value} of a fillers table, with its note."""
    note, rows = standby.table_rows(path, HEADER)
    found = {}
    for number, fields, figure in rows:
        fill_set, corner, item, _ = fields
        if fill_set not in FILL_SETS or corner not in CORNERS or not _item(item, figure) \
                or (fill_set, corner, item) in found:
            raise BlockError(f"{path}:{number}: cannot take row {','.join(fields)}")
        found[(fill_set, corner, item)] = figure
    for fill_set in FILL_SETS:
        for corner in CORNERS:
            missing = [item for item in SUMMARIES if (fill_set, corner, item) not in found]
            if missing:
                raise BlockError(f"{path}: no {', '.join(missing)} of the {fill_set} fill set at {corner}")
    return found, note


def counts(table, fill_set, corner):
    """{master: instances} of one fill set at one corner, in table order."""
    return {item.split(":", 1)[1]: int(value) for (name, at, item), value in table.items()
            if name == fill_set and at == corner and item.startswith(f"{COUNT}:")}


def capacitance(table, fill_set, corner, master):
    """The capacitance of one decap in fF, or None for a fill cell."""
    return table.get((fill_set, corner, f"{CAP}:{master}"))

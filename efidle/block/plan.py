from dataclasses import dataclass

from efidle import liberty, selection
from efidle.block import BlockError
from efidle.corners import CornerError
from efidle.study import INPUTS
from efidle.study import temperatures as corner_temperatures
from efidle.study import report, table
from efidle.study.table import StudyError
from efidle.tech import ROOT

STUDY_TABLES = (ROOT / "reports" / "leakage.csv", ROOT / "reports" / "leakage_temps.csv")

# kit cell of the same function, for the spare set built from the kit's cells
KIT_COUNTERPARTS = {
    "efi_inv_1": "sg13g2_inv_1",
    "efi_nand2_eq": "sg13g2_nand2_1",
    "efi_nand2_min": "sg13g2_nand2_1",
    "efi_nand2_lng": "sg13g2_nand2_1",
    "efi_tiehi_1": "sg13g2_tiehi",
    "efi_tielo_1": "sg13g2_tielo",
    "efi_ant_1": "sg13g2_antennanp",
}


@dataclass(frozen=True)
class Cell:
    """A Liberty cell as the spare plan sees it, with its leakage by input state and its cell_leakage_power,
    where it has one, in pW."""

    name: str
    inputs: tuple
    outputs: tuple
    constant: str
    leakage: dict
    default: float | None = None

    @property
    def kind(self):
        if self.inputs and self.outputs:
            return "spare"
        if self.inputs:
            return "antenna"
        if self.outputs:
            return "tie"
        return "physical"


@dataclass(frozen=True)
class Record:
    """One line of a spare plan: the cell, its instance name, and the level of each input or the tie's pin."""

    kind: str
    cell: str
    name: str
    levels: tuple = ()
    pin: str = ""
    level: str = ""

    @property
    def state(self):
        return "".join(level for _, level in self.levels)

    def line(self):
        words = [self.kind, self.cell]
        if self.kind == "spare":
            words += [f"{pin}={level}" for pin, level in self.levels]
        elif self.kind == "tie":
            words += [self.pin, self.level]
        else:
            words.append(self.pin)
        if self.name != f"spare_{self.cell}":
            words.append(f"as={self.name}")
        return " ".join(words)


def _cell(group, scale):
    inputs, outputs, functions = [], [], []
    for pin in group.all("pin"):
        direction = pin.attributes.get("direction", "")
        if direction == "input":
            inputs.append(pin.args[0])
        elif direction == "output":
            outputs.append(pin.args[0])
            functions.append(pin.attributes.get("function", "").strip())
        else:
            raise BlockError(f"{pin.where}: direction {direction!r} is neither input nor output")
    constant = ""
    if outputs and not inputs:
        if len(outputs) != 1 or functions[0] not in ("0", "1"):
            raise BlockError(f"{group.where}: outputs with no input and no constant function")
        constant = functions[0]
    default = group.number("cell_leakage_power") * scale if "cell_leakage_power" in group.attributes else None
    if any("when" in power.attributes for power in group.all("leakage_power")):
        leakage = liberty.state_leakage(group, scale, tuple(inputs), tuple(outputs))
    else:
        leakage = {"": group.number("cell_leakage_power") * scale}
    return Cell(group.args[0], tuple(inputs), tuple(outputs), constant, leakage, default)


def read_cells(path, names=None):
    """{name: Cell} of a Liberty file, for the named cells or for all."""
    return read_libraries([path], names)


def read_libraries(paths, names=None):
    """{name: Cell} over Liberty files, for the named cells or for all; each named cell must be in one file."""
    found = {}
    try:
        for path in paths:
            top = liberty.read(path)
            scale = liberty.leakage_scale(top)
            groups = {group.args[0]: group for group in top.all("cell")}
            found.update({name: _cell(groups[name], scale) for name in (names or groups) if name in groups})
    except liberty.LibertyError as error:
        raise BlockError(str(error)) from None
    missing = [name for name in names or () if name not in found]
    if missing:
        raise BlockError(f"{' and '.join(str(path) for path in paths)}: no Liberty cell {', '.join(missing)}")
    return found


def tied_least(cell, ties):
    """The state of least leakage with its ties: one tie cell for each level that the state holds."""
    return selection.least(sorted(cell.leakage),
                           key=lambda label: cell.leakage[label] + sum(ties[level].leakage[""]
                                                                      for level in set(label)))


def ties_by_level(cells):
    found = {}
    for cell in cells.values():
        if cell.kind != "tie":
            continue
        if cell.constant in found:
            raise BlockError(f"two tie cells for level {cell.constant}: {found[cell.constant].name} and {cell.name}")
        found[cell.constant] = cell
    missing = [level for level in ("1", "0") if level not in found]
    if missing:
        raise BlockError(f"no tie cell for level {' or '.join(missing)}")
    return found


def _study(tables):
    figures = table.read(tables[0])
    for path in tables[1:]:
        figures = figures.merged(table.read(path))
    return figures, report.rows(figures), corner_temperatures()


def study_states(tables=STUDY_TABLES):
    """The tie state that the datasheet recommends for each spare the study ranks, from its committed tables."""
    try:
        figures, found, temperatures = _study(tables)
        return {cell: report.recommend(found, cell, temperatures).state for cell in report.spares(figures)}
    except (StudyError, CornerError) as error:
        raise BlockError(str(error)) from None


def recommended_spare(tables=STUDY_TABLES):
    """The rival that the datasheet recommends, from its committed tables."""
    try:
        _, found, temperatures = _study(tables)
        return report.recommended_spare(found, temperatures)
    except (StudyError, CornerError) as error:
        raise BlockError(str(error)) from None


def _record(cell, name, states, hot_cells, hot_ties):
    if cell.kind == "tie":
        return Record("tie", cell.name, name, pin=cell.outputs[0], level=cell.constant)
    if cell.kind == "antenna":
        if len(cell.inputs) != 1:
            raise BlockError(f"{cell.name}: an antenna cell with {len(cell.inputs)} inputs")
        return Record("antenna", cell.name, name, pin=cell.inputs[0])
    state = states.get(cell.name)
    if state is None:
        hot = hot_cells.get(cell.name)
        if hot is None or sorted(hot.inputs) != sorted(cell.inputs):
            raise BlockError(f"{cell.name}: no study state and no Liberty cell of the same inputs at the hot corner")
        levels = dict(zip(hot.inputs, tied_least(hot, hot_ties)))
        state = "".join(levels[pin] for pin in cell.inputs)
    elif cell.inputs != INPUTS:
        raise BlockError(f"{cell.name}: the study's states name {', '.join(INPUTS)}, its inputs are "
                         f"{', '.join(cell.inputs)}")
    if len(state) != len(cell.inputs) or set(state) - {"0", "1"}:
        raise BlockError(f"{cell.name}: state {state!r} does not give a level for each of {', '.join(cell.inputs)}")
    return Record("spare", cell.name, name, levels=tuple(zip(cell.inputs, state)))


def _hot_ties(ties, hot_cells):
    missing = [cell.name for cell in ties.values() if cell.name not in hot_cells]
    if missing:
        raise BlockError(f"no Liberty cell {', '.join(missing)} at the hot corner")
    return {level: hot_cells[cell.name] for level, cell in ties.items()}


def plan(cells, states, hot_cells):
    """The spare plan of a library: its two ties first, then one spare of each logic and antenna cell.

    A spare takes the study's state where the study ranks it, and otherwise its least tied state in hot_cells,
    the library at the hottest corner."""
    ties = ties_by_level(cells)
    hot_ties = _hot_ties(ties, hot_cells)
    ordered = [cell for _, cell in sorted(ties.items(), reverse=True)]
    ordered += sorted((cell for cell in cells.values() if cell.kind in ("spare", "antenna")),
                      key=lambda cell: cell.name)
    return [_record(cell, f"spare_{cell.name}", states, hot_cells, hot_ties) for cell in ordered]


def kit_plan(records, kit_cells, states, hot_cells):
    """The same spare set built from the kit's cells, under the same instance names."""
    counterparts = {}
    for record in records:
        kit = KIT_COUNTERPARTS.get(record.cell)
        if kit is None:
            raise BlockError(f"{record.cell} has no kit counterpart for the spare set of the kit's cells")
        if kit not in kit_cells:
            raise BlockError(f"no Liberty cell {kit} for the kit's spare set")
        counterparts[record.name] = kit_cells[kit]
    hot_ties = _hot_ties(ties_by_level({cell.name: cell for cell in counterparts.values()}), hot_cells)
    found = []
    for record in records:
        cell = counterparts[record.name]
        if cell.kind != record.kind:
            raise BlockError(f"{cell.name} is of kind {cell.kind} and cannot stand for the {record.kind} "
                             f"{record.cell}")
        found.append(_record(cell, record.name, states, hot_cells, hot_ties))
    return found


def text(records, note):
    return "".join([f"# {note}\n", *(record.line() + "\n" for record in records)])

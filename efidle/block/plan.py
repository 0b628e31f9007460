import itertools
import re
from collections import Counter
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

# kit cell of the same function, for the spare set built from the kit's cells; a cluster takes one for each
# of its outputs
KIT_COUNTERPARTS = {
    "efi_inv_1": "sg13g2_inv_1",
    "efi_nand2_eq": "sg13g2_nand2_1",
    "efi_nand2_min": "sg13g2_nand2_1",
    "efi_nand2_lng": "sg13g2_nand2_1",
    "efi_tiehi_1": "sg13g2_tiehi",
    "efi_tielo_1": "sg13g2_tielo",
    "efi_ant_1": "sg13g2_antennanp",
    "efi_spare_c": {"Y": "sg13g2_nand2_1", "Y2": "sg13g2_inv_1", "L_HI": "sg13g2_tiehi", "L_LO": "sg13g2_tielo"},
}

LEVELS = ("1", "0")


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
    functions: tuple = ()

    @property
    def kind(self):
        if self.inputs and self.outputs:
            return "cluster" if any(function in LEVELS for function in self.functions) else "spare"
        if self.inputs:
            return "antenna"
        if self.outputs:
            return "tie"
        return "physical"

    def tie_pins(self):
        """{level: output} of the outputs whose function is a constant."""
        found = {}
        for output, function in zip(self.outputs, self.functions):
            if function not in LEVELS:
                continue
            if function in found:
                raise BlockError(f"{self.name}: two tie pins of level {function}, {found[function]} and {output}")
            found[function] = output
        return found


@dataclass(frozen=True)
class Record:
    """One line of a spare plan: the cell, its instance name, and the level of each input or the tie's pin.

    joins: (input, tie pin) of a cluster, each input on the cell's own tie pin. group: the name of the tie
    records GROUP_tiehi and GROUP_tielo whose outputs hold a spare's inputs in place of ties of its own."""

    kind: str
    cell: str
    name: str
    levels: tuple = ()
    pin: str = ""
    level: str = ""
    joins: tuple = ()
    group: str = ""

    @property
    def state(self):
        return "".join(level for _, level in self.levels)

    def line(self):
        words = [self.kind, self.cell]
        if self.kind == "spare":
            words += [f"{pin}={level}" for pin, level in self.levels]
        elif self.kind == "cluster":
            joined = dict(self.joins)
            words += [f"{pin}={level}:{joined[pin]}" for pin, level in self.levels]
        elif self.kind == "tie":
            words += [self.pin, self.level]
        else:
            words.append(self.pin)
        if self.name != f"spare_{self.cell}":
            words.append(f"as={self.name}")
        if self.group:
            words.append(f"ties={self.group}")
        return " ".join(words)


def tie_name(owner, level):
    """The instance name of the tie of a level that serves the spare or group named owner."""
    return f"{owner}_tie{'hi' if level == '1' else 'lo'}"


def _parse(text, inputs, where):
    """A Liberty function as a tree of tuples, and the inputs that it names."""
    tokens = re.findall(r"\w+|\S", text)
    position = 0
    named = set()

    def fail():
        raise BlockError(f"{where}: cannot read function {text!r}")

    def following():
        return tokens[position] if position < len(tokens) else ""

    def take(expected=None):
        nonlocal position
        if position >= len(tokens) or expected not in (None, tokens[position]):
            fail()
        position += 1
        return tokens[position - 1]

    def factor():
        token = take()
        if token == "!":
            return ("not", factor())
        if token == "(":
            node = either()
            take(")")
        elif token in LEVELS:
            node = ("level", token == "1")
        elif token in inputs:
            named.add(token)
            node = ("pin", token)
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            raise BlockError(f"{where}: function {text!r} names {token}, which is no input of the cell")
        else:
            fail()
        while following() == "'":
            take()
            node = ("not", node)
        return node

    def exclusive():
        node = factor()
        while following() == "^":
            take()
            node = ("xor", node, factor())
        return node

    # Liberty reads two operands side by side as their AND
    def both():
        node = exclusive()
        while following() in ("&", "*", "(", "!") or re.fullmatch(r"\w+", following()):
            if following() in ("&", "*"):
                take()
            node = ("and", node, exclusive())
        return node

    def either():
        node = both()
        while following() in ("|", "+"):
            take()
            node = ("or", node, both())
        return node

    tree = either()
    if position != len(tokens):
        fail()
    return tree, named


def _value(node, state):
    kind = node[0]
    if kind == "level":
        return node[1]
    if kind == "pin":
        return state[node[1]]
    if kind == "not":
        return not _value(node[1], state)
    left, right = _value(node[1], state), _value(node[2], state)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def _bits(tree, pins):
    return "".join("1" if _value(tree, dict(zip(pins, state))) else "0"
                   for state in itertools.product((False, True), repeat=len(pins)))


def truth_table(function, inputs, where="function"):
    """The inputs that a Liberty function names, in pin order, and its level in each of their states, in counting
    order with the first input most significant."""
    tree, named = _parse(function, inputs, where)
    own = tuple(pin for pin in inputs if pin in named)
    return own, _bits(tree, own)


def full_table(function, inputs, where="function"):
    """The level of a Liberty function in each state of all the inputs given, in counting order."""
    return _bits(_parse(function, inputs, where)[0], inputs)


def function_name(function, inputs, where="function"):
    """The name under which spares are counted: an output's truth table over its own inputs, or its constant."""
    own, bits = truth_table(function, inputs, where)
    if not own:
        return f"constant {bits}"
    return f"truth table {bits} of {len(own)} input{'s' if len(own) > 1 else ''}"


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
        if len(outputs) != 1 or functions[0] not in LEVELS:
            raise BlockError(f"{group.where}: outputs with no input and no constant function")
        constant = functions[0]
    elif outputs and all(function in LEVELS for function in functions):
        raise BlockError(f"{group.where}: inputs and constant outputs alone")
    default = group.number("cell_leakage_power") * scale if "cell_leakage_power" in group.attributes else None
    if any("when" in power.attributes for power in group.all("leakage_power")):
        leakage = liberty.state_leakage(group, scale, tuple(inputs), tuple(outputs))
    else:
        leakage = {"": group.number("cell_leakage_power") * scale}
    return Cell(group.args[0], tuple(inputs), tuple(outputs), constant, leakage, default, tuple(functions))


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


def _repeated_levels(cell, spare, state):
    """{input: level} of the cluster's inputs that feed its output of the spare's function, each taking the level
    of the spare's input in the same place."""
    if len(spare.outputs) != 1 or len(spare.functions) != 1:
        raise BlockError(f"{spare.name}: a recommended spare with {len(spare.outputs)} outputs")
    theirs = truth_table(spare.functions[0], spare.inputs, f"{spare.name}/{spare.outputs[0]}")
    matches = []
    for output, function in zip(cell.outputs, cell.functions):
        if function in LEVELS:
            continue
        own, bits = truth_table(function, cell.inputs, f"{cell.name}/{output}")
        if (len(own), bits) == (len(theirs[0]), theirs[1]):
            matches.append(own)
    if len(matches) != 1:
        raise BlockError(f"{cell.name} has {len(matches)} outputs of the function of {spare.name}, where its "
                         f"state is taken for one")
    levels = dict(zip(spare.inputs, state))
    return {mine: levels[pin] for mine, pin in zip(matches[0], theirs[0])}


def _cluster(cell, name, cells, states, hot_cells, recommended):
    """A cluster's record: the inputs of its copy of the recommended spare in that spare's study state, each other
    input at its least level in hot_cells with those held, and every input on the cell's own tie pin of its level.
    The ties are inside the cell, so no tie leakage is added."""
    if recommended is None:
        raise BlockError(f"{cell.name}: no recommended spare, whose state the cluster takes")
    if recommended not in cells:
        raise BlockError(f"{cell.name}: no Liberty cell {recommended}, the recommended spare")
    state = states.get(recommended)
    if state is None:
        raise BlockError(f"{cell.name}: no study state of {recommended}, the recommended spare")
    spare = cells[recommended]
    if spare.inputs != INPUTS:
        raise BlockError(f"{recommended}: the study's states name {', '.join(INPUTS)}, its inputs are "
                         f"{', '.join(spare.inputs)}")
    held = _repeated_levels(cell, spare, state)

    hot = hot_cells.get(cell.name)
    if hot is None or sorted(hot.inputs) != sorted(cell.inputs):
        raise BlockError(f"{cell.name}: no Liberty cell of the same inputs at the hot corner")
    labels = [label for label in sorted(hot.leakage)
              if all(label[index] == held[pin] for index, pin in enumerate(hot.inputs) if pin in held)]
    least = selection.least(labels, key=lambda label: hot.leakage[label])
    if least is None:
        raise BlockError(f"{cell.name}: no leakage at the hot corner with {', '.join(sorted(held))} held")
    levels = dict(zip(hot.inputs, least))

    pins = cell.tie_pins()
    missing = sorted({levels[pin] for pin in cell.inputs} - set(pins))
    if missing:
        raise BlockError(f"{cell.name}: no tie pin of level {' or '.join(missing)}")
    return Record("cluster", cell.name, name, levels=tuple((pin, levels[pin]) for pin in cell.inputs),
                  joins=tuple((pin, pins[levels[pin]]) for pin in cell.inputs))


def plan(cells, states, hot_cells, recommended=None):
    """The spare plan of a library: its two ties first, then one spare of each logic, antenna and cluster cell.

    A spare takes the study's state where the study ranks it, and otherwise its least tied state in hot_cells,
    the library at the hottest corner. A cluster takes the state of recommended, the spare that the datasheet
    recommends, on the inputs of its copy of that spare."""
    ties = ties_by_level(cells)
    hot_ties = _hot_ties(ties, hot_cells)
    ordered = [cell for _, cell in sorted(ties.items(), reverse=True)]
    ordered += sorted((cell for cell in cells.values() if cell.kind in ("spare", "antenna", "cluster")),
                      key=lambda cell: cell.name)
    records = []
    for cell in ordered:
        name = f"spare_{cell.name}"
        if cell.kind == "cluster":
            records.append(_cluster(cell, name, cells, states, hot_cells, recommended))
        else:
            records.append(_record(cell, name, states, hot_cells, hot_ties))
    return records


def kit_names(records):
    """The kit cells that stand for the records of a spare plan."""
    names = set()
    for record in records:
        kit = KIT_COUNTERPARTS.get(record.cell, ())
        names.update(kit.values() if isinstance(kit, dict) else [kit] if kit else [])
    return sorted(names)


def _kit_cluster(record, cell, kit):
    """A cluster built from kit cells: a tie for each tie pin, named as a group's ties, then a kit cell for each
    logic output, its inputs at the cluster's levels on those ties."""
    if sorted(kit) != sorted(cell.outputs):
        raise BlockError(f"the kit counterparts of {cell.name} stand for {', '.join(sorted(kit))}, its outputs "
                         f"are {', '.join(cell.outputs)}")
    levels = dict(record.levels)
    missing = [pin for pin in cell.inputs if pin not in levels]
    if missing:
        raise BlockError(f"the record of {record.name} gives no level for {', '.join(missing)}")
    pins = cell.tie_pins()
    ties, spares, used = [], [], set()
    for output, function in zip(cell.outputs, cell.functions):
        counterpart = kit[output]
        if function in LEVELS:
            if counterpart.kind != "tie" or counterpart.constant != function:
                raise BlockError(f"{counterpart.name} is no tie of level {function} to stand for {output} of "
                                 f"{cell.name}")
            ties.append(Record("tie", counterpart.name, tie_name(record.name, function), pin=counterpart.outputs[0],
                               level=function))
            continue
        own, bits = truth_table(function, cell.inputs, f"{cell.name}/{output}")
        theirs = None
        if counterpart.kind == "spare" and len(counterpart.functions) == 1:
            theirs = truth_table(counterpart.functions[0], counterpart.inputs, counterpart.name)
        if theirs != (counterpart.inputs, bits):
            raise BlockError(f"{counterpart.name} does not have the function of {output} of {cell.name}")
        spares.append(Record("spare", counterpart.name, f"{record.name}_{output}", group=record.name,
                             levels=tuple((pin, levels[mine]) for pin, mine in zip(counterpart.inputs, own))))
        used.update(own)
    unused = [pin for pin in cell.inputs if pin not in used]
    if unused:
        raise BlockError(f"{cell.name}: input {', '.join(unused)} feeds no output")
    held = sorted({level for spare in spares for level in spare.state} - set(pins), reverse=True)
    if held:
        raise BlockError(f"the record of {record.name} holds an input at {' and '.join(held)}, where {cell.name} has "
                         f"no tie pin of that level")
    return ties + spares


def functions(records, cells):
    """{function name: count} over what a spare plan inserts: each output of each inserted cell, a tie for each
    level that a spare with ties of its own holds, and each antenna cell."""
    found = Counter()
    for record in records:
        cell = cells.get(record.cell)
        if cell is None:
            raise BlockError(f"no Liberty cell {record.cell} to count the spares by function")
        if len(cell.functions) != len(cell.outputs):
            raise BlockError(f"{cell.name}: no function for each output")
        if record.kind == "antenna":
            found[f"antenna of {len(cell.inputs)} input{'s' if len(cell.inputs) > 1 else ''}"] += 1
        for output, function in zip(cell.outputs, cell.functions):
            found[function_name(function, cell.inputs, f"{cell.name}/{output}")] += 1
        if record.kind == "spare" and not record.group:
            for level in set(record.state):
                found[function_name(level, ())] += 1
    return found


def check_functions(records, cells, kit_records, kit_cells):
    """Fail where the kit's spare set holds another count of some function than the efidle set."""
    mine, theirs = functions(records, cells), functions(kit_records, kit_cells)
    differing = sorted(name for name in mine.keys() | theirs.keys() if mine[name] != theirs[name])
    if differing:
        raise BlockError("the kit's spare set differs from the efidle set by function: "
                         + ", ".join(f"{name} {mine[name]} times in the efidle set and {theirs[name]} in the kit's"
                                     for name in differing))


def _kit_single(record, cell, counterpart):
    """A kit cell under the record's name, each input at the level of the efidle cell's input in the same place."""
    if counterpart.kind != record.kind:
        raise BlockError(f"{counterpart.name} is of kind {counterpart.kind} and cannot stand for the {record.kind} "
                         f"{record.cell}")
    if record.kind == "tie":
        if counterpart.constant != record.level:
            raise BlockError(f"{counterpart.name} is no tie of level {record.level} to stand for {record.cell}")
        return Record("tie", counterpart.name, record.name, pin=counterpart.outputs[0], level=record.level)
    if len(counterpart.inputs) != len(cell.inputs):
        raise BlockError(f"{counterpart.name} has {len(counterpart.inputs)} inputs and cannot stand for {cell.name}, "
                         f"which has {len(cell.inputs)}")
    if record.kind == "antenna":
        return Record("antenna", counterpart.name, record.name, pin=counterpart.inputs[0])
    mine = [full_table(function, cell.inputs, f"{cell.name}/{output}")
            for output, function in zip(cell.outputs, cell.functions)]
    theirs = [full_table(function, counterpart.inputs, f"{counterpart.name}/{output}")
              for output, function in zip(counterpart.outputs, counterpart.functions)]
    if not mine or mine != theirs:
        raise BlockError(f"{counterpart.name} does not have the function of {cell.name}")
    levels = dict(record.levels)
    return Record("spare", counterpart.name, record.name,
                  levels=tuple((pin, levels[mine]) for pin, mine in zip(counterpart.inputs, cell.inputs)))


def kit_plan(records, cells, kit_cells):
    """The same spare set built from the kit's cells, each record under its own instance name and wired as its
    efidle record: each input of a kit cell at the level of the efidle input in the same place.

    A cluster becomes a kit cell for each of its outputs, named after the cluster and the output: both ties,
    placed whether or not an input holds them, because the cluster holds both, and each logic cell with its
    inputs at the cluster's levels on those two ties. The plan fails where the two sets differ by function.
    cells: the efidle library's cells, by which its plan is counted."""
    def counterpart(name):
        if name not in kit_cells:
            raise BlockError(f"no Liberty cell {name} for the kit's spare set")
        return kit_cells[name]

    found = []
    for record in records:
        kit = KIT_COUNTERPARTS.get(record.cell)
        if kit is None:
            raise BlockError(f"{record.cell} has no kit counterpart for the spare set of the kit's cells")
        if isinstance(kit, dict) != (record.kind == "cluster"):
            raise BlockError(f"the kit counterpart of {record.cell} does not fit its {record.kind} record")
        if record.cell not in cells:
            raise BlockError(f"no Liberty cell {record.cell} for its kit counterpart")
        if isinstance(kit, dict):
            found += _kit_cluster(record, cells[record.cell],
                                  {output: counterpart(name) for output, name in kit.items()})
        else:
            found.append(_kit_single(record, cells[record.cell], counterpart(kit)))
    check_functions(records, cells, found, kit_cells)
    return found


def text(records, note):
    return "".join([f"# {note}\n", *(record.line() + "\n" for record in records)])

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from efidle.tech import read_text

STATES = ("00", "01", "10", "11")
WHOLE = "-"
HEADER = ["cell", "corner", "state", "figure", "value"]

# figures of one input state, and their units
STATE_FIGURES = {
    "p": "pW",
    "i_vdd": "pA",
    "i_vss": "pA",
    "i_a": "pA",
    "i_b": "pA",
    "i_pd": "pA",
    "v_n1": "mV",
    "tail": "pW",
    "i_pd_tail": "pA",
    "op_tran_pct": "%",
    "tail_length": "us",
}

# figures of a cell as a whole
CELL_FIGURES = {
    "area": "um2",
    "cin_a": "fF",
    "cin_b": "fF",
    "cin_ratio_a": "",
    "cin_ratio_b": "",
    "delay_a_rise": "ps",
    "delay_a_fall": "ps",
    "delay_b_rise": "ps",
    "delay_b_fall": "ps",
    "cin_a2": "fF",
    "delay_a2_rise": "ps",
    "delay_a2_fall": "ps",
    "standby": "pW",
    "nwell": "pA",
    "i_reverse": "pA",
    "cap": "fF",
}

# a state names the level of each input in port order, as 10 for A high and B low
LABEL = re.compile(r"[01]+")

NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?")


class StudyError(Exception):
    pass


def column(figure):
    """The figure's name in a table, with its unit."""
    unit = STATE_FIGURES.get(figure, CELL_FIGURES.get(figure))
    if unit is None:
        raise StudyError(f"unknown figure {figure}")
    return f"{figure}_{unit}" if unit and unit != "%" else figure


FIGURES = {column(name): (name, name in STATE_FIGURES) for name in (*STATE_FIGURES, *CELL_FIGURES)}


@dataclass
class Figures:
    """Figures of the study by cell, corner, state (or WHOLE for a cell figure) and figure name."""

    values: dict = field(default_factory=dict)
    path: str = "study"
    run: str = ""

    def put(self, cell, corner, state, figure, value):
        column(figure)
        if not math.isfinite(value):
            raise StudyError(f"{self.path}: {figure} of {cell} at {corner} is not finite")
        self.values[(cell, corner, state, figure)] = float(value)

    def get(self, cell, corner, state, figure):
        try:
            return self.values[(cell, corner, state, figure)]
        except KeyError:
            where = f"state {state}" if state != WHOLE else "the cell"
            raise StudyError(f"{self.path}: no {figure} of {cell} at {corner} for {where}") from None

    def has(self, cell, corner, state, figure):
        return (cell, corner, state, figure) in self.values

    def states(self, cell, corner, figure="p"):
        """A state's figure for each of the four states, in order."""
        return {state: self.get(cell, corner, state, figure) for state in STATES}

    def labels(self, cell, corner, figure="p"):
        """The states in which a cell has the figure, in counting order; a cell's states are all of one length
        and all there."""
        found = sorted({key[2] for key in self.values if key[:2] == (cell, corner) and key[3] == figure},
                       key=lambda label: (len(label), label))
        if not found:
            raise StudyError(f"{self.path}: no {figure} of {cell} at {corner} in any state")
        size = len(found[0])
        expected = [format(number, f"0{size}b") for number in range(2 ** size)]
        if found != expected:
            missing = sorted(set(expected) - set(found)) or sorted(set(found) - set(expected))
            raise StudyError(f"{self.path}: {figure} of {cell} at {corner} is not given in every state of one "
                             f"length; {', '.join(missing)} is out of step")
        return found

    def by_label(self, cell, corner, figure="p"):
        """The figure in each of the cell's states, in counting order."""
        return {label: self.get(cell, corner, label, figure) for label in self.labels(cell, corner, figure)}

    def cells(self):
        return _unique(key[0] for key in self.values)

    def corners(self):
        return _unique(key[1] for key in self.values)

    def merged(self, other):
        """Both tables together; a figure in both is refused."""
        shared = set(self.values) & set(other.values)
        if shared:
            cell, corner, state, figure = sorted(shared)[0]
            raise StudyError(f"{self.path} and {other.path} both give {figure} of {cell} at {corner}, "
                             f"state {state}")
        return Figures({**self.values, **other.values}, f"{self.path} and {other.path}",
                       "; ".join(run for run in (self.run, other.run) if run))


def _unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def text(figures, note):
    """The table as CSV under a comment line that names the generator and the run."""
    lines = [f"# {' '.join(str(note).split())}", ",".join(HEADER)]
    for (cell, corner, state, figure), value in figures.values.items():
        lines.append(",".join([cell, corner, state, column(figure), f"{value:.6g}"]))
    return "\n".join(lines) + "\n"


def read(path):
    """A study table; anything out of shape fails with the file and data line named."""
    path = Path(path)
    return parse(read_text(path, StudyError), path)


def parse(content, path):
    """The figures of a table's text, as read() gives them from its file."""
    lines = content.splitlines()
    notes = []
    while lines and lines[0].startswith("#"):
        notes.append(lines.pop(0)[1:].strip())
    if not lines or lines[0].split(",") != HEADER:
        raise StudyError(f"{path}: the header must be {','.join(HEADER)}")
    figures = Figures(path=str(path), run=" ".join(notes))
    for number, record in enumerate(csv.reader(lines[1:]), start=1):
        where = f"{path}: data line {number}"
        if len(record) != len(HEADER):
            raise StudyError(f"{where}: {len(record)} fields, not {len(HEADER)}")
        cell, corner, state, name, value = record
        if not re.fullmatch(r"\w+", cell) or not re.fullmatch(r"\w+", corner):
            raise StudyError(f"{where}: cell and corner must be plain names")
        if name not in FIGURES:
            raise StudyError(f"{where}: unknown figure {name}")
        figure, of_state = FIGURES[name]
        if of_state and not LABEL.fullmatch(state):
            raise StudyError(f"{where}: {name} needs a state of input levels such as {STATES[1]}, not {state!r}")
        if not of_state and state != WHOLE:
            raise StudyError(f"{where}: {name} is a figure of the cell, with state {WHOLE}")
        if not NUMBER.fullmatch(value):
            raise StudyError(f"{where}: {value!r} is not a number")
        if (cell, corner, state, figure) in figures.values:
            raise StudyError(f"{where}: {name} of {cell} at {corner}, state {state}, given twice")
        figures.put(cell, corner, state, figure, float(value))
    if not figures.values:
        raise StudyError(f"{path}: no figures")
    return figures

from dataclasses import dataclass
from pathlib import Path

from efidle import selection
from efidle.study import RIVALS, least_state, stack_order, worst_state
from efidle.study.builders import tie_cells, tie_power
from efidle.study.builders import tied as tied_powers
from efidle.study.table import STATES, WHOLE, StudyError
from efidle.tech import write_atomic


@dataclass(frozen=True)
class Row:
    """One spare at one corner as the report gives it."""

    cell: str
    corner: str
    powers: dict
    worst: str
    least: str
    pull_downs: dict
    stack: bool
    tied: dict
    tied_least: str


@dataclass(frozen=True)
class Recommendation:
    """The tie state of a spare over every corner run, and whether the runs agree on it."""

    cell: str
    state: str
    agreed: bool
    by_corner: dict
    basis: str


def spares(figures):
    """The NAND2s of the study, the cells with a pull-down current by state, in table order."""
    return [cell for cell in figures.cells()
            if any(key[0] == cell and key[2] != WHOLE and key[3] == "i_pd" for key in figures.values)]


def row(figures, cell, corner):
    powers = figures.states(cell, corner, "p")
    pull_downs = figures.states(cell, corner, "i_pd")
    tied = tied_powers(figures, cell, corner)
    return Row(cell, corner, powers, worst_state(powers), least_state(powers), pull_downs,
               stack_order(pull_downs), tied, least_state(tied))


def rows(figures):
    corners = figures.corners()
    return [row(figures, cell, corner) for cell in spares(figures) for corner in corners
            if figures.has(cell, corner, STATES[0], "p")]


def recommend(found, cell, temperatures):
    """The least tied state where every corner run agrees; otherwise the least at the hottest runs, and among
    those the run of greatest least-state power, because a standby budget is set where leakage is largest."""
    mine = [item for item in found if item.cell == cell]
    if not mine:
        raise StudyError(f"no corner run of {cell}")
    missing = [item.corner for item in mine if item.corner not in temperatures]
    if missing:
        raise StudyError(f"no temperature for corner {', '.join(missing)}")
    by_corner = {item.corner: item.tied_least for item in mine}
    hottest = max(temperatures[item.corner] for item in mine)
    hot = [item for item in mine if temperatures[item.corner] == hottest]
    basis = selection.greatest(hot, lambda item: item.tied[item.tied_least])
    agreed = len(set(by_corner.values())) == 1
    return Recommendation(cell, basis.tied_least, agreed, by_corner, basis.corner)


def ranking(found, temperatures, cells):
    """(power, cell, recommendation) of each cell in its recommended state with its ties, at the run that the
    recommendation rests on, least first."""
    ranked = []
    for cell in cells:
        choice = recommend(found, cell, temperatures)
        basis = next(item for item in found if item.cell == cell and item.corner == choice.basis)
        ranked.append((basis.tied[choice.state], cell, choice))
    return sorted(ranked, key=lambda entry: entry[0])


def recommended_spare(found, temperatures):
    """The rival of least standby power in its recommended state with its ties, at the hottest run."""
    rivals = [cell for cell in RIVALS if any(item.cell == cell for item in found)]
    if not rivals:
        raise StudyError("no rival in the study's runs")
    return ranking(found, temperatures, rivals)[0][1]


def _pw(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def text(figures, temperatures, note):
    """The leakage report in Markdown: standby power by state with its worst and least state, the stack order
    and the tie state of each spare."""
    found = rows(figures)
    if not found:
        raise StudyError(f"{figures.path}: no spare to report")
    out = [f"<!-- {' '.join(str(note).split())} -->", "", "# Standby power of the spare NAND2s", ""]
    out += ["Standby power is the power from all sources in pW, by input state A then B. The stack order holds "
            "when the pull-down current with both inputs low is below that of either state with one input high.",
            ""]
    out.append("| cell | corner | " + " | ".join(f"{label} (pW)" for label in STATES)
               + " | worst | least | i_pd 00, 01, 10 (pA) | stack order |")
    out.append("|---|---|" + "---:|" * len(STATES) + "---|---|---|---|")
    for item in found:
        pulls = ", ".join(_pw(item.pull_downs[label]) for label in ("00", "01", "10"))
        out.append(f"| {item.cell} | {item.corner} | " + " | ".join(_pw(item.powers[label]) for label in STATES)
                   + f" | {item.worst} | {item.least} | {pulls} | {'holds' if item.stack else 'broken'} |")
    out += ["", "## Tie state", "",
            "The standby power of a tied spare adds the efidle tie cells that hold its inputs, one "
            "efi_tielo_1 for the low inputs and one efi_tiehi_1 for the high ones.", ""]
    out.append("| cell | corner | " + " | ".join(f"{label} tied (pW)" for label in STATES) + " | least tied |")
    out.append("|---|---|" + "---:|" * len(STATES) + "---|")
    for item in found:
        out.append(f"| {item.cell} | {item.corner} | " + " | ".join(_pw(item.tied[label]) for label in STATES)
                   + f" | {item.tied_least} |")
    out += ["", "| cell | recommended tie state | corner runs |", "|---|---|---|"]
    for cell in spares(figures):
        choice = recommend(found, cell, temperatures)
        if choice.agreed:
            words = "all agree"
        else:
            words = ", ".join(f"{corner} {state}" for corner, state in choice.by_corner.items())
            words += f"; the state of {choice.basis} is taken"
        out.append(f"| {cell} | {choice.state} | {words} |")
    return "\n".join(out) + "\n"


def write(figures, temperatures, path, note):
    """Write the report; nothing is written unless the whole text could be made."""
    report = text(figures, temperatures, note)
    try:
        write_atomic(path, lambda temporary: Path(temporary).write_text(report, encoding="utf-8"))
    except OSError as error:
        raise StudyError(f"{path}: cannot write: {error.strerror}") from None

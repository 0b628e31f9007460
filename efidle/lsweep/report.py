import math
import re
from decimal import Decimal
from pathlib import Path
from xml.sax.saxutils import escape

from efidle import lsweep
from efidle.tech import write_atomic

DASH = "\u2013"
MARK = "*"
# the pair shown beside the chosen one and the reference, if the table has it
SINGLE = (Decimal("0.30"), Decimal("0.30"))

# heat map geometry in px
CELL_W, CELL_H = 30, 20
LEFT, TOP, BOTTOM = 80, 60, 60
BAR_GAP, BAR_W, BAR_RIGHT = 30, 16, 70
MIN_WIDTH = 600
SCREENED = "#bdbdbd"
OUTLINE = "#e00000"
# viridis at five stops, interpolated in between
COLOURS = ((0.0, (68, 1, 84)), (0.25, (59, 82, 139)), (0.5, (33, 145, 140)), (0.75, (94, 201, 98)),
           (1.0, (253, 231, 37)))


def write(table, chosen, run, report_path, plot_path):
    """doc/lsweep.rst and doc/lsweep.svg from a sweep table and its chosen row; both texts are made, and
    anything missing is found, before either file is written."""
    report_path, plot_path = Path(report_path), Path(plot_path)
    run = " ".join(str(run).split())
    sweep = _Sweep(table, chosen, report_path)
    report = report_text(sweep, run, plot_path.name)
    plot = plot_text(sweep, run)
    for path, text in ((plot_path, plot), (report_path, report)):
        try:
            write_atomic(path, lambda temporary, text=text: Path(temporary).write_text(text,
                                                                                     encoding="utf-8"))
        except OSError as error:
            raise lsweep.SweepError(f"{path}: cannot write: {error.strerror}") from None


class _Sweep:
    """What the report and the plot take from the table, checked once."""

    def __init__(self, table, chosen, report_path):
        def fail(words):
            raise lsweep.SweepError(f"{report_path}: cannot report {table.path}: {words}")

        # read_table has already refused a table without its reference or with a passing pair unmeasured
        self.table, self.chosen = table, chosen
        self.corner = table.corners[0]
        self.reference = table.reference()
        if chosen.pair != lsweep.pick(table).pair:
            fail(f"the chosen pair {chosen.ln}/{chosen.lp} is not the table's pick")
        for name, row in (("chosen", chosen), ("reference", self.reference)):
            if self.corner not in row.power:
                fail(f"the {name} pair {row.ln}/{row.lp} has no standby power at {self.corner}")
        self.swept = [row for row in table.rows if row.pair != lsweep.REFERENCE]
        self.lns = sorted({row.ln for row in self.swept})
        self.lps = sorted({row.lp for row in self.swept})
        self.cells = {row.pair: row for row in self.swept}

    def least(self, row):
        """The least-state standby power at the first corner, or None for a pair the screen removed."""
        return row.least(self.corner)[1] if self.table.passes(row) else None


def _um(value):
    return f"{value:.2f}"


def _pw(value):
    return f"{value:.2f}"


def _and(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _runs(values):
    """(first, last, step) runs of a sorted grid, each value taking the step to the next one."""
    if len(values) < 2:
        return [(values[0], values[0], None)] if values else []
    steps = [later - value for value, later in zip(values, values[1:])]
    steps.append(steps[-1])
    runs = []
    for value, step in zip(values, steps):
        if runs and runs[-1][2] == step:
            runs[-1][1] = value
        else:
            runs.append([value, value, step])
    return [tuple(run) for run in runs]


def _widths():
    # lsweep imports this module first, so its constants are read at call time
    source = lsweep.SOURCE
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise lsweep.SweepError(f"{source}: cannot read: {error.strerror}") from None
    widths = sorted({Decimal(found) for found in re.findall(r"\bw=([0-9.]+)u", text)})
    if not widths:
        raise lsweep.SweepError(f"{source}: no device widths")
    if len(widths) == 1:
        return f"{_um(widths[0])} um for every device"
    return f"widths of {_and(_um(width) for width in widths)} um"


def _heading(text, rule):
    return [text, rule * len(text), ""]


def _lines(text):
    """A paragraph wrapped to 100 characters."""
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > 100:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else []) + [""]


def report_text(sweep, run, plot_name):
    table, chosen, reference, corner = sweep.table, sweep.chosen, sweep.reference, sweep.corner
    grid = lsweep.lengths()
    total = len(grid) ** 2
    runs = _and(f"{_um(first)} to {_um(last)} um on a {_um(step)} um grid" if step else f"{_um(first)} um"
                for first, last, step in _runs(grid))
    corners = _and(table.corners)
    out = [f".. generated by make lsweep (python -m efidle.lsweep), {run}", ""]
    out += ["=" * 33, "L sweep of the long-channel NAND2", "=" * 33, ""]

    out += _heading("Sweep", "=")
    out += _lines(
        f"The channel lengths Ln of the NMOS and Lp of the PMOS of efi_nand2_eq each take the {len(grid)} "
        f"values {runs}, which gives {total} pairs. The reference pair {_um(lsweep.REFERENCE[0])}/"
        f"{_um(lsweep.REFERENCE[1])} um is efi_nand2_eq itself. Every pair keeps efi_nand2_eq's widths, "
        f"{_widths()}, and is simulated on its schematic netlist.")
    out += _lines(
        f"The delay screen comes first, at {corner}. The worst delay of a pair is the largest 50 % delay "
        f"of four arcs, each input rising and falling with the other input high, into "
        f"{lsweep.LOAD_COUNT} efi_inv_1 inputs. A pair passes if its worst delay is at most "
        f"{lsweep.DELAY_LIMIT} times efi_nand2_eq's, which is {reference.delay_ps} ps, so the bound is "
        f"{table.limit_ps():.2f} ps.")
    out += _lines(
        f"The standby power of an input state (A then B, {_and(lsweep.STATES)}) is the power drawn from all "
        f"sources, VDD and both input drivers. It is measured at {corners} for every pair that passes the "
        f"screen and for every pair with Ln equal to Lp. The least-state standby power of a pair is the "
        f"least over its four states, and the chosen pair is the one of least least-state standby power at "
        f"{corner} among the pairs that pass, the reference aside.")

    out += _heading("Result", "=")
    cases = [("chosen", chosen), ("efi_nand2_eq (reference)", reference)]
    single = sweep.cells.get(SINGLE)
    if single is not None and single.pair != chosen.pair:
        cases.append(("single longer L", single))
    header = ["Pair", "Ln (um)", "Lp (um)", "Worst delay (ps)", "Delay over efi_nand2_eq's"]
    for name in table.corners:
        header += [f"Least state at {name}", f"Its standby power at {name} (pW)"]
    out += [".. list-table::", "   :header-rows: 1", ""]
    body = [header]
    for label, row in cases:
        fields = [label, _um(row.ln), _um(row.lp), f"{row.delay_ps:.2f}",
                  f"{row.delay_ps / reference.delay_ps:.3f}"]
        for name in table.corners:
            if name in row.power:
                state, power = row.least(name)
                fields += [state, _pw(power)]
            else:
                fields += [DASH, DASH]
        body.append(fields)
    for fields in body:
        out.append(f"   * - {fields[0]}")
        out += [f"     - {field}" for field in fields[1:]]
    out.append("")
    state, power = chosen.least(corner)
    reference_state, reference_power = reference.least(corner)
    if power == reference_power:
        comparison = "equals efi_nand2_eq's"
    else:
        side, factor = (("below", reference_power / power) if power < reference_power
                        else ("above", power / reference_power))
        comparison = f"is {side} efi_nand2_eq's by a factor of {factor:.2f}"
    out += _lines(
        f"The chosen pair's least-state standby power at {corner}, {_pw(power)} pW in state {state}, "
        f"{comparison}. efi_nand2_eq's least state is {reference_state} at {_pw(reference_power)} pW.")
    out += _lines(_trend(sweep))

    out += _heading("Landscape", "=")
    out += _lines(
        f"The table below gives the least-state standby power in pW at {corner} of each pair, Ln down and Lp "
        f"across. A dash marks a pair that the delay screen removed, and an asterisk marks the chosen pair.")
    out += [f".. csv-table:: Least-state standby power at {corner} (pW)", "   :header-rows: 1",
            "   :stub-columns: 1", ""]
    out.append("   " + ",".join(['"Ln \\\\ Lp (um)"'] + [_um(lp) for lp in sweep.lps]))
    for ln in sweep.lns:
        fields = [_um(ln)]
        for lp in sweep.lps:
            row = sweep.cells.get((ln, lp))
            if row is None:
                fields.append("")
                continue
            least = sweep.least(row)
            text = DASH if least is None else f"{least:.1f}"
            fields.append(text + (MARK if row.pair == chosen.pair else ""))
        out.append("   " + ",".join(fields))
    out.append("")
    removed = [row for row in sweep.swept if not table.passes(row)]
    kept = [row for row in sweep.swept if table.passes(row)]
    if len(sweep.swept) == total:
        count = f"The delay screen removed {len(removed)} of the {total} pairs."
    else:
        count = (f"The table holds {len(sweep.swept)} of the {total} pairs, and the delay screen removed "
                 f"{len(removed)} of them.")
    if kept:
        count += (f" The largest Lp of a pair that passed is {_um(max(row.lp for row in kept))} um and the "
                  f"largest Ln is {_um(max(row.ln for row in kept))} um")
        shortest = [row.lp for row in removed if row.ln == sweep.lns[0]]
        count += (f". At the shortest Ln, {_um(sweep.lns[0])} um, the least Lp removed is "
                  f"{_um(min(shortest))} um." if shortest else ".")
    out += _lines(count)

    out += _heading("Plot", "=")
    out += _lines(
        f"The plot shows the same figures on a log scale, one cell per pair in grid order and not to scale, "
        f"with the pairs that the delay screen removed in grey and the chosen pair outlined.")
    out += [f".. image:: {plot_name}",
            f"   :alt: Heat map of the least-state standby power at {corner} of the NAND2 over Ln and Lp, "
            f"the chosen pair Ln {_um(chosen.ln)} um, Lp {_um(chosen.lp)} um outlined", ""]
    while out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


def _trend(sweep):
    """Whether least-state standby power rises with each length, each passing pair compared with every longer
    passing pair in its row and in its column."""
    falls, compared = [], 0
    for row in sweep.swept:
        here = sweep.least(row)
        if here is None:
            continue
        for other in sweep.swept:
            there = sweep.least(other)
            if there is None:
                continue
            for name, longer in (("Ln", other.lp == row.lp and other.ln > row.ln),
                                 ("Lp", other.ln == row.ln and other.lp > row.lp)):
                if longer:
                    compared += 1
                    if there <= here:
                        falls.append(f"{name} from {_um(row.ln)}/{_um(row.lp)} um")
    if not compared:
        return (f"No two pairs that pass the delay screen share a length, so the trend of the least-state "
                f"standby power at {sweep.corner} cannot be judged.")
    if not falls:
        return (f"Among the pairs that pass the delay screen, the least-state standby power at {sweep.corner} "
                f"rises with Ln at every Lp and with Lp at every Ln, so no longer channel leaks less than the "
                f"shortest swept pair.")
    return (f"The least-state standby power at {sweep.corner} does not rise with every longer length. It "
            f"falls or stays level in {len(falls)} of {compared} comparisons, the first being a longer "
            f"{falls[0]}.")


def _colour(fraction):
    fraction = min(max(fraction, 0.0), 1.0)
    for (start, low), (end, high) in zip(COLOURS, COLOURS[1:]):
        if fraction <= end:
            part = (fraction - start) / (end - start)
            return "#" + "".join(f"{round(a + (b - a) * part):02x}" for a, b in zip(low, high))
    return "#" + "".join(f"{channel:02x}" for channel in COLOURS[-1][1])


def _ticks(low, high):
    """A few round pW values from low to high: decades and their halves on a wide range, even steps on a
    narrow one, the ends if neither gives three."""
    for mantissas in ((1,), (1, 3), (1, 2, 5)):
        values = [Decimal(mantissa).scaleb(exponent)
                  for exponent in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
                  for mantissa in mantissas]
        values = [value for value in values if low <= value <= high]
        if len(values) >= 3:
            return values[::math.ceil(len(values) / 7)]
    if high > low:
        for exponent in range(math.ceil(math.log10(high)), math.floor(math.log10(high - low)) - 2, -1):
            for mantissa in (5, 2, 1):
                step = Decimal(mantissa).scaleb(exponent)
                first = math.ceil(Decimal(repr(low)) / step)
                last = math.floor(Decimal(repr(high)) / step)
                if 3 <= last - first + 1 <= 7:
                    return [step * k for k in range(first, last + 1)]
    return [Decimal(f"{value:.4g}") for value in sorted({low, high})]


def plot_text(sweep, run):
    corner, chosen = sweep.corner, sweep.chosen
    columns, rows = len(sweep.lps), len(sweep.lns)
    grid_w, grid_h = columns * CELL_W, rows * CELL_H
    bar_x, bar_h = LEFT + grid_w + BAR_GAP, max(grid_h, 100)
    width, height = max(bar_x + BAR_W + BAR_RIGHT, MIN_WIDTH), TOP + bar_h + BOTTOM
    shown = [sweep.least(row) for row in sweep.swept if sweep.least(row) is not None]
    low, high = min(shown), max(shown)
    log_low, log_high = math.log10(low), math.log10(high)

    def fraction(value):
        return (math.log10(value) - log_low) / (log_high - log_low) if log_high > log_low else 0.5

    comment = f"generated by make lsweep (python -m efidle.lsweep), {run}".replace("--", "- -")
    out = [f"<!-- {comment} -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="10">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<text x="{width / 2:g}" y="22" text-anchor="middle" font-size="14">L sweep of the long-channel '
           f'NAND2: least-state standby power at {escape(corner)}</text>',
           f'<text x="{width / 2:g}" y="40" text-anchor="middle">log scale, pairs removed by the delay '
           f'screen in grey, the chosen pair outlined, not to scale in L</text>']
    for i, ln in enumerate(sweep.lns):
        y = TOP + i * CELL_H
        for j, lp in enumerate(sweep.lps):
            row = sweep.cells.get((ln, lp))
            if row is None:
                continue
            x = LEFT + j * CELL_W
            if sweep.least(row) is None:
                fill, words = SCREENED, f"removed by the delay screen, {row.delay_ps:.2f} ps"
            else:
                state, power = row.least(corner)
                fill, words = _colour(fraction(power)), f"{_pw(power)} pW in state {state}"
            out.append(f'<rect x="{x}" y="{y}" width="{CELL_W}" height="{CELL_H}" fill="{fill}">'
                       f'<title>Ln {_um(ln)} um, Lp {_um(lp)} um: {escape(words)}</title></rect>')
    i, j = sweep.lns.index(chosen.ln), sweep.lps.index(chosen.lp)
    # the outline as four filled bars, which every renderer draws
    x, y = LEFT + j * CELL_W, TOP + i * CELL_H
    for left, top, across, down in ((x, y, CELL_W, 2), (x, y + CELL_H - 2, CELL_W, 2), (x, y, 2, CELL_H),
                                    (x + CELL_W - 2, y, 2, CELL_H)):
        out.append(f'<rect x="{left}" y="{top}" width="{across}" height="{down}" fill="{OUTLINE}"/>')
    for i, ln in enumerate(sweep.lns):
        out.append(f'<text x="{LEFT - 4}" y="{TOP + i * CELL_H + CELL_H / 2 + 3.5:g}" '
                   f'text-anchor="end">{_um(ln)}</text>')
    for j, lp in enumerate(sweep.lps):
        out.append(f'<text x="{LEFT + j * CELL_W + CELL_W / 2:g}" y="{TOP + grid_h + 14}" '
                   f'text-anchor="middle">{_um(lp)}</text>')
    out.append(f'<text x="{LEFT + grid_w / 2:g}" y="{TOP + grid_h + 36}" text-anchor="middle" '
               f'font-size="12">Lp (um)</text>')
    out.append(f'<g transform="translate({LEFT - 44} {TOP + grid_h / 2:g}) rotate(-90)">'
               f'<text text-anchor="middle" font-size="12">Ln (um)</text></g>')

    # the colour bar as slices rather than a gradient, for renderers without gradients
    slices = 50
    for k in range(slices):
        top = TOP + bar_h * k / slices
        # each slice but the last overlaps the next by half a pixel, so no seam shows
        tall = bar_h / slices + (0.5 if k < slices - 1 else 0)
        out.append(f'<rect x="{bar_x}" y="{top:.2f}" width="{BAR_W}" height="{tall:.2f}" '
                   f'fill="{_colour(1 - (k + 0.5) / slices)}"/>')
    out.append(f'<rect x="{bar_x}" y="{TOP}" width="{BAR_W}" height="{bar_h}" fill="none" stroke="black" '
               f'stroke-width="0.5"/>')
    for value in _ticks(low, high):
        y = TOP + bar_h - fraction(float(value)) * bar_h
        out.append(f'<line x1="{bar_x + BAR_W}" y1="{y:.1f}" x2="{bar_x + BAR_W + 4}" y2="{y:.1f}" '
                   f'stroke="black"/>')
        out.append(f'<text x="{bar_x + BAR_W + 6}" y="{y + 3.5:.1f}">{value.normalize():f}</text>')
    out.append(f'<text x="{bar_x}" y="{TOP - 6}">pW</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"

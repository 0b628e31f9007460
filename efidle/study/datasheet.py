import math
import os
from pathlib import Path
from xml.sax.saxutils import escape

from efidle import liberty, rst, selection, spice
from efidle.lsweep import LOAD_COUNT
from efidle.spice import SimulationError
from efidle.study import (INPUTS, INVERTER, KIT_SPARES, OP_TRAN_LIMIT_PCT, RIVALS, SPARES, TAIL_SHARE,
                          TAIL_SLOPE, TAIL_STOPS_US, TIES, least_state, worst_state)
from efidle.study import builders, report
from efidle.study.table import STATES, WHOLE, StudyError
from efidle.tech import write_atomic
from efidle.verilog import SLEW_NS

GENERATOR = "make datasheet (python -m efidle.study)"
KIT_CELLS = KIT_SPARES
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CORNER = "tt"
DRIVE_CORNERS = ("tt", "ss")
TAIL_CORNER = "ss"
TAIL_STATE = "00"
SIZING_RATIO = 4 / 3

# plot geometry in px
LEFT, TOP, BOTTOM, RIGHT = 72, 84, 56, 20
PLOT_H = 240
BAR_W, GROUP_GAP, PANEL_PAD, PANEL_GAP = 11, 14, 10, 16
COLOURS = builders.COLOURS[:3]
GRID = builders.GRID


def kit_liberty():
    """The kit's typical Liberty file, whose conditions are those of corner tt."""
    try:
        root = spice.kit_root()
    except SimulationError as error:
        raise StudyError(str(error)) from None
    return root / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY


def kit_leakage(path, cells):
    """{cell: {state: pW}} from the leakage_power groups of a Liberty file and their when conditions."""
    try:
        top = liberty.read(path)
        scale = liberty.leakage_scale(top)
        return {cell: liberty.state_leakage(top.one("cell", cell), scale, INPUTS) for cell in cells}
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None


def _runs(figures, temperatures, notes):
    return builders.Runs(figures, temperatures, notes, GENERATOR, needed=(*DRIVE_CORNERS, KIT_CORNER, TAIL_CORNER))


def _spare_rows(study):
    return {(cell, corner): report.row(study.figures, cell, corner) for cell in SPARES for corner in study.corners}


def text(figures, temperatures, notes, kit, image_folder=""):
    """doc/datasheet.rst, with image_folder the plots' folder as seen from the datasheet's."""
    study = _runs(figures, temperatures, notes)
    rows = _spare_rows(study)
    out = [f".. {study.comment}", ""]
    title = "Spare NAND2 datasheet"
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += _design(study)
    out += _standby(study, rows, image_folder)
    out += _tie_state(study, rows)
    out += _area(study)
    out += _input_capacitance(study)
    out += _delay(study)
    out += _stack(study, rows)
    out += _tail(study)
    out += _kit(study, kit)
    return rst.document(out)


def _design(study):
    out = rst.heading("Design", "=")
    out += rst.paragraph(
        f"The spare NAND2s of efidle are seeded in a block for later ECOs. Until an ECO uses one, both of its "
        f"inputs are held by efidle tie cells, and it costs its area and its standby power. The rivals are "
        f"{rst.joined(RIVALS)}, whose devices are given in doc/cells.rst. The kit's {rst.joined(KIT_SPARES)} are "
        f"measured beside them in the same way, on netlists extracted from the kit's layouts.")
    out += rst.paragraph(
        f"The standby power of an input state is the power delivered by all sources together, VDD times its "
        f"current plus each input driver's voltage times its current, as the kit's Liberty counts it. The gate "
        f"current into a high input is therefore included, since in a tied spare it comes from VDD through a tie "
        f"cell. A state names the levels of {' then '.join(INPUTS)}, so 10 is {INPUTS[0]} high and "
        f"{INPUTS[1]} low.")
    out += rst.paragraph(
        "Each state is one ngspice operating point of the extracted netlist, with each input held at its rail by "
        "an ideal source. The study runs the sign-off corners and, at the typical corner's process and supply, "
        "further temperatures.")

    out += rst.heading("Runs", "-")
    out += rst.paragraph("The figures were read from the study tables of the runs below, and every table of this "
                         "datasheet names the runs of its figures.")
    out += rst.table("Study runs", ["Run", "Note of the study table"],
                     [[str(index), note] for index, note in enumerate(study.runs, start=1)])
    out += rst.table("Corner runs", ["Corner", "Temperature (C)", "Run"],
                     [[corner, f"{study.temperatures[corner]:g}", str(study.number[corner])]
                   for corner in study.corners])
    return out


def _standby(study, rows, image_folder):
    out = rst.heading("Standby power", "=")
    out += rst.paragraph("The tables give the standby power of each spare in each state at each corner run, with "
                         "its least and worst state. The first state in counting order wins a tie.")
    for corner in study.corners:
        body = []
        for cell in SPARES:
            found = rows[(cell, corner)]
            body.append([cell, *(builders.number(found.powers[label]) for label in STATES), found.least, found.worst])
        out += rst.table(f"Standby power at {study.at(corner)} in pW, {study.cite([corner])}",
                         ["Cell", *STATES, "Least", "Worst"], body)

    words = []
    leasts = {cell: tuple(rows[(cell, corner)].least for corner in study.corners) for cell in SPARES}
    for labels, cells in builders.grouped(leasts).items():
        if len(set(labels)) == 1:
            words.append(f"The least state of {rst.joined(cells)} is {labels[0]} at every corner run.")
        else:
            words.append(f"The least state of {rst.joined(cells)} is {builders.by_corner(study, labels)}.")
    worsts = {rows[key].worst for key in rows}
    if len(worsts) == 1:
        words.append(f"The worst state is {worsts.pop()} for every spare at every corner run.")
    out += rst.paragraph(" ".join(words))

    out += rst.paragraph(f"The plots show the same figures for each rival beside {rst.joined(KIT_SPARES)}, with a "
                         f"panel for each corner run in order of temperature and the power on a log scale.")
    for rival in RIVALS:
        out += [f".. image:: {_image(image_folder, rival)}",
                f"   :alt: {_alt(study, rival)}", ""]
    return out


def plot_name(rival):
    return f"datasheet_{rival}.svg"


def _image(folder, rival):
    folder = Path(folder).as_posix() if folder else ""
    return plot_name(rival) if folder in ("", ".") else f"{folder}/{plot_name(rival)}"


def _alt(study, rival):
    return (f"Grouped bars of the standby power of {rival}, {rst.joined(KIT_SPARES)} in each input state at "
            f"{rst.joined(study.corners)}, one panel for each corner run, on a log scale")


def _tie_share(study, found):
    return builders.tie_power(study.figures, found.corner, found.tied_least) / found.tied[found.tied_least] * 100


def _tie_state(study, rows):
    figures = study.figures
    low, high = TIES["0"], TIES["1"]
    out = rst.heading("Tie state", "=")
    out += rst.paragraph(
        f"A spare is tied by one {low} for its low inputs and one {high} for its high inputs, so 00 takes one "
        f"{low}, 11 one {high}, and 01 and 10 one of each. The tied standby power of a state adds the standby "
        f"power of those tie cells to the spare's, and the least tied state is the state of least tied standby "
        f"power, mixed states included.")
    out += rst.table(f"Standby power of the tie cells in pW, {study.cite(study.corners)}",
                     ["Corner", high, low],
                     [[study.at(corner), *(builders.number(figures.get(name, corner, WHOLE, "standby"))
                                           for name in (high, low))]
                      for corner in study.corners])
    for corner in study.corners:
        body = []
        for cell in SPARES:
            found = rows[(cell, corner)]
            body.append([cell, *(builders.number(found.tied[label]) for label in STATES), found.tied_least,
                         f"{_tie_share(study, found):.0f}"])
        out += rst.table(f"Tied standby power at {study.at(corner)} in pW, {study.cite([corner])}",
                         ["Cell", *STATES, "Least tied", "Tie cells' share of least tied (%)"], body)

    words = []
    largest = selection.greatest(rows.values(), key=lambda found: _tie_share(study, found))
    words.append(f"The tie cells' share is largest for {largest.cell} at {study.at(largest.corner)}, where they "
                 f"give {_tie_share(study, largest):.0f} % of its {builders.number(largest.tied[largest.tied_least])} pW "
                 f"tied in {largest.tied_least}.")
    for found in rows.values():
        if found.tied_least != found.least:
            words.append(f"Adding the tie cells moves the least state of {found.cell} at "
                         f"{study.at(found.corner)} from {found.least} to {found.tied_least}.")
    out += rst.paragraph(" ".join(words))

    out += rst.heading("Recommended tie state", "-")
    out += rst.paragraph(
        "The recommended tie state of a spare is its least tied state where every corner run agrees on it. "
        "Where the runs disagree, the least tied state of the hottest run is recommended, because a standby "
        "budget is set where leakage is largest. Of two runs at that temperature, the one whose least tied "
        "state draws more is taken.")
    found = list(rows.values())
    choices = [report.recommend(found, cell, study.temperatures) for cell in SPARES]
    out += rst.table(f"Recommended tie state, {study.cite(study.corners)}",
                     ["Cell", "Recommended", *(f"Least tied at {corner}" for corner in study.corners)],
                     [[choice.cell, choice.state, *(choice.by_corner[corner] for corner in study.corners)]
                   for choice in choices])
    out += rst.paragraph(" ".join(_recommendation_words(study, choices)))

    out += rst.heading("Recommended spare", "-")
    out += rst.paragraph(
        "The spares are ranked by their standby power in the recommended tie state, tie cells included, at the "
        "run on which the recommendation rests. The rival of least power is the recommended spare.")
    ranked = report.ranking(found, study.temperatures, SPARES)
    out += rst.table(f"Spares by tied standby power in the recommended state, {study.cite(study.corners)}",
                     ["Rank", "Cell", "State", "Run", "Tied (pW)"],
                     [[str(rank), cell, choice.state, study.at(choice.basis), builders.number(power)]
                      for rank, (power, cell, choice) in enumerate(ranked, start=1)])
    best = report.recommended_spare(found, study.temperatures)
    power, _, choice = next(entry for entry in ranked if entry[1] == best)
    kit_power, kit_cell, kit_choice = next(entry for entry in ranked if entry[1] in KIT_CELLS)
    out += rst.paragraph(
        f"{best} is the recommended spare. Tied in {choice.state}, it draws {builders.number(power)} pW at "
        f"{study.at(choice.basis)}, where the kit's best spare, {kit_cell} tied in {kit_choice.state}, draws "
        f"{builders.number(kit_power)} pW at {study.at(kit_choice.basis)}.")
    return out


def _recommendation_words(study, choices):
    """A sentence for each group of spares whose corner runs agree alike or disagree alike."""
    keys = {choice.cell: (choice.agreed, choice.state, choice.basis,
                          tuple(choice.by_corner[corner] for corner in study.corners)) for choice in choices}
    words = []
    for (agreed, state, basis, labels), cells in builders.grouped(keys).items():
        if agreed:
            words.append(f"Every corner run gives {state} as the least tied state of {rst.joined(cells)}.")
            continue
        words.append(f"The corner runs disagree for {rst.joined(cells)}, with a least tied state of "
                     f"{builders.by_corner(study, labels)}.")
        words.append(f"State {state} is recommended for {'them' if len(cells) > 1 else 'it'}, the least tied state at "
                     f"{study.at(basis)}.")
    return words


def _area(study):
    out = rst.heading("Area", "=")
    out += rst.paragraph("The area of a cell is the size in its LEF, width times height. A tied spare adds one or "
                         "two tie cells.")
    cells = (*SPARES, INVERTER, TIES["1"], TIES["0"])
    out += rst.table(f"Area in um², {study.cite(study.corners)}", ["Cell", "Area (um²)"],
                     [[cell, f"{study.whole(cell, 'area'):.4f}"] for cell in cells])
    return out


def _input_capacitance(study):
    figures = study.figures
    out = rst.heading("Input capacitance", "=")
    out += rst.paragraph(
        f"The input capacitance of {' and of '.join(INPUTS)} is the charge drawn from the input's source over one "
        f"rise and one fall, with the other input high and {LOAD_COUNT} {INVERTER} inputs on Y, divided by twice "
        f"the swing. {INVERTER}'s input A is measured in the same way. The section \"Sizing: Making NAND2 as "
        f"Strong as an Inverter\" of The CMOS NAND gate gives 4/3 as the ratio for a NAND2 sized to drive like "
        f"the inverter, and each input's ratio to {INVERTER}'s is printed beside it. The ratio is compared, "
        f"not gated.")
    body = []
    for cell in SPARES:
        for corner in DRIVE_CORNERS:
            get = lambda figure: figures.get(cell, corner, WHOLE, figure)
            body.append([cell, corner, f"{get('cin_a'):.2f}", f"{get('cin_b'):.2f}",
                         f"{figures.get(INVERTER, corner, WHOLE, 'cin_a'):.2f}", f"{get('cin_ratio_a'):.3f}",
                         f"{get('cin_ratio_b'):.3f}", f"{SIZING_RATIO:.3f} (4/3)"])
    out += rst.table(f"Input capacitance in fF, {study.cite(DRIVE_CORNERS)}",
                     ["Cell", "Corner", "A (fF)", "B (fF)", f"{INVERTER} A (fF)", "Ratio of A", "Ratio of B",
                   "Sizing ratio"], body)
    return out


def _delay(study):
    figures = study.figures
    out = rst.heading("Delay", "=")
    out += rst.paragraph(
        f"The delay of an arc is the time from 50 % of the input to 50 % of Y, with the input ramped across the "
        f"supply in {SLEW_NS * 1e3:.1f} ps from 20 to 80 %, the other input high, and {LOAD_COUNT} {INVERTER} "
        f"inputs on Y. Rise and fall name the edge of Y.")
    arcs = [(net, edge) for net in INPUTS for edge in ("rise", "fall")]
    body = [[cell, corner, *(f"{figures.get(cell, corner, WHOLE, f'delay_{net.lower()}_{edge}'):.1f}"
                             for net, edge in arcs)]
            for cell in SPARES for corner in DRIVE_CORNERS]
    out += rst.table(f"Delay with {LOAD_COUNT} {INVERTER} loads in ps, {study.cite(DRIVE_CORNERS)}",
                     ["Cell", "Corner", *(f"{net} to Y {edge} (ps)" for net, edge in arcs)], body)
    return out


def _stack(study, rows):
    figures = study.figures
    out = rst.heading("Stack order", "=")
    out += rst.paragraph(
        f"The pull-down current i_pd of a state is the current out of VSS less the current that the high "
        f"inputs feed into the cell. The stack order holds where i_pd in 00 is below i_pd in 01 and below i_pd "
        f"in 10. The stack-node voltage v_n1 is the voltage of the node between the two series NMOS.")
    body = [[cell, corner, *(builders.number(rows[(cell, corner)].pull_downs[label]) for label in STATES),
             "holds" if rows[(cell, corner)].stack else "broken"]
            for cell in SPARES for corner in study.corners]
    out += rst.table(f"Pull-down current i_pd in pA, {study.cite(study.corners)}",
                     ["Cell", "Corner", *STATES, "Stack order"], body)
    body = [[cell, corner, *(f"{value:.1f}" for value in figures.states(cell, corner, "v_n1").values())]
            for cell in SPARES for corner in study.corners]
    out += rst.table(f"Stack-node voltage v_n1 in mV, {study.cite(study.corners)}", ["Cell", "Corner", *STATES],
                     body)

    broken = [found for found in rows.values() if not found.stack]
    if broken:
        words = (f"The stack order is broken for "
                 f"{rst.joined(f'{found.cell} at {found.corner}' for found in broken)}.")
    else:
        words = "The stack order holds for every spare at every corner run."
    low = [figures.get(cell, corner, STATES[0], "v_n1") for cell in SPARES for corner in study.corners]
    words += (f" In state {STATES[0]}, v_n1 lies between {min(low):.1f} and {max(low):.1f} mV over "
              f"all spares and corner runs.")
    out += rst.paragraph(words)
    return out


def _tail(study):
    figures = study.figures
    out = rst.heading("Operating point against the transient tail", "=")
    longer = rst.joined(f"{stop:g}" for stop in TAIL_STOPS_US[1:])
    out += rst.paragraph(
        f"Each state is also entered from its complement in a transient run, and its standby power is averaged "
        f"over the last {TAIL_SHARE * 100:g} % of the run. The run lasts {TAIL_STOPS_US[0]:g} us and is lengthened in "
        f"turn to {longer} us until the change across that window is within {TAIL_SLOPE * 100:g} % of its mean, and "
        f"a tail that is not flat at the last length stops the study. op_tran_pct is the difference "
        f"between the operating point and this tail as a percentage of the tail, and the specification limits "
        f"it to {OP_TRAN_LIMIT_PCT:g} %.")
    body, greatest = [], []
    for cell in SPARES:
        for corner in study.corners:
            shares = figures.states(cell, corner, "op_tran_pct")
            label = worst_state(shares)
            longest = max(figures.states(cell, corner, "tail_length").values())
            within = shares[label] <= OP_TRAN_LIMIT_PCT
            greatest.append((shares[label], cell, corner, label, within))
            body.append([cell, corner, builders.percent(shares[label]), label, f"{longest:g}", "yes" if within else "no"])
    out += rst.table(f"Greatest op_tran_pct over the states, {study.cite(study.corners)}",
                     ["Cell", "Corner", "op_tran_pct (%)", "State", "Longest tail run (us)",
                   f"Within {OP_TRAN_LIMIT_PCT:g} %"], body)
    over = [item for item in greatest if not item[4]]
    share, cell, corner, label, _ = selection.greatest(greatest, key=lambda item: item[0])
    if over:
        words = (f"op_tran_pct is over the limit for "
                 f"{rst.joined(f'{item[1]} at {item[2]} in {item[3]}' for item in over)}.")
    else:
        words = "op_tran_pct is within the limit for every spare at every corner run."
    words += f" The greatest is {share:.2f} %, for {cell} at {study.at(corner)} in state {label}."
    out += rst.paragraph(words)

    out += rst.paragraph(f"The pull-down current is compared with its own tail, i_pd_tail, at {TAIL_CORNER} in state "
                         f"{TAIL_STATE}.")
    body, differences = [], []
    for cell in SPARES:
        point = figures.get(cell, TAIL_CORNER, TAIL_STATE, "i_pd")
        tail = figures.get(cell, TAIL_CORNER, TAIL_STATE, "i_pd_tail")
        difference = (point - tail) / tail * 100
        differences.append((abs(difference), cell, difference))
        body.append([cell, builders.number(point), builders.number(tail), builders.percent(difference)])
    out += rst.table(f"i_pd against i_pd_tail at {study.at(TAIL_CORNER)} in state {TAIL_STATE}, "
                     f"{study.cite([TAIL_CORNER])}",
                     ["Cell", "i_pd (pA)", "i_pd_tail (pA)", "Difference (%)"], body)
    size, cell, difference = selection.greatest(differences, key=lambda item: item[0])
    if size < builders.SHOWN_PCT:
        out += rst.paragraph(f"Every difference is below {builders.SHOWN_PCT:g} %.")
    else:
        out += rst.paragraph(f"The largest difference is {difference:.2f} %, for {cell}.")
    return out


def _kit(study, kit):
    figures = study.figures
    out = rst.heading("The kit's Liberty", "=")
    out += rst.paragraph(
        f"{rst.joined(KIT_CELLS)} at {study.at(KIT_CORNER)} are set beside the leakage_power of the same states in the "
        f"kit's {KIT_LIBERTY}, each state read from its when condition. The difference is the bench less the "
        f"Liberty, in pW and as a percentage of the Liberty. It is compared, not gated.")
    body, differences, leasts = [], [], []
    for cell in KIT_CELLS:
        if cell not in kit:
            raise StudyError(f"the kit's leakage has no {cell}")
        missing = [label for label in STATES if label not in kit[cell]]
        if missing:
            raise StudyError(f"the kit's leakage of {cell} has no state {', '.join(missing)}")
        bench = figures.states(cell, KIT_CORNER, "p")
        for label in STATES:
            difference = bench[label] - kit[cell][label]
            share = difference / kit[cell][label] * 100
            differences.append((difference, share))
            body.append([cell, label, builders.number(bench[label]), builders.number(kit[cell][label]), builders.number(difference),
                         f"{share:.1f}"])
        leasts.append((cell, least_state(bench), least_state(kit[cell])))
    out += rst.table(f"Standby power at {study.at(KIT_CORNER)} against {KIT_LIBERTY}, {study.cite([KIT_CORNER])}",
                     ["Cell", "State", "Bench (pW)", "Liberty (pW)", "Difference (pW)", "Difference (%)"], body)

    below = [item for item in differences if item[0] < 0]
    above = [item for item in differences if item[0] > 0]
    count = len(differences)
    if len(below) == count or len(above) == count:
        side = "below" if below else "above"
        magnitudes = sorted(abs(difference) for difference, _ in differences)
        shares = sorted(abs(share) for _, share in differences)
        words = (f"The bench is {side} the Liberty in all {count} states, by {builders.number(magnitudes[0])} to "
                 f"{builders.number(magnitudes[-1])} pW or {shares[0]:.1f} to {shares[-1]:.1f} %.")
    else:
        words = (f"The bench is below the Liberty in {len(below)} of {count} states and above it in "
                 f"{len(above)}.")
    for (bench, book), cells in builders.grouped({cell: (bench, book) for cell, bench, book in leasts}).items():
        if bench == book:
            words += f" The bench and the Liberty both give {bench} as the least state of {rst.joined(cells)}."
        else:
            words += f" The least state of {rst.joined(cells)} is {bench} on the bench and {book} in the Liberty."
    out += rst.paragraph(words)
    return out


def plot(figures, temperatures, notes, rival):
    """The SVG of one rival's standby power by state beside the kit's cells, a panel for each corner run."""
    study = _runs(figures, temperatures, notes)
    cells = (rival, *KIT_SPARES)
    powers = {(cell, corner): figures.states(cell, corner, "p") for cell in cells for corner in study.corners}
    values = [value for states in powers.values() for value in states.values()]
    low, high = builders.decades(values, f"{figures.path}: a standby power of {rival} or the kit's cells")

    def y(value):
        return TOP + PLOT_H - (math.log10(value) - low) / (high - low) * PLOT_H

    group_w = len(cells) * BAR_W
    panel_w = 2 * PANEL_PAD + len(STATES) * group_w + (len(STATES) - 1) * GROUP_GAP
    count = len(study.corners)
    width = LEFT + count * panel_w + (count - 1) * PANEL_GAP + RIGHT
    height = TOP + PLOT_H + BOTTOM
    comment = study.comment.replace("--", "- -")
    out = [f"<!-- {comment} -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="10">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<text x="{width / 2:g}" y="22" text-anchor="middle" font-size="14">Standby power of {escape(rival)} '
           f'and the kit\'s NAND2s by input state</text>',
           f'<text x="{width / 2:g}" y="40" text-anchor="middle">log scale, a panel for each corner run in order '
           f'of temperature</text>']

    # legend
    x = LEFT
    for cell, colour in zip(cells, COLOURS):
        out.append(f'<rect x="{x}" y="50" width="10" height="10" fill="{colour}"/>')
        out.append(f'<text x="{x + 14}" y="59">{escape(cell)}</text>')
        x += 14 + 7 * len(cell) + 24

    for index, corner in enumerate(study.corners):
        left = LEFT + index * (panel_w + PANEL_GAP)
        out.append(f'<text x="{left + panel_w / 2:g}" y="{TOP - 8}" text-anchor="middle" font-size="11">'
                   f'{escape(corner)}, {builders.celsius(study.temperatures[corner])}</text>')
        for tick in builders.ticks(low, high):
            level = y(float(tick))
            out.append(f'<line x1="{left}" y1="{level:.1f}" x2="{left + panel_w}" y2="{level:.1f}" '
                       f'stroke="{GRID}" stroke-width="0.5"/>')
        for number, label in enumerate(STATES):
            start = left + PANEL_PAD + number * (group_w + GROUP_GAP)
            for place, (cell, colour) in enumerate(zip(cells, COLOURS)):
                value = powers[(cell, corner)][label]
                top = y(value)
                out.append(f'<rect x="{start + place * BAR_W}" y="{top:.1f}" width="{BAR_W}" '
                           f'height="{TOP + PLOT_H - top:.1f}" fill="{colour}"><title>{escape(cell)} at '
                           f'{escape(corner)}, state {label}: {builders.number(value)} pW</title></rect>')
            out.append(f'<text x="{start + group_w / 2:g}" y="{TOP + PLOT_H + 14}" text-anchor="middle">'
                       f'{label}</text>')
        out.append(f'<rect x="{left}" y="{TOP}" width="{panel_w}" height="{PLOT_H}" fill="none" stroke="black" '
                   f'stroke-width="0.5"/>')

    for tick in builders.ticks(low, high):
        level = y(float(tick))
        out.append(f'<line x1="{LEFT - 4}" y1="{level:.1f}" x2="{LEFT}" y2="{level:.1f}" stroke="black"/>')
        out.append(f'<text x="{LEFT - 6}" y="{level + 3.5:.1f}" text-anchor="end">{tick.normalize():f}</text>')
    out.append(f'<text x="{(LEFT + width - RIGHT) / 2:g}" y="{TOP + PLOT_H + 36}" text-anchor="middle" '
               f'font-size="12">input state, {" then ".join(INPUTS)}</text>')
    out.append(f'<g transform="translate({LEFT - 48} {TOP + PLOT_H / 2:g}) rotate(-90)">'
               f'<text text-anchor="middle" font-size="12">standby power (pW)</text></g>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def texts(figures, temperatures, notes, kit, rst_path, plot_folder):
    """{path: text} of the datasheet and its plots; every text is made before any is returned."""
    rst_path, plot_folder = Path(rst_path), Path(plot_folder)
    folder = os.path.relpath(plot_folder, rst_path.parent)
    made = {rst_path: text(figures, temperatures, notes, kit, folder)}
    for rival in RIVALS:
        made[plot_folder / plot_name(rival)] = plot(figures, temperatures, notes, rival)
    return made


def write(figures, temperatures, notes, kit, rst_path, plot_folder):
    """Write the datasheet and its plots; nothing is written unless every text could be made."""
    for path, content in texts(figures, temperatures, notes, kit, rst_path, plot_folder).items():
        try:
            write_atomic(path, lambda temporary, content=content: Path(temporary).write_text(content,
                                                                                            encoding="utf-8"))
        except OSError as error:
            raise StudyError(f"{path}: cannot write: {error.strerror}") from None

import argparse
import math
import sys
from pathlib import Path

from efidle import rowbench, rst
from efidle.block import CORNERS, KIT_FILL_FOLDER, LIBRARIES, WORK, BlockError, fillers, flow, plan, standby
from efidle.tech import ROOT, read_text, write_text

GENERATOR = "make block-doc (python -m efidle.block.report)"
FLOW_FIGURES = {
    "instances": ("Instances in the final database", "{:.0f}"),
    "logic_instances": ("Logic from synthesis and the flow", "{:.0f}"),
    "spare_instances": ("Inserted spares and their ties", "{:.0f}"),
    "fill_cells": ("Fill and decap cells", "{:.0f}"),
    "flow_ties": ("efidle ties inserted by the flow for constants", "{:.0f}"),
    "utilisation_pct": ("Utilisation in % of the core", "{:.1f}"),
    "setup_slack_ns": ("Worst setup slack at tt in ns", "{:.3f}"),
    "route_violations": ("Violations after detailed routing", "{:.0f}"),
    "wall_s": ("Wall time of the efidle-filled flow in s", "{:.0f}"),
    f"{flow.KIT_FILL}_setup_slack_ns": ("Worst setup slack at tt of the kit-filled block in ns", "{:.3f}"),
    f"{flow.KIT_FILL}_route_violations": ("Violations after detailed routing in the kit-filled block", "{:.0f}"),
    f"{flow.KIT_FILL}_wall_s": ("Wall time of the kit-filled flow in s", "{:.0f}"),
}
TABLES = ("standby", "flow", "fillers")


def _pw(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def masters(row):
    """The master of a table row, or the kit cells of a cluster's row as a list."""
    return ", ".join(row.master.split("+"))


def spare_rows(table, corner):
    """One row for each spare: its efidle cell and state, the kit's, and each with its ties, in pW. The kit's
    counterpart of a cluster is its cluster row, the kit cells that the cluster's record expanded into."""
    rows = []
    efidle = {item: row for (set_name, at, item), row in table.items()
              if set_name == "efidle" and at == corner and item not in standby.SUMMARIES}
    kit = {item: row for (set_name, at, item), row in table.items()
           if set_name == "kit" and at == corner and item not in standby.SUMMARIES}
    cluster = table.get(("kit", corner, standby.CLUSTER))
    spares = [item for item, row in efidle.items() if row.spare == item]
    for spare in spares:
        counterpart = kit.get(spare)
        if counterpart is None and cluster is not None and cluster.spare == spare:
            counterpart = cluster
        if counterpart is None:
            raise BlockError(f"no kit row for {spare} at {corner}")
        mine = sum(row.leakage_pw for row in efidle.values() if row.spare == spare)
        theirs = sum(row.leakage_pw for row in kit.values() if row.spare == spare)
        rows.append([f"``{spare}``", efidle[spare].master, efidle[spare].state or "-", _pw(mine),
                     masters(counterpart), counterpart.state or "-", _pw(theirs), _pw(theirs - mine)])
    return rows


def cluster_cells(libraries=LIBRARIES):
    """The cluster cells of the library's typical Liberty, of which the spare plan holds one each."""
    return sorted(name for name, cell in plan.read_cells(libraries[CORNERS[0]]).items() if cell.kind == "cluster")


def cluster_rows(table, libraries=LIBRARIES):
    """{corner: (efidle row, kit row)} of the spare cluster, or {} where the run's plan held none.

    A table without cluster rows fails where the library holds a cluster cell, because the plan of that library
    holds it and the table comes from an older run."""
    if not any(item == standby.CLUSTER for _, _, item in table):
        held = cluster_cells(libraries)
        if held:
            raise BlockError(f"the standby table has no {standby.CLUSTER} row, where the library holds the cluster "
                             f"{rst.joined(held)}; the table comes from a block run without it")
        return {}
    found = {}
    for corner in CORNERS:
        mine, theirs = (table_row(table, set_name, corner, standby.CLUSTER) for set_name in ("efidle", "kit"))
        if mine.spare != theirs.spare:
            raise BlockError(f"the cluster rows at {corner} name {mine.spare} in the efidle set and {theirs.spare} in "
                             f"the kit's")
        found[corner] = (mine, theirs)
    return found


def cluster_words(rows):
    """The cluster's charge against the kit's cluster at each corner."""
    parts, master = [], None
    for corner, (mine, theirs) in rows.items():
        mine_pw = _charged(mine, f"the efidle cluster at {corner}")
        theirs_pw = _charged(theirs, f"the kit's cluster at {corner}")
        master = mine.master
        if mine_pw == theirs_pw:
            parts.append(f"as much as the kit's cluster at {corner}")
        else:
            parts.append(f"{_pw(abs(theirs_pw - mine_pw))} pW {'less' if mine_pw < theirs_pw else 'more'} than the "
                         f"kit's cluster at {corner}")
    return f"{master} is charged {rst.joined(parts)}."


def table_row(table, set_name, corner, item, kind="set"):
    key = (set_name, corner, item)
    if key not in table:
        raise BlockError(f"no {item} row of the {set_name} {kind} at {corner}")
    return table[key]


def total(table, set_name, corner, item):
    return table_row(table, set_name, corner, item).leakage_pw


def held_words(figures):
    """What the flow's own constants hold, from the run's held:TIE:MASTER:PIN rows."""
    held = {}
    for name, count in figures.items():
        if name.startswith(f"{flow.HELD}:"):
            fields = name.split(":")
            if len(fields) != 4:
                raise BlockError(f"cannot read the flow figure {name}")
            held.setdefault(fields[1], []).append((int(count), fields[2], fields[3]))
    if not held:
        return "The flow's own tie insertion placed no tie cell in this run."
    words = []
    for tie, loads in sorted(held.items()):
        pins = rst.joined(f"{count} {pin} input{'s' if count > 1 else ''} of {master}"
                          for count, master, pin in sorted(loads, key=lambda load: load[1:]))
        words.append(f"{tie} holds {pins}")
    return f"In the final netlist of this run, the flow's own tie insertion placed ties where {'; '.join(words)}."


def fill_words(table):
    """The shares of the Clock group and of the fill and decap cells in the block's total, from the run."""
    shares = []
    for corner in CORNERS:
        block = total(table, "efidle", corner, standby.BLOCK)
        clock = total(table, "efidle", corner, standby.CLOCK)
        fill = total(table, "efidle", corner, standby.FILL)
        shares.append((corner, 100 * clock / block, 100 * fill / block, fill <= clock and fill > block - clock))
    words = (f"With the efidle set, OpenSTA's Clock group holds "
             f"{rst.joined(f'{clock:.0f} % of the block total at {corner}' for corner, clock, _, _ in shares)}. "
             f"The placed fill and decap cells give "
             f"{rst.joined(f'{fill:.0f} % at {corner}' for corner, _, fill, _ in shares)} by their Liberty "
             f"leakage")
    if all(inside for *_, inside in shares):
        words += ", more than the block holds outside the Clock group, so OpenSTA files them under it."
    else:
        words += "."
    return words


def antenna_row(table, corner):
    """The item name and row of the efidle set's antenna at a corner, the one inserted instance that no tie
    holds."""
    found = [(item, row) for (set_name, at, item), row in table.items()
             if set_name == "efidle" and at == corner and item not in standby.SUMMARIES and not row.state]
    if len(found) != 1:
        raise BlockError(f"the efidle set at {corner} has {len(found)} rows without a tied state, where the "
                         f"antenna's row is expected alone")
    return found[0]


def antenna_cells(table, libraries=LIBRARIES):
    """{corner: {name: plan.Cell}} of the efidle antenna's master, read from that corner's Liberty file."""
    return {corner: plan.read_cells(libraries[corner], [antenna_row(table, corner)[1].master])
            for corner in CORNERS}


def _charged(row, what):
    if not math.isfinite(row.leakage_pw) or row.leakage_pw <= 0:
        raise BlockError(f"{what} is charged {row.leakage_pw} pW, where a positive figure is expected")
    return row.leakage_pw


def antenna_share_words(table, cells):
    """What OpenSTA charged the efidle antenna as a share of its Liberty leakage with its input high, by corner.

    cells: {corner: {name: plan.Cell}}, read by the project's own Liberty reader."""
    shares, master, pin = [], None, None
    for corner in CORNERS:
        item, row = antenna_row(table, corner)
        if row.master not in cells[corner]:
            raise BlockError(f"no Liberty cell {row.master} at {corner}")
        cell = cells[corner][row.master]
        if len(cell.inputs) != 1:
            raise BlockError(f"{cell.name} at {corner} has {len(cell.inputs)} inputs, where an antenna cell has one")
        high = standby.state_leakage(cell, "1")
        if not math.isfinite(high) or high <= 0:
            raise BlockError(f"{cell.name} at {corner} leaks {high} pW with {cell.inputs[0]} high by its Liberty "
                             f"file, where a positive figure is expected")
        shares.append((corner, f"{_charged(row, f'{item} at {corner}') / high:.2f}"))
        master, pin = row.master, cell.inputs[0]
    if len({share for _, share in shares}) == 1:
        places = rst.joined(f"at {corner}" for corner, _ in shares)
        return f"{master} is charged {shares[0][1]} of its leakage with {pin} high {places}"
    first, *rest = shares
    return (f"{master} is charged " + rst.joined([f"{first[1]} of its leakage with {pin} high at {first[0]}",
                                                   *(f"{share} at {corner}" for corner, share in rest)]))


def antenna_saving_words(table):
    """Whether the efidle antenna's charge above the kit's outweighs what the rest of the efidle set saves
    against the kit's set, at each corner."""
    excesses, savings, over, under = [], [], [], []
    previous = None
    for corner in CORNERS:
        item, mine = antenna_row(table, corner)
        mine_pw = _charged(mine, f"{item} of the efidle set at {corner}")
        theirs_pw = _charged(table_row(table, "kit", corner, item), f"{item} of the kit set at {corner}")
        excess = mine_pw - theirs_pw
        saving = (total(table, "kit", corner, standby.SPARES) - theirs_pw) - \
            (total(table, "efidle", corner, standby.SPARES) - mine_pw)
        excesses.append(f"{_pw(abs(excess))} pW {'more' if excess >= 0 else 'less'} at {corner}")

        # the verb is written again only where it changes
        verb = "saves" if saving >= 0 else "costs"
        savings.append(f"{'' if verb == previous else verb + ' '}{_pw(abs(saving))} pW at {corner}")
        previous = verb
        (over if excess > saving else under).append(f"at {corner}")
    words = (f"Against the kit's set, the efidle antenna is charged {rst.joined(excesses)}, and the rest of the "
             f"efidle set {rst.joined(savings)}.")
    if not under:
        return f"{words} The antenna's charge outweighs that saving {rst.joined(over)}."
    if not over:
        return f"{words} The antenna's charge does not outweigh that saving at any corner."
    return f"{words} The antenna's charge outweighs that saving {rst.joined(over)} but not {rst.joined(under)}."


def filler_value(table, fill_set, corner, item):
    return table_row(table, fill_set, corner, item, "fill set")


def filler_counts(table, fill_set):
    """{master: instances} of one fill set, the same at every corner."""
    found = None
    for corner in CORNERS:
        counts = fillers.counts(table, fill_set, corner)
        if not counts:
            raise BlockError(f"no instance counts of the {fill_set} fill set at {corner}")
        if found is not None and counts != found:
            raise BlockError(f"the instance counts of the {fill_set} fill set differ between corners")
        found = counts
    return found


def filler_rows(table):
    """One row for each fill set at each corner: the block, its fill and decap cells, their share, and the
    decap capacitance."""
    rows = []
    for corner in CORNERS:
        for fill_set in fillers.FILL_SETS:
            block = filler_value(table, fill_set, corner, fillers.BLOCK)
            fill = filler_value(table, fill_set, corner, fillers.FILLERS)
            decap = filler_value(table, fill_set, corner, fillers.DECAP)
            share = f"{100 * fill / block:.0f}" if block > 0 else "-"
            rows.append([corner, fill_set, f"{block / 1000:.1f}", f"{fill / 1000:.1f}", share, f"{decap / 1000:.2f}"])
    return rows


def master_rows(table):
    """One row for each fill cell of each fill set: its instances and, for a decap, its capacitance."""
    rows = []
    for fill_set in fillers.FILL_SETS:
        for master, count in filler_counts(table, fill_set).items():
            caps = [fillers.capacitance(table, fill_set, corner, master) for corner in CORNERS]
            rows.append([fill_set, master, str(count), *("-" if cap is None else f"{cap:.1f}" for cap in caps)])
    return rows


def comparison_words(table):
    """The standby power and decap capacitance of the efidle-filled block against the kit-filled one's."""
    words = []
    for corner in CORNERS:
        mine, theirs = (filler_value(table, fill_set, corner, fillers.BLOCK) for fill_set in fillers.FILL_SETS)
        mine_ff, theirs_ff = (filler_value(table, fill_set, corner, fillers.DECAP) for fill_set in fillers.FILL_SETS)
        if theirs <= 0 or theirs_ff <= 0:
            raise BlockError(f"the kit-filled block at {corner} has no standby power or no decap capacitance")
        if mine == theirs:
            leaks = "as much as the kit-filled one"
        else:
            leaks = f"{abs(theirs - mine) / 1000:.1f} nW {'less' if mine < theirs else 'more'} than the kit-filled one"
        words.append(f"At {corner}, the efidle-filled block leaks {leaks}, {100 * mine / theirs:.0f} % of its "
                     f"standby power, and holds {100 * mine_ff / theirs_ff:.0f} % of its decap capacitance.")
    return " ".join(words)


def cluster_section(clusters):
    """The spare cluster beside the kit's cluster built from its record, at each corner."""
    out = rst.heading("Spare cluster", "-")
    mine, theirs = next(iter(clusters.values()))
    kit = theirs.master.split("+")
    out += rst.paragraph(f"""
        {mine.master} holds a NAND2 of the recommended spare's devices, an inverter and one tie of each level.
        Its record holds the NAND2's inputs in the datasheet's recommended state of the recommended spare and
        the inverter's input at its level of least leakage in the slow Liberty with those held. The ties are
        inside the cell, so its figure is that of the cell alone. The kit's cluster is {rst.joined(kit)}, whose
        NAND2 and inverter are held at the same levels by the two kit ties. Both ties are placed whether or not
        an input takes them, because the cluster always holds both, and the kit's figure is the sum of its
        instances. {cluster_words(clusters)}""")
    rows = []
    for corner, (mine, theirs) in clusters.items():
        rows.append([corner, mine.master, mine.state, _pw(mine.leakage_pw), masters(theirs), theirs.state,
                     _pw(theirs.leakage_pw), f"{100 * mine.leakage_pw / theirs.leakage_pw:.0f}"])
    out += rst.table("Spare cluster beside the kit's cluster in pW",
                     ["Corner", "efidle cell", "State", "efidle", "Kit cells", "State", "Kit", "efidle of kit (%)"],
                     rows)
    return out


def text(table, standby_note, figures, flow_note, filler_table, filler_note, generator=GENERATOR,
         libraries=LIBRARIES):
    title = "Routed block counter8"
    clusters = cluster_rows(table, libraries)
    out = [f".. generated by {generator} from the run: {standby_note}", "", "=" * len(title), title,
           "=" * len(title), ""]

    out += rst.heading("Design", "=")
    out += rst.paragraph("""
        counter8 is an 8-bit synchronous counter that carries one spare of every efidle cell, so that the
        library's cells are placed, routed and signed off beside the kit's cells in a real block. Yosys maps the
        counter onto sg13g2_stdcell alone, because every efidle cell is in DONT_USE_CELLS, and
        OpenROAD-flow-scripts places and routes it on the ihp-sg13g2 platform. The sources are in
        block/counter8 and the spare-insertion script is block/spares.tcl.""")
    out += rst.table("Ports of counter8", ["Port", "Direction", "Function"], [
        ["clk", "input", "clock, rising edge"],
        ["rst", "input", "synchronous reset to zero"],
        ["en", "input", "count enable"],
        ["count[7:0]", "output", "count"],
        ["carry", "output", "high while en is high and the count is 255"],
    ])
    out += rst.paragraph("""
        The die is 130 by 130 um, a size at which the platform's TopMetal1 power straps fit, and the clock
        period is 5 ns. The efidle views enter the flow as LEF from lef/, GDS from build/gds and Liberty from
        lib/. The platform's config.mk sets the tie cells of the flow's own tie insertion unconditionally, so
        efi_tiehi_1 and efi_tielo_1 are named on the make command line. The rows are filled with efidle's fill
        and decap cells.""")

    out += rst.heading("Spare insertion", "=")
    out += rst.paragraph("""
        The script runs before the floorplan and reads a spare plan that python -m efidle.block writes from the
        library's Liberty file, one record a line. Each logic cell gets one spare whose inputs are held by efidle
        tie cells, one tie instance for each level, and whose output is left open. Its state is the one that
        doc/datasheet.rst recommends where the leakage study ranks the cell, and otherwise the state of least
        leakage with its ties in the slow Liberty, because a standby budget is set where leakage is largest.
        One efi_tiehi_1 and one efi_tielo_1 are added with open outputs as ECO constants. One efi_ant_1 is
        placed, dont_touch, with its input A on the counter's input en, the net that SPARE_ANTENNA_NET names,
        because the flow inserts its own platform diode only where it finds an antenna violation and sign-off's
        routed check needs every row cell in the block. Every inserted instance and net is dont_touch, because
        the floorplan step's eliminate_dead_logic removes logic with no load, and every inserted instance is
        joined to VDD and VSS by the script, because the power grid's global_connect skips dont_touch instances.
        A plan that names a master the libraries do not hold, an input the cell lacks, or an input twice or not
        at all is refused before the database is changed.""")
    out += rst.paragraph("""
        A cluster cell, which has logic outputs and tie outputs, gets one instance whose inputs are joined in block
        routing to its own tie pins, by a net named after the instance and the tie pin, so that an ECO takes a gate
        into use by a routing change alone. A tie pin that no input takes is left open as an ECO constant. A
        cluster record that names an input the cell lacks, a pin that is no tie pin or a tie pin of the other
        level, or an input twice or not at all is refused before the database is changed.""")
    out += rst.table("Records of a spare plan", ["Record", "Inserts"], [
        ["``tie CELL PIN LEVEL``", "the tie cell of that level, and one spare of it with its output open"],
        ["``spare CELL PIN=LEVEL ...``", "one spare, each input on a new tie of its level"],
        ["``antenna CELL PIN``", "one antenna cell, its input on the net SPARE_ANTENNA_NET"],
        ["``cluster CELL PIN=LEVEL:TIE ...``", "one cluster, each input on the net of its own tie pin TIE, whose "
                                               "Liberty function is that level"],
        ["``as=NAME``", "the instance name in place of spare_CELL"],
        ["``ties=GROUP``", "on a spare record, its inputs on the outputs of the tie records GROUP_tiehi and "
                           "GROUP_tielo above it, in place of ties of its own"],
    ])

    out += rst.heading("Flow", "=")
    out += rst.paragraph(f"""
        The figures below are those of the efidle-filled block, followed by the slack, violations and wall time
        of the same block filled with the kit's cells. The two flows run at once and share the cores. The
        figures come from the run: {flow_note}.""")
    out += rst.table("Flow figures", ["Figure", "Value"],
                     [[label, form.format(figures[name])] for name, (label, form) in FLOW_FIGURES.items()])
    out += rst.paragraph(held_words(figures))
    out += rst.paragraph("""
        The final database and GDS are the block of sign-off's routed check, which runs the kit's DRC and LVS on
        it. The flow's own make lvs is not used.""")

    out += rst.heading("Standby power of the spares", "=")
    out += rst.paragraph(f"""
        OpenSTA reads the final database with the kit's and efidle's Liberty files of one corner, in an
        OpenROAD process of its own for each corner, and the leakage column of report_power gives each inserted
        instance and the block as a whole. One process with both corners defined would charge a cell without
        leakage_power groups, such as the kit's ties and every fill and decap cell, the typical
        cell_leakage_power at ss.
        OpenSTA propagates the tie cells' constants, so each spare is charged the leakage of its tied state.
        The kit's spare set is measured in the same process, after the efidle spares are taken out of the
        database in memory and the same set is inserted from sg13g2_inv_1, sg13g2_nand2_1, sg13g2_tiehi and
        sg13g2_tielo under the same names. Each kit cell has the function of the efidle cell it stands for and
        is wired the same way, each input held at the level of the efidle input in the same place. The block
        step counts the outputs of both sets by truth table, a tie by its constant, and fails where the counts
        differ. The figures come from the run: {standby_note}.""")

    out += rst.heading("Recommended spare", "-")
    rows, chosen = [], None
    for corner in CORNERS:
        mine, theirs = table_row(table, "efidle", corner, standby.RECOMMENDED), \
            table_row(table, "kit", corner, standby.RECOMMENDED)
        chosen = mine
        rows.append([corner, mine.master, mine.state, _pw(mine.leakage_pw), theirs.master, theirs.state,
                     _pw(theirs.leakage_pw), f"{100 * mine.leakage_pw / theirs.leakage_pw:.0f}"])
    out += rst.paragraph(f"""
        The datasheet recommends {chosen.master} as the spare NAND2 that leaks least in its recommended tie
        state at the hottest corner run. The table sets it, with the efidle tie that holds it, beside the
        kit's counterpart in the block, each charged by OpenSTA as placed.""")
    out += rst.table("Recommended spare with its ties in pW",
                     ["Corner", "efidle cell", "State", "efidle", "Kit cell", "State", "Kit", "efidle of kit (%)"],
                     rows)

    if clusters:
        out += cluster_section(clusters)

    out += rst.heading("Routing set", "-")
    out += rst.paragraph("""
        The routing set holds one spare of every efidle cell, so that each cell is placed, routed and charged
        its tied state in the block. It is not a ranking, because it holds the rivals that the datasheet does
        not recommend.""")
    for corner in CORNERS:
        out += rst.table(f"Routing set at {corner} in pW, each spare with its ties",
                         ["Spare", "efidle cell", "State", "efidle", "Kit cell", "State", "Kit", "Saved"],
                         spare_rows(table, corner))
    rows = []
    for corner in CORNERS:
        mine, theirs = total(table, "efidle", corner, standby.SPARES), total(table, "kit", corner, standby.SPARES)
        rows.append([corner, _pw(mine), _pw(theirs), f"{100 * mine / theirs:.0f}",
                     f"{total(table, 'efidle', corner, standby.BLOCK) / 1000:.1f}",
                     f"{total(table, 'kit', corner, standby.BLOCK) / 1000:.1f}"])
    out += rst.table("Routing sets and block", ["Corner", "efidle set (pW)", "Kit set (pW)", "efidle of kit (%)",
                                                 "Block with efidle set (nW)", "Block with kit set (nW)"], rows)
    out += rst.paragraph(fill_words(table))
    out += rst.paragraph(f"""
        The block step holds the figure of each inserted instance of both sets to its Liberty leakage in its
        tied state, read by the project's own Liberty reader, within {100 * standby.LIBERTY_SHARE:g} % at every
        corner. It fails when a placed master has no Liberty cell, because OpenSTA charges such a master
        nothing and warns of nothing.""")
    out += rst.paragraph(f"""
        The antenna cell's input is the counter's input en, which nothing holds, so OpenSTA takes it at its
        default duty of 0.5. It leaves efi_ant_1's low state, whose leakage is zero, out of the share that
        the states cover and charges the cell's mean over that share, so
        {antenna_share_words(table, antenna_cells(table, libraries))}, and the block step holds it to that
        figure. That leakage is the reverse current of the kit's dantenna model, which sg13g2_antennanp draws as
        well in the same bench (doc/cells.rst). The kit's Liberty gives sg13g2_antennanp within 2 % of the
        current of the simulator's default gmin across three diodes, so the antenna row sets efidle's cell far
        above the kit's.
        {antenna_saving_words(table)}""")

    out += rst.heading("Fill and decap cells", "=")
    names = {fill_set: rst.joined(fillers.FILL_CELLS[fill_set]) for fill_set in fillers.FILL_SETS}
    out += rst.paragraph(f"""
        After routing, the flow fills every gap in the rows with the cells that FILL_CELLS names.
        block/counter8/config.mk names {names['efidle']}. The two fill cells hold no device and the two decaps
        are PMOS gate capacitors. The final database of the block filled with them is sign-off's routed block,
        so the block step fails when any of the four is missing from it. A second run of the same design with
        the same spare plan, in build/block/{KIT_FILL_FOLDER}, fills the rows with the platform's own set,
        {names['kit']}. That set is named on the make command line, because the design's config.mk sets
        FILL_CELLS.""")
    out += rst.paragraph(f"""
        Each run's final database is measured as the spares are, in one OpenROAD process for each corner. The
        block's standby power is the leakage column of the Total row. The fill and decap cells' figure is the
        sum of OpenSTA's leakage over their instances, and the block step holds it to the sum of their Liberty
        cell_leakage_power, read by the project's own Liberty reader, within
        {100 * standby.LIBERTY_SHARE:g} % at every corner. The decap capacitance is the count of each decap
        times its capacitance between the rails at that corner, from an AC run of its extracted netlist at
        {rowbench.FREQUENCY_HZ / 1e6:g} MHz. A fill cell adds none. The figures come from the run:
        {filler_note}.""")
    out += rst.table("Block with each fill set", ["Corner", "Fill set", "Block (nW)", "Fill and decap (nW)",
                                                  "Share of the block (%)", "Decap (pF)"], filler_rows(filler_table))
    out += rst.table("Fill and decap instances", ["Fill set", "Cell", "Instances",
                                                  *(f"Capacitance at {corner} (fF)" for corner in CORNERS)],
                     master_rows(filler_table))
    out += rst.paragraph(comparison_words(filler_table))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.block.report")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--reports", default=str(ROOT / "reports"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "block.rst"))
    parser.add_argument("--generator", default=GENERATOR)
    args = parser.parse_args(argv)
    work, reports = Path(args.work), Path(args.reports)
    try:
        table, standby_note = standby.read(work / "standby.csv")
        flow_figures, flow_note = flow.read(work / "flow.csv")
        filler_table, filler_note = fillers.read(work / "fillers.csv")
        document = text(table, standby_note, flow_figures, flow_note, filler_table, filler_note, args.generator)
        for name in TABLES:
            copied = read_text(work / f"{name}.csv", BlockError)
            write_text(reports / f"block_{name}.csv", copied, BlockError)
        write_text(args.doc, document, BlockError)
    except BlockError as error:
        print(f"efidle.block.report: {error}", file=sys.stderr)
        return 1
    print(f"efidle.block.report: wrote {', '.join(str(reports / f'block_{name}.csv') for name in TABLES)} and "
          f"{args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

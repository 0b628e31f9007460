import argparse
import os
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from efidle import liberty
from efidle.block import (CORNERS, HOT_CORNER, KIT_FILL_FOLDER, LIBRARIES, SPARES_TCL, STANDBY_TCL, WORK,
                          BlockError, kit_libraries, results)
from efidle.block import fillers, flow, plan, standby
from efidle.corners import workers
from efidle.tech import revision, write_text


def plans():
    """The spare plan of efidle's library and the same set built from the kit's cells."""
    states = plan.study_states()
    cells = plan.read_cells(LIBRARIES["tt"])
    hot = plan.read_cells(LIBRARIES[HOT_CORNER])
    mine = plan.plan(cells, states, hot, plan.recommended_spare())
    kit = plan.read_cells(kit_libraries()["tt"], plan.kit_names(mine))
    return {"efidle": mine, "kit": plan.kit_plan(mine, cells, kit)}


def recommended(records):
    """The instance name of the recommended spare in the efidle plan."""
    cell = plan.recommended_spare()
    names = [record.name for record in records if record.cell == cell and record.kind == "spare"]
    if len(names) != 1:
        raise BlockError(f"the efidle spare plan holds {len(names)} spares of {cell}, the recommended spare")
    return names[0]


def library_cells(paths):
    """{cell: whether it has signal pins} over Liberty files."""
    found = {}
    for path in paths:
        try:
            found.update({group.args[0]: bool(group.all("pin")) for group in liberty.read(path).all("cell")})
        except liberty.LibertyError as error:
            raise BlockError(str(error)) from None
    return found


def counts(masters, cells, records, constants=None):
    """Instances of the block: all, fill and decap cells, inserted spares, ties that the flow itself inserted
    from the plan's tie cells, and the rest; then the pins that each of the flow's constants holds, as
    held:TIE:MASTER:PIN."""
    total = sum(masters.values())
    fill = sum(count for master, count in masters.items() if not cells[master])
    inserted = standby.inserted(records)
    ties = {record.cell for record in records if record.kind == "tie"}
    flow_ties = sum(masters.get(cell, 0) for cell in ties) - sum(item.master in ties for item in inserted)
    found = {"instances": total, "fill_cells": fill, "spare_instances": len(inserted), "flow_ties": flow_ties,
             "logic_instances": total - fill - len(inserted)}
    for (tie, master, pin), count in sorted((constants or {}).items()):
        found[f"{flow.HELD}:{tie}:{master}:{pin}"] = count
    return found


def standby_runs(work, odb, sdc, kit_plan_path, libraries, fill_set):
    """Run the standby script once for each corner, in parallel, each reading that corner's Liberty alone.
    Returns {corner: (output path, exit status)}."""
    environment = dict(os.environ)
    environment.update({
        "STANDBY_ODB": str(odb),
        "STANDBY_SDC": str(sdc),
        "STANDBY_KIT_PLAN": str(kit_plan_path),
        "STANDBY_SPARES_TCL": str(SPARES_TCL),
        "STANDBY_FILL_SET": fill_set,
        "STANDBY_FILLERS": " ".join(fillers.FILL_CELLS[fill_set]),
        "SPARE_ANTENNA_NET": flow.setting("SPARE_ANTENNA_NET"),
    })
    running, failure = {}, None
    for corner, paths in libraries.items():
        output = Path(work) / f"standby_{corner}.out"
        handle = open(output, "w")
        corner_environment = dict(environment, STANDBY_CORNER=corner,
                                  STANDBY_LIBS=" ".join(str(path) for path in paths))
        try:
            process = subprocess.Popen(["openroad", "-exit", "-no_init", str(STANDBY_TCL)], stdout=handle,
                                       stderr=subprocess.STDOUT, env=corner_environment, cwd=work)
        except OSError as error:
            handle.close()
            failure = BlockError(f"standby: cannot run openroad: {error.strerror}")
            break
        running[corner] = (output, handle, process)

    done = {}
    for corner, (output, handle, process) in running.items():
        done[corner] = (output, process.wait())
        handle.close()
    if failure:
        raise failure
    return done


def measure(work, records, kit_plan_path, fill_set, odb=None, sdc=None, library=None):
    """Run the standby script on the final database of a run filled with fill_set's cells at each corner,
    check its figures, and return its table rows, the block's instance counts and {corner: fillers.Block}.

    library: the cells that the signed-off run must hold, read from sign-off's configuration if not given."""
    final = results(work)
    libraries = {corner: [kit_libraries()[corner], LIBRARIES[corner]] for corner in CORNERS}
    done = standby_runs(work, odb or final / "6_final.odb", sdc or final / "6_final.sdc", kit_plan_path, libraries,
                        fill_set)
    reports = []
    for corner in CORNERS:
        output, status = done[corner]
        text = output.read_text(errors="replace")
        if status != 0:
            raise BlockError(f"standby: openroad failed at {corner} with exit status {status}; the end of {output}:\n"
                             + "\n".join(text.splitlines()[-25:]))
        reports.append(standby.parse(text, str(output), corner, fill_set))
    found = standby.combined(reports)
    cells = {corner: library_cells(paths) for corner, paths in libraries.items()}
    standby.check(found, CORNERS, records, cells)

    # the inserted instances' cells and the fill and decap cells, read once for each corner
    inserted = {item.master for set_name in records for item in standby.inserted(records[set_name])}
    leakage = {}
    for corner, paths in libraries.items():
        fill = {master for (_, at), masters in found.masters.items() if at == corner for master in masters
                if not cells[corner][master]}
        leakage[corner] = plan.read_libraries(paths, sorted(inserted | fill))
    standby.check_liberty(found, CORNERS, records, leakage)
    fills = {(set_name, corner): standby.fill_leakage(found.masters[(set_name, corner)], cells[corner], leakage[corner])
             for set_name in standby.SETS for corner in CORNERS}
    blocks = fillers.blocks(found, fill_set, CORNERS, cells, leakage)
    if fill_set == fillers.SIGNED_OFF:
        fillers.check_library(found, CORNERS, fillers.library_names() if library is None else library)

    first = CORNERS[0]
    instances = counts(found.masters[("efidle", first)], cells[first], records["efidle"],
                       found.constants[("efidle", first)])
    return standby.rows(found, CORNERS, records, recommended(records["efidle"]), fills), instances, blocks


def fill_kinds():
    """{cell: "fill" or "decap"} over the fill cells of every fill set, from the typical Liberty files."""
    names = [name for fill_set in fillers.FILL_SETS for name in fillers.FILL_CELLS[fill_set]]
    return fillers.kinds([kit_libraries()[CORNERS[0]], LIBRARIES[CORNERS[0]]], names)


def run_flows(folders, plan_path, ties):
    """Both runs' flows at once, the cores shared between them; returns {fill set: wall time in s}."""
    cores = max(1, workers() // len(folders))
    runs = {}
    for fill_set, folder in folders.items():
        fill_cells = None if fill_set == fillers.SIGNED_OFF else fillers.FILL_CELLS[fill_set]
        flow.clean(folder)
        folder.mkdir(parents=True, exist_ok=True)
        runs[f"{fill_set}-filled"] = (folder, flow.variables(folder, plan_path, ties, fill_cells, cores))
    walls = flow.run_all(runs)
    return {fill_set: walls[f"{fill_set}-filled"] for fill_set in folders}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.block")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--generator", default="python -m efidle.block")
    args = parser.parse_args(argv)
    work = Path(args.work)
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        work.mkdir(parents=True, exist_ok=True)
        records = plans()
        plan_path, kit_path = work / "spares.plan", work / "kit.plan"
        notes = {"efidle": "from the efidle library", "kit": "the kit's spare set"}
        for set_name, path in (("efidle", plan_path), ("kit", kit_path)):
            text = plan.text(records[set_name], f"generated by {args.generator}, {notes[set_name]}")
            write_text(path, text, BlockError)

        ties = {record.level: record for record in records["efidle"] if record.kind == "tie"}

        # library and decaps first, so that a bad configuration or a missing netlist stops the step before
        # the flows
        library = fillers.library_names()
        kinds = fill_kinds()
        caps = fillers.capacitances(CORNERS, sorted(name for name, kind in kinds.items() if kind == "decap"), work,
                                    workers())

        folders = {"efidle": work, "kit": work / KIT_FILL_FOLDER}
        walls = run_flows(folders, plan_path, ties)
        for fill_set, wall in walls.items():
            print(f"efidle.block: {fill_set}-filled flow wall time {wall:.0f} s", flush=True)
        figures = {}
        for fill_set, folder in folders.items():
            figures[fill_set] = flow.figures(folder)
            try:
                flow.check(figures[fill_set])
            except BlockError as error:
                raise BlockError(f"{fill_set}-filled run: {error}") from None

        measured, filler_rows = {}, []
        for fill_set, folder in folders.items():
            try:
                measured[fill_set] = measure(folder, records, kit_path, fill_set, library=library)
            except BlockError as error:
                raise BlockError(f"{fill_set}-filled run: {error}") from None
            filler_rows += fillers.rows(fill_set, measured[fill_set][2], kinds, caps)
        table, instances, _ = measured[fillers.SIGNED_OFF]
        note = f"generated by {args.generator}, run at {stamp} on {revision()}, {workers()} cores shared by two flows"
        write_text(work / "standby.csv", standby.text(table, note), BlockError)
        write_text(work / "flow.csv", flow.text(figures["efidle"], instances, walls["efidle"], note,
                                                (figures["kit"], walls["kit"])), BlockError)
        write_text(work / "fillers.csv", fillers.text(filler_rows, note), BlockError)
    except BlockError as error:
        print(f"efidle.block: {error}", file=sys.stderr)
        return 1
    for set_name, corner, item, *_, value in table:
        if item in (standby.RECOMMENDED, standby.CLUSTER, standby.SPARES, standby.BLOCK):
            print(f"efidle.block: {set_name} {item} at {corner}: {value:.4g} pW")
    found = {(fill_set, corner, item): value for fill_set, corner, item, value in filler_rows}
    for fill_set in fillers.FILL_SETS:
        for corner, block in measured[fill_set][2].items():
            print(f"efidle.block: {fill_set}-filled block at {corner}: {block.block_pw:.4g} pW, fill and decap "
                  f"cells {block.fillers_pw:.4g} pW by OpenSTA and {block.liberty_pw:.4g} pW by Liberty, decap "
                  f"{found[(fill_set, corner, fillers.DECAP)] / 1000:.4g} pF, "
                  + ", ".join(f"{count} {master}" for master, count in block.counts.items()))
    print(f"efidle.block: wrote {work / 'standby.csv'}, {work / 'flow.csv'} and {work / 'fillers.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

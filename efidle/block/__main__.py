import argparse
import os
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from efidle import liberty
from efidle.block import (CORNERS, HOT_CORNER, LIBRARIES, SPARES_TCL, STANDBY_TCL, WORK, BlockError,
                          kit_libraries, results)
from efidle.block import flow, plan, standby
from efidle.corners import workers
from efidle.tech import revision, write_atomic


def _write(path, text):
    try:
        write_atomic(path, lambda temporary: Path(temporary).write_text(text, encoding="utf-8"))
    except OSError as error:
        raise BlockError(f"{path}: cannot write: {error.strerror}") from None


def plans():
    """The spare plan of efidle's library and the same set built from the kit's cells."""
    states = plan.study_states()
    cells = plan.read_cells(LIBRARIES["tt"])
    hot = plan.read_cells(LIBRARIES[HOT_CORNER])
    mine = plan.plan(cells, states, hot)
    names = sorted({plan.KIT_COUNTERPARTS[record.cell] for record in mine if record.cell in plan.KIT_COUNTERPARTS})
    kit = plan.read_cells(kit_libraries()["tt"], names)
    kit_hot = plan.read_cells(kit_libraries()[HOT_CORNER], names)
    return {"efidle": mine, "kit": plan.kit_plan(mine, kit, states, kit_hot)}


def library_cells(paths):
    """{cell: whether it has signal pins} over Liberty files."""
    found = {}
    for path in paths:
        try:
            found.update({group.args[0]: bool(group.all("pin")) for group in liberty.read(path).all("cell")})
        except liberty.LibertyError as error:
            raise BlockError(str(error)) from None
    return found


def counts(masters, cells, records):
    """Instances of the block: all, fill and decap cells, inserted spares, ties that the flow itself inserted
    from the plan's tie cells, and the rest."""
    total = sum(masters.values())
    fill = sum(count for master, count in masters.items() if not cells[master])
    inserted = standby.inserted(records)
    ties = {record.cell for record in records if record.kind == "tie"}
    flow_ties = sum(masters.get(cell, 0) for cell in ties) - sum(item.master in ties for item in inserted)
    return {"instances": total, "fill_cells": fill, "spare_instances": len(inserted), "flow_ties": flow_ties,
            "logic_instances": total - fill - len(inserted)}


def measure(work, records, kit_plan_path):
    """Run the standby script on the final database and return its table rows."""
    final = results(work)
    libraries = {corner: [kit_libraries()[corner], LIBRARIES[corner]] for corner in CORNERS}
    environment = dict(os.environ)
    environment.update({
        "STANDBY_CORNERS": " ".join(CORNERS),
        "STANDBY_ODB": str(final / "6_final.odb"),
        "STANDBY_SDC": str(final / "6_final.sdc"),
        "STANDBY_KIT_PLAN": str(kit_plan_path),
        "STANDBY_SPARES_TCL": str(SPARES_TCL),
        "SPARE_ANTENNA_NET": flow.setting("SPARE_ANTENNA_NET"),
    })
    for corner in CORNERS:
        environment[f"STANDBY_LIBS_{corner.upper()}"] = " ".join(str(path) for path in libraries[corner])
    output = Path(work) / "standby.out"
    with open(output, "w") as handle:
        try:
            done = subprocess.run(["openroad", "-exit", "-no_init", str(STANDBY_TCL)], stdout=handle,
                                  stderr=subprocess.STDOUT, env=environment, cwd=work)
        except OSError as error:
            raise BlockError(f"standby: cannot run openroad: {error.strerror}") from None
    text = output.read_text(errors="replace")
    if done.returncode != 0:
        raise BlockError(f"standby: openroad failed with exit status {done.returncode}; the end of {output}:\n"
                         + "\n".join(text.splitlines()[-25:]))
    found = standby.parse(text, str(output))
    cells = {corner: library_cells(paths) for corner, paths in libraries.items()}
    standby.check(found, CORNERS, records, cells)
    return standby.rows(found, CORNERS, records), counts(found.masters["efidle"], cells["tt"], records["efidle"])


def flow_text(figures, instances, wall_s, note):
    lines = [f"# {note}", "figure,value",
             *(f"{name},{value}" for name, value in instances.items()),
             f"utilisation_pct,{figures.utilisation_pct:.2f}",
             f"setup_slack_ns,{figures.setup_slack_ns:.4f}",
             f"route_violations,{figures.route_violations}",
             f"wall_s,{wall_s:.0f}"]
    return "\n".join(lines) + "\n"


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
        _write(plan_path, plan.text(records["efidle"], f"generated by {args.generator} from the efidle library"))
        _write(kit_path, plan.text(records["kit"], f"generated by {args.generator}, the kit's spare set"))

        ties = {record.level: record for record in records["efidle"] if record.kind == "tie"}
        flow.clean(work)
        start = time.monotonic()
        flow.run(work, flow.variables(work, plan_path, ties))
        wall = time.monotonic() - start
        print(f"efidle.block: flow wall time {wall:.0f} s on {workers()} cores", flush=True)
        figures = flow.figures(work)
        if figures.setup_slack_ns < 0:
            raise BlockError(f"worst setup slack {figures.setup_slack_ns:.3f} ns at tt is negative")

        table, instances = measure(work, records, kit_path)
        note = f"generated by {args.generator}, run at {stamp} on {revision()}, {workers()} cores"
        _write(work / "standby.csv", standby.text(table, note))
        _write(work / "flow.csv", flow_text(figures, instances, wall, note))
    except BlockError as error:
        print(f"efidle.block: {error}", file=sys.stderr)
        return 1
    for set_name, corner, item, *_, value in table:
        if item in (standby.SPARES, standby.BLOCK):
            print(f"efidle.block: {set_name} {item} at {corner}: {value:.4g} pW")
    print(f"efidle.block: wrote {work / 'standby.csv'} and {work / 'flow.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

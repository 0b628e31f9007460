import argparse
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from efidle import leakage
from efidle.corners import CornerError, positive, read_corners, workers
from efidle.lsweep import (PLOT, REPORT, SCHEMATIC, TABLE, SweepError, pick, read_table, schematic_text, sweep,
                           table_text)
from efidle.lsweep import report
from efidle.spice import SimulationError
from efidle.tech import ROOT, revision, write_atomic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.lsweep")
    parser.add_argument("--work", default=str(ROOT / "build" / "lsweep"))
    parser.add_argument("--workers", type=positive, default=workers())
    args = parser.parse_args(argv)
    start = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = revision()
    try:
        corners = read_corners()
        table, delay_runs, measured = sweep(args.work, args.workers, corners)
        elapsed = time.monotonic() - start
        run = f"run at {stamp} on {source}, {args.workers} workers on {workers()} cores, {elapsed:.0f} s"
        write_atomic(TABLE, lambda path: Path(path).write_text(table_text(table, run)))
        table = read_table(TABLE)
        chosen = pick(table)
        report.write(table, chosen, run, REPORT, PLOT)
        write_atomic(SCHEMATIC, lambda path: Path(path).write_text(schematic_text(chosen, run)))
    except (SweepError, SimulationError, CornerError, leakage.LeakageError) as error:
        print(f"efidle.lsweep: {error}", file=sys.stderr)
        return 1
    least_state, least_power = chosen.least(table.corners[0])
    print(f"efidle.lsweep: {len(table.rows)} pairs, {delay_runs} delay runs, standby power of {measured} "
          f"pairs at {len(corners)} corners")
    print(f"efidle.lsweep: chose Ln {chosen.ln} um, Lp {chosen.lp} um, worst delay {chosen.delay_ps} ps "
          f"against {table.reference().delay_ps} ps, least state {least_state} at {least_power:.2f} pW")
    print(f"efidle.lsweep: {elapsed:.0f} s on {args.workers} workers of {workers()} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from efidle.block import CONFIG, SPARES_TCL, BlockError, flow_home, logs, results
from efidle.tech import read_text

# each step of OpenROAD-flow-scripts with the results that it must leave
STEPS = (
    ("synth", ("1_synth.odb", "1_synth.sdc")),
    ("floorplan", ("2_floorplan.odb",)),
    ("place", ("3_place.odb",)),
    ("cts", ("4_cts.odb",)),
    ("route", ("5_route.odb",)),
    ("finish", ("6_final.odb", "6_final.gds", "6_final.sdc", "6_final.v")),
)
FOLDERS = ("results", "logs", "reports", "objects")
TAIL_LINES = 25

# prefix of the figures of the run filled with the kit's cells
KIT_FILL = "kit_fill"
KIT_FILL_FIGURES = ("setup_slack_ns", "route_violations", "wall_s")
TABLE = ("instances", "logic_instances", "spare_instances", "fill_cells", "flow_ties", "utilisation_pct",
         "setup_slack_ns", "route_violations", "wall_s", *(f"{KIT_FILL}_{name}" for name in KIT_FILL_FIGURES))

# prefix of the rows that count the pins held by the flow's own constants
HELD = "held"


@dataclass(frozen=True)
class Figures:
    """The flow's own figures of the finished block."""

    utilisation_pct: float
    setup_slack_ns: float
    route_violations: int


def setting(name, config=CONFIG):
    """A plain assignment in the design's config.mk."""
    text = read_text(config, BlockError)
    assignments = re.findall(rf"^(?:export\s+|override\s+)*{re.escape(name)}\s*([:?+!]?=.*)$", text, re.M)
    if len(assignments) != 1:
        raise BlockError(f"{config}: {len(assignments)} assignments of {name}, one expected")
    plain = re.fullmatch(r"[:?]?=\s*(\S+)\s*", assignments[0])
    if not plain:
        raise BlockError(f"{config}: {name} {assignments[0].strip()} is not one plain word")
    return plain.group(1)


def variables(work, plan_path, ties, fill_cells=None, cores=None):
    """The make variables of a run. The tie cells go on the command line, because the platform's config.mk
    sets TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT unconditionally, and so do fill cells other than the
    design's, because its config.mk sets FILL_CELLS."""
    found = {
        "DESIGN_CONFIG": str(CONFIG),
        "WORK_HOME": str(Path(work).resolve()),
        "PRE_FLOORPLAN_TCL": str(SPARES_TCL),
        "SPARE_PLAN": str(Path(plan_path).resolve()),
        "TIEHI_CELL_AND_PORT": f"{ties['1'].cell} {ties['1'].pin}",
        "TIELO_CELL_AND_PORT": f"{ties['0'].cell} {ties['0'].pin}",
    }
    if fill_cells:
        found["FILL_CELLS"] = " ".join(fill_cells)
    if cores:
        found["NUM_CORES"] = str(cores)
    return found


def clean(work):
    for folder in FOLDERS:
        shutil.rmtree(Path(work) / folder, ignore_errors=True)


def _tail(path):
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(lines[-TAIL_LINES:])


def run(work, settings, steps=STEPS, make="make", label=""):
    """Run each step in turn; a failed step or a missing result stops the flow with the step named.
    Returns the wall time of each step in s."""
    home = flow_home()
    times = {}
    for step, expected in steps:
        output = Path(work) / f"{step}.out"
        command = [make, "-C", str(home), *(f"{name}={value}" for name, value in settings.items()), step]
        start = time.monotonic()
        with open(output, "w") as handle:
            try:
                done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
            except OSError as error:
                raise BlockError(f"flow step {step}: cannot run {make}: {error.strerror}") from None
        times[step] = time.monotonic() - start
        if done.returncode != 0:
            raise BlockError(f"flow step {step} failed with exit status {done.returncode}; the end of {output}:\n"
                             f"{_tail(output)}")
        missing = [name for name in expected if not (results(work) / name).is_file()]
        if missing:
            raise BlockError(f"flow step {step} left no {', '.join(missing)} in {results(work)}")
        print(f"efidle.block: {f'{label} ' if label else ''}step {step} {times[step]:.0f} s", flush=True)
    return times


def _timed(work, settings, steps, make, label):
    start = time.monotonic()
    run(work, settings, steps, make, label)
    return time.monotonic() - start


def run_all(runs, steps=STEPS, make="make"):
    """Run several flows at once, each in its own work folder with its own chain of make processes.

    runs: {name: (work, settings)}. Every flow runs to its end or to its failure before a failure is raised,
    naming each run that failed. Returns the wall time of each flow in s."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(_timed, work, settings, steps, make, name)
                   for name, (work, settings) in runs.items()}
        failures = [(name, future.exception()) for name, future in futures.items() if future.exception()]
    for name, error in failures:
        if not isinstance(error, BlockError):
            raise error
    if failures:
        raise BlockError("\n".join(f"{name} flow: {error}" for name, error in failures))
    return {name: future.result() for name, future in futures.items()}


def _metrics(path):
    text = read_text(path, BlockError)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not JSON: {error}") from None


def _metric(metrics, name, path):
    if name not in metrics:
        raise BlockError(f"{path}: no {name}")
    value = metrics[name]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BlockError(f"{path}: {name} is not a finite number: {value!r}")
    return value


def figures(work):
    """Utilisation, worst setup slack and detailed-routing violations from the flow's metrics."""
    report = logs(work) / "6_report.json"
    route = logs(work) / "5_2_route.json"
    final, routed = _metrics(report), _metrics(route)
    return Figures(
        utilisation_pct=100 * _metric(final, "finish__design__instance__utilization", report),
        setup_slack_ns=_metric(final, "finish__timing__setup__ws", report),
        route_violations=int(_metric(routed, "detailedroute__route__drc_errors", route)),
    )


def check(figures):
    """The finished block meets its clock at tt and has no detailed-routing violation."""
    if figures.setup_slack_ns < 0:
        raise BlockError(f"worst setup slack {figures.setup_slack_ns:.3f} ns at tt is negative")
    if figures.route_violations > 0:
        raise BlockError(f"{figures.route_violations} violations are left after detailed routing")


def text(figures, instances, wall_s, note, kit_fill):
    """The flow table: the block's instance counts, the flow's figures and its wall time, then the slack,
    violations and wall time of the run filled with the kit's cells.

    kit_fill: (Figures, wall time in s) of that run."""
    kit_figures, kit_wall_s = kit_fill
    lines = [f"# {note}", "figure,value",
             *(f"{name},{value}" for name, value in instances.items()),
             f"utilisation_pct,{figures.utilisation_pct:.2f}",
             f"setup_slack_ns,{figures.setup_slack_ns:.4f}",
             f"route_violations,{figures.route_violations}",
             f"wall_s,{wall_s:.0f}",
             f"{KIT_FILL}_setup_slack_ns,{kit_figures.setup_slack_ns:.4f}",
             f"{KIT_FILL}_route_violations,{kit_figures.route_violations}",
             f"{KIT_FILL}_wall_s,{kit_wall_s:.0f}"]
    return "\n".join(lines) + "\n"


def read(path):
    """{figure: value} of a flow table, with its note."""
    lines = read_text(path, BlockError).splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0] != "figure,value":
        raise BlockError(f"{path}: the header must be figure,value")
    found = {}
    for number, line in enumerate(body[1:], start=len(notes) + 2):
        name, _, value = line.partition(",")
        try:
            found[name] = float(value)
        except ValueError:
            raise BlockError(f"{path}:{number}: cannot read '{line}'") from None
    missing = [name for name in TABLE if name not in found]
    if missing:
        raise BlockError(f"{path}: no {', '.join(missing)}")
    return found, " ".join(notes)

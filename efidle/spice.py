import math
import os
import re
import shutil
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path


class SimulationError(Exception):
    pass


# the most time points that one transient may take; a run that needs more is stopped and fails
POINT_LIMIT = 100000

RESULT = re.compile(r"^result (\w+) (\S+)$")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; characterisation needs the ihp-sg13g2 kit")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"{kit}: the ihp-sg13g2 kit is missing")
    return kit


def header(corner, netlists):
    lines = [f".lib cornerMOSlv.lib mos_{corner.process}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines.append(f".temp {corner.temp:g}")
    return lines


def control(measures, names, limit=POINT_LIMIT, analysis="run"):
    """A .control block that runs the analysis under the point limit and echoes each result on its own line."""
    lines = [".control", f"stop after {limit}", analysis]
    lines += measures
    lines += [f'echo "result {name} $&{name}"' for name in names]
    lines += [".endc", ".end"]
    return lines


def run(folder, deck, names, limit=POINT_LIMIT):
    """Run one ngspice deck in its own folder and return its named results as floats."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = kit_root()
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    # ngspice starts two threads unless told otherwise, which oversubscribes a pool of one worker a core
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log, returncode = _simulate(folder, deck, environment)

    # ngspice now and then ends a transient with a step too small, a rounding error short of its stop
    # time; such a run is made once more with the stop a quarter step later, and both logs are kept
    later = _stop_moved(deck, log)
    if later:
        (folder / "ngspice.log").rename(folder / "ngspice_short_of_stop.log")
        log, returncode = _simulate(folder, later, environment)
    return parse(log, names, folder, limit, returncode)


def _simulate(folder, deck, environment):
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    simulator = environment.get("NGSPICE", "ngspice")
    try:
        done = subprocess.run([simulator, "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError(f"{folder}: {simulator} is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    return log, done.returncode


SHORT_OF_STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+),")


def _stop_moved(deck, log):
    """The deck with its .tran stop a quarter step later, where the log failed a step at that stop."""
    failed = SHORT_OF_STOP.search(log)
    lines = [line for line in deck if line.startswith(".tran ")]
    if not failed or len(lines) != 1:
        return None
    words = lines[0].split()
    if len(words) < 3 or not all(re.fullmatch(r"[0-9.eE+-]+n", word) for word in words[1:3]):
        return None
    step, stop = (float(word[:-1]) * 1e-9 for word in words[1:3])
    if abs(float(failed.group(1)) - stop) > 1e-6 * stop:
        return None
    moved = " ".join([*words[:2], f"{(stop + step / 4) * 1e9:.12g}n", *words[3:]])
    return [moved if line == lines[0] else line for line in deck]


def parse(log, names, folder, limit=POINT_LIMIT, returncode=0):
    if "simulation interrupted" in log:
        raise SimulationError(f"{folder}: stopped at the limit of {limit} time points")
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed!" in line or "Timestep too small" in line]
    if returncode != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with {returncode}"
        raise SimulationError(f"{folder}: {reason}")
    results = {}
    for line in log.splitlines():
        if not line.startswith("result "):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SimulationError(f"{folder}: unreadable result line: {line.strip()}")
        name, text = match.groups()
        if name in results:
            raise SimulationError(f"{folder}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{folder}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{folder}: {name} is not finite: {text}")
        results[name] = value
    missing = [name for name in names if name not in results]
    if missing:
        raise SimulationError(f"{folder}: no value for {', '.join(missing)}")
    extra = [name for name in results if name not in names]
    if extra:
        raise SimulationError(f"{folder}: unexpected result {', '.join(extra)}")
    return results


def supplies(corner, device, levels):
    lines = [f"vVDD VDD 0 {corner.vdd:g}", "vVSS VSS 0 0"]
    for net, level in levels.items():
        lines.append(f"v{net} {net} 0 {corner.vdd if level else 0:g}")
    lines.append(f"xdut {' '.join(device.ports)} {device.name}")
    return lines


@dataclass(frozen=True)
class Job:
    folder: str
    deck: tuple
    names: tuple
    limit: int

    def check(self, values):
        pass


def _execute(job):
    values = run(job.folder, list(job.deck), list(job.names), job.limit)
    job.check(values)
    return values


def run_all(jobs, pool_size):
    """Results of every job by key, or the first failure with its run folder; nothing comes back from a partial set."""
    results = {}
    with ProcessPoolExecutor(max_workers=pool_size) as pool:
        futures = {pool.submit(_execute, job): key for key, job in jobs.items()}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in pending:
                future.cancel()
            error = failed[0].exception()
            if isinstance(error, SimulationError):
                raise error
            folder = jobs[futures[failed[0]]].folder
            raise SimulationError(f"{folder}: {type(error).__name__}: {error}")
        for future, key in futures.items():
            results[key] = future.result()
    return results


# what sign-off gives a command bench
BENCH_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


@dataclass(frozen=True)
class Bench:
    header: str
    netlist: str
    folder: Path
    vdd: float


def bench_environment(environment, name):
    """A command bench's header, netlist, supply and a folder of its own inside sign-off's run folder."""
    missing = [key for key in BENCH_ENVIRONMENT if not environment.get(key)]
    if missing:
        raise SimulationError(f"{' '.join(missing)} not set; sign-off runs this as a command bench")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']}") from None

    # spice.run empties its folder first, and sign-off's own files sit in SIGNOFF_DIR
    return Bench(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                 Path(environment["SIGNOFF_DIR"]) / name, vdd)

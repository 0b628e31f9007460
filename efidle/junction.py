import math
import os
import re
import sys
from pathlib import Path

from efidle import spice
from efidle.netlist import NetlistError, read_body
from efidle.rowbench import ANTENNA_GMIN, ANTENNA_PORTS, FREQUENCY_HZ, RAILS, check_ports
from efidle.spice import SimulationError

CELL = "efi_ant_1"
NET = "A"
FIGURES = ("cap_ff", "wiring_ff", "junction_ff")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", re.I)


class JunctionError(Exception):
    pass


def spice_value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise JunctionError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def wiring(netlist, cell=CELL, net=NET, rails=RAILS):
    """F of the extracted capacitors between the net and a rail, the rails being AC ground where the net's
    capacitance is taken."""
    try:
        body = read_body(netlist, cell)
    except NetlistError as error:
        raise JunctionError(str(error)) from None
    total, found = 0.0, 0
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("C") or net not in words[1:3]:
            continue
        if len(words) != 4:
            raise JunctionError(f"{netlist}: unreadable capacitor: {line}")
        other = words[2] if words[1] == net else words[1]
        if other not in rails:
            raise JunctionError(f"{netlist}: {words[0]} joins {net} to {other}, not to a rail")
        total += spice_value(words[3], f"{netlist}: {words[0]}")
        found += 1
    if not found:
        raise JunctionError(f"{netlist}: no capacitor on {net}")
    return total


def deck(header, netlist, vdd, cell=CELL):
    """An AC run of A at 0 V with the cell's VDD at vdd, under the corner's header.

    The gmin of the antenna bench is kept, because the diode's transit time turns gmin into capacitance."""
    check_ports(netlist, cell, ANTENNA_PORTS)
    omega = 2 * math.pi * FREQUENCY_HZ
    return [f"{cell}, capacitance of A at 0 V and {FREQUENCY_HZ:g} Hz",
            f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".option gmin={ANTENNA_GMIN:g}",
            f"vsupply supply 0 {vdd:g}", "vinput input 0 0 ac 1", f"xdut input supply 0 {cell}",
            ".control", "set num_threads=1",
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let cap_ff = imag(-i(vinput)) / {omega:.10g} * 1e15",
            'echo "result cap_ff $&cap_ff"',
            ".endc", ".end"]


def measure(header, netlist, vdd, folder, cell=CELL):
    """{figure: fF}: A's capacitance, the extracted wiring on A, and the junction's own, their difference."""
    wire = wiring(netlist, cell) * 1e15
    cap = spice.run(folder, deck(header, netlist, vdd, cell), ["cap_ff"])["cap_ff"]
    return {"cap_ff": cap, "wiring_ff": wire, "junction_ff": cap - wire}


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        bench = spice.bench_environment(environment, "junction")
        figures = measure(bench.header, bench.netlist, bench.vdd, bench.folder)
    except (JunctionError, SimulationError) as error:
        print(f"efidle.junction: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
from dataclasses import dataclass
from pathlib import Path

from efidle import spice
from efidle.netlist import NetlistError, read_ports
from efidle.spice import SimulationError

# low enough that the channel of a long decap follows the supply in full
FREQUENCY_HZ = 1e6

RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Reading:
    """Capacitance between the rails at FREQUENCY_HZ and the DC current that the supply delivers."""

    cap_ff: float
    leak_pa: float


def check_ports(netlist, name, expected):
    try:
        ports = tuple(read_ports(netlist, name))
    except NetlistError as error:
        raise SimulationError(str(error)) from None
    if ports != expected:
        raise SimulationError(f"{netlist}: {name} has ports {' '.join(ports)}, not {' '.join(expected)}")


def deck(corner, name, netlist):
    """An AC run at FREQUENCY_HZ and an operating point of one cell between the rails."""
    check_ports(netlist, name, RAILS)
    omega = 2 * math.pi * FREQUENCY_HZ
    lines = [f"{name} between the rails, capacitance at {FREQUENCY_HZ:g} Hz and DC current"]
    lines += spice.header(corner, [netlist])
    lines += [f"vsupply rail 0 {corner.vdd:g} ac 1", f"xdut rail 0 {name}",
              ".control", "set num_threads=1",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"let cap_ff = imag(-i(vsupply)) / {omega:.10g} * 1e15",
              'echo "result cap_ff $&cap_ff"',
              "op",
              "let leak_pa = -i(vsupply) * 1e12",
              'echo "result leak_pa $&leak_pa"',
              ".endc", ".end"]
    return lines


def jobs(corner, netlists, work):
    """One run folder for each cell at one corner; netlists maps a cell's name to its extracted netlist."""
    found = {}
    for name, netlist in netlists.items():
        if not Path(netlist).is_file():
            raise SimulationError(f"{netlist}: missing; run make extract")
        folder = Path(work) / corner.name / name
        found[name] = spice.Job(str(folder), tuple(deck(corner, name, netlist)), ("cap_ff", "leak_pa"),
                                spice.POINT_LIMIT)
    return found


def measure(corner, netlists, work, pool_size):
    """{cell: Reading} at one corner; a failed or unread run stops it with its folder named."""
    results = spice.run_all(jobs(corner, netlists, work), pool_size)
    return {name: Reading(values["cap_ff"], values["leak_pa"]) for name, values in results.items()}


# the default gmin adds 1.2 pA across each of the dantenna's three diodes, 31 % of its reading at -40 C
ANTENNA_GMIN = 1e-15

ANTENNA_PORTS = ("A", "VDD", "VSS")


@dataclass(frozen=True)
class AntennaReading:
    """Capacitance of A at 0 V and FREQUENCY_HZ, and the standby power from every source with A high and low."""

    cap_ff: float
    high_pw: float
    low_pw: float
    high_pa: float
    low_pa: float


def antenna_deck(corner, name, netlist):
    """Operating points with A at VDD and at VSS, and an AC run of A at 0 V, one cell between the rails."""
    check_ports(netlist, name, ANTENNA_PORTS)
    omega = 2 * math.pi * FREQUENCY_HZ
    lines = [f"{name} with A high and low, and the capacitance of A at 0 V and {FREQUENCY_HZ:g} Hz"]
    lines += spice.header(corner, [netlist])
    lines += [f".lib cornerDIO.lib dio_{corner.process}", f".option gmin={ANTENNA_GMIN:g}",
              f"vsupply supply 0 {corner.vdd:g}", f"vinput input 0 {corner.vdd:g} ac 1", f"xdut input supply 0 {name}",
              ".control", "set num_threads=1",
              "op",
              "let high_pa = -i(vinput) * 1e12",
              "let high_pw = (-i(vinput) * v(input) - i(vsupply) * v(supply)) * 1e12",
              *_results("high_pa", "high_pw"),
              "alter vinput dc 0",
              "op",
              "let low_pa = -i(vinput) * 1e12",
              "let low_pw = (-i(vinput) * v(input) - i(vsupply) * v(supply)) * 1e12",
              *_results("low_pa", "low_pw"),
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"let cap_ff = imag(-i(vinput)) / {omega:.10g} * 1e15",
              *_results("cap_ff"),
              ".endc", ".end"]
    return lines


def _results(*names):
    return [f'echo "result {name} $&{name}"' for name in names]


def antenna_job(corner, name, netlist, work):
    if not Path(netlist).is_file():
        raise SimulationError(f"{netlist}: missing; run make extract")
    folder = Path(work) / corner.name / name / "antenna"
    return spice.Job(str(folder), tuple(antenna_deck(corner, name, netlist)),
                     ("cap_ff", "high_pa", "high_pw", "low_pa", "low_pw"), spice.POINT_LIMIT)


def antenna_reading(values):
    return AntennaReading(values["cap_ff"], values["high_pw"], values["low_pw"], values["high_pa"], values["low_pa"])

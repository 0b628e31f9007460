import os
import sys
from dataclasses import dataclass
from pathlib import Path

from efidle import function, leakage, selection, spice
from efidle.netlist import NetlistError, read_body, read_ports
from efidle.spice import SimulationError
from efidle.tech import ROOT

CELL = "efi_spare_c"
INPUTS = ("A", "B", "A2")
RAILS = ("VDD", "VSS")
EXTRACTED = ROOT / "build" / "extracted"

# the stacked inverter of efi_spare_c, by its gate and output
GATE, OUTPUT = "A2", "Y2"
INVERTER = "efi_spare_c_inverter"

# the cells of each cluster by group, and the net of each port by its role; an input's role is its pin on
# efi_spare_c, and it is joined to the tie of its level
KIT = {"nand": "sg13g2_nand2_1", "inv": "sg13g2_inv_1", "low": "sg13g2_tielo", "high": "sg13g2_tiehi"}
PARTS = {"nand": "efi_nand2_min", "inv": INVERTER, "low": "efi_tielo_1", "high": "efi_tiehi_1"}
NAND = {"A": "A", "B": "B", "Y": "y"}
ROLES = {
    CELL: {"A": "A", "B": "B", "A2": "A2", "Y": "y", "Y2": "y2", "L_HI": "hi", "L_LO": "lo"},
    "sg13g2_nand2_1": NAND,
    "efi_nand2_min": NAND,
    "sg13g2_inv_1": {"A": "A2", "Y": "y2"},
    INVERTER: {GATE: "A2", OUTPUT: "y2"},
    "sg13g2_tielo": {"L_LO": "lo"},
    "efi_tielo_1": {"L_LO": "lo"},
    "sg13g2_tiehi": {"L_HI": "hi"},
    "efi_tiehi_1": {"L_HI": "hi"},
}


class ClusterError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    """Standby power in W by state label, the levels of A, B and A2 in that order: of efi_spare_c, of the sum of
    its parts, of the kit's cluster, and of each part by group."""

    cluster: dict
    parts: dict
    kit: dict
    part_powers: dict


def tie_net(level, prefix):
    return f"{prefix}_{'hi' if level else 'lo'}"


def ports(netlist, cell):
    try:
        return tuple(read_ports(netlist, cell))
    except NetlistError as error:
        raise ClusterError(str(error)) from None


def body(netlist, cell):
    try:
        return read_body(netlist, cell)
    except NetlistError as error:
        raise ClusterError(str(error)) from None


def check_netlist(netlist, cell):
    """Refuse a cell whose lines are not all devices, capacitors and resistors of the usual form."""
    for line in body(netlist, cell):
        words = line.split()
        kind = words[0][0].upper()
        positional = [word for word in words[1:] if "=" not in word]
        if kind == "X" and len(positional) >= 2 or kind in "CR" and len(words) == 4:
            continue
        raise ClusterError(f"{netlist}: unreadable line in {cell}: {line.strip()}")


def inverter(netlist, cell=CELL, gate=GATE, output=OUTPUT, name=INVERTER):
    """The lines of a .subckt name (gate, output, VDD, VSS) that holds the devices of cell with their gate on gate
    and the devices in series with them through inner nets.

    Capacitors are left out, since they carry no DC current. An element other than a device or a capacitor, an
    inverter device on another port of cell, an inner net that a device outside the inverter touches, and channels
    that do not reach the output and both rails are refused."""
    order = ports(netlist, cell)
    devices = []
    for line in body(netlist, cell):
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            continue
        if kind != "X":
            raise ClusterError(f"{netlist}: {words[0]} of {cell} is neither a device nor a capacitor")
        nets = [word for word in words[1:] if "=" not in word][:-1]
        if len(nets) != 4:
            raise ClusterError(f"{netlist}: {words[0]} of {cell} has {len(nets)} terminals, not 4")
        devices.append((words, nets))

    chosen = [index for index, (_, nets) in enumerate(devices) if nets[1] == gate]
    if not chosen:
        raise ClusterError(f"{netlist}: no device of {cell} has its gate on {gate}")
    inner, more = set(), chosen
    while more:
        inner |= {net for index in more for net in (devices[index][1][0], devices[index][1][2]) if net not in order}
        more = [index for index, (_, nets) in enumerate(devices)
                if index not in chosen and (nets[0] in inner or nets[2] in inner)]
        chosen = chosen + more

    kept = (gate, output, *RAILS)
    for index, (words, nets) in enumerate(devices):
        if index in chosen:
            others = [net for net in nets if net in order and net not in kept]
            if others:
                raise ClusterError(f"{netlist}: {words[0]} of the inverter on {gate} touches {', '.join(others)}")
        elif inner & set(nets):
            touched = ", ".join(sorted(inner & set(nets)))
            raise ClusterError(f"{netlist}: {words[0]}, outside the inverter on {gate}, touches its inner net {touched}")
    reached = {gate} | {net for index in chosen for net in (devices[index][1][0], devices[index][1][2])}
    absent = [net for net in kept if net not in reached]
    if absent:
        raise ClusterError(f"{netlist}: no channel of the inverter on {gate} reaches {', '.join(absent)}")
    return [f".subckt {name} {' '.join(kept)}", *(" ".join(devices[index][0]) for index in sorted(chosen)),
            f".ends {name}"]


def netlists(extracted=EXTRACTED):
    """{cell: path} of the extracted netlists of the parts and of the kit's cluster."""
    found = {}
    for cell in (*KIT.values(), *PARTS.values()):
        if cell == INVERTER:
            continue
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise ClusterError(f"{path}: missing; make extract writes it")
        check_netlist(path, cell)
        found[cell] = path
    return found


def instance(name, cell, order, nets, where):
    """An X line of cell with each port, in order, on the net that nets gives it by name. A port that the bench
    does not join would float, and a net for a port that the cell lacks means another cell; both are refused."""
    missing = [port for port in nets if port not in order]
    if missing:
        raise ClusterError(f"{where}: .subckt {cell} has no port {', '.join(missing)}")
    unknown = [port for port in order if port not in nets]
    if unknown:
        raise ClusterError(f"{where}: port {', '.join(unknown)} of {cell} is not one that the bench joins")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def nets_of(cell, prefix, state, supply):
    """The nets of one cell of a cluster by port, each input on the tie of its level."""
    nets = {"VDD": supply, "VSS": "0"}
    for port, role in ROLES[cell].items():
        nets[port] = tie_net(state[role], prefix) if role in INPUTS else f"{prefix}_{role}"
    return nets


def deck(header, netlist, vdd, extracted=EXTRACTED):
    """(lines, result names) of one operating point of efi_spare_c, of its parts and of the kit's cluster in every
    state. Each part has a supply of its own and every other circuit one supply; VSS is ground, and no source
    drives an input."""
    check_netlist(netlist, CELL)
    files = netlists(extracted)
    orders = {cell: ports(path, cell) for cell, path in files.items()}
    orders |= {CELL: ports(netlist, CELL), INVERTER: (GATE, OUTPUT, *RAILS)}
    files |= {CELL: netlist, INVERTER: netlist}
    lines = [f"{CELL} standby power with its inputs on its own ties, beside its parts and the kit's cluster",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {Path(files[cell]).resolve()}" for cell in (*KIT.values(), *PARTS.values())
              if cell not in (CELL, INVERTER)]
    lines += inverter(netlist)
    measures, names = [], []

    def place(source, cells, prefix, state):
        lines.append(f"v{source} {source}_vdd 0 {vdd:g}")
        for group, cell in cells.items():
            lines.append(instance(f"x{prefix}_{group}", cell, orders[cell],
                                  nets_of(cell, prefix, state, f"{source}_vdd"), files[cell]))
        measures.append(f"let {source} = i(v{source})")
        names.append(source)

    for state in function.states(INPUTS):
        tag = leakage.label(state)
        lines.append(f"* state {tag}")
        place(f"cluster_{tag}", {"cell": CELL}, f"cluster_{tag}", state)
        place(f"kit_{tag}", KIT, f"kit_{tag}", state)
        for group, cell in PARTS.items():
            place(f"parts_{tag}_{group}", {group: cell}, f"parts_{tag}", state)
    lines += spice.control(measures, names, analysis="op")
    return lines, names


def powers(values, vdd):
    """Figures from the results of deck(). A supply that does not deliver power is refused: no cell in standby
    gives power back, so the bench is broken."""
    def power(name):
        watts = -values[name] * vdd
        if not watts > 0:
            raise ClusterError(f"the supply {name} delivers {watts:.4g} W, which is no standby power")
        return watts

    cluster, parts, kit, part_powers = {}, {}, {}, {}
    for state in function.states(INPUTS):
        tag = leakage.label(state)
        cluster[tag] = power(f"cluster_{tag}")
        kit[tag] = power(f"kit_{tag}")
        part_powers[tag] = {group: power(f"parts_{tag}_{group}") for group in PARTS}
        parts[tag] = sum(part_powers[tag].values())
    return Figures(cluster, parts, kit, part_powers)


def measure(header, netlist, vdd, folder, extracted=EXTRACTED):
    lines, names = deck(header, netlist, vdd, extracted)
    return powers(spice.run(folder, lines, names), vdd)


def least(powers):
    """(state, W) of least power; the first state wins a tie."""
    return _chosen(selection.least(powers.items(), lambda item: item[1]))


def worst(powers):
    """(state, W) of greatest power; the first state wins a tie."""
    return _chosen(selection.greatest(powers.items(), lambda item: item[1]))


def greatest_ratio(cluster, kit):
    """(state, ratio) of the greatest ratio of the cluster's power to the kit cluster's in the same state."""
    _same_states(cluster, kit, "the kit's cluster")
    return _chosen(selection.greatest([(tag, cluster[tag] / kit[tag]) for tag in cluster], lambda item: item[1]))


def greatest_deviation(cluster, parts):
    """(state, %) of the greatest distance, either way, of the cluster's power from the sum of its parts, over
    that sum."""
    _same_states(cluster, parts, "the sum of the parts")
    deviations = [(tag, abs(cluster[tag] / parts[tag] - 1) * 100) for tag in cluster]
    return _chosen(selection.greatest(deviations, lambda item: item[1]))


def _same_states(first, second, what):
    if sorted(first) != sorted(second):
        raise ClusterError(f"{what} has the states {' '.join(sorted(second))}, not {' '.join(sorted(first))}")
    for tag in first:
        if not (first[tag] > 0 and second[tag] > 0):
            raise ClusterError(f"state {tag} has a power that is not above zero")


def _chosen(item):
    if item is None:
        raise ClusterError("no state to choose from")
    return item


def printed(figures):
    """The figure lines, powers in pW."""
    lines = []
    for name, values in (("cluster", figures.cluster), ("parts", figures.parts), ("kit", figures.kit)):
        lines += [f"{name}_pw_{tag} = {watts * 1e12:.6g}" for tag, watts in values.items()]
    for name, values in (("cluster", figures.cluster), ("kit", figures.kit)):
        lines.append(f"{name}_least_pw = {least(values)[1] * 1e12:.6g}")
        lines.append(f"{name}_worst_pw = {worst(values)[1] * 1e12:.6g}")
    lines.append(f"kit_ratio = {greatest_ratio(figures.cluster, figures.kit)[1]:.6g}")
    lines.append(f"parts_dev_pct = {greatest_deviation(figures.cluster, figures.parts)[1]:.6g}")
    return lines


def main(environment=None, extracted=EXTRACTED):
    environment = os.environ if environment is None else environment
    try:
        bench = spice.bench_environment(environment, "cluster")
        figures = measure(bench.header, bench.netlist, bench.vdd, bench.folder, extracted)
        lines = printed(figures)
    except (ClusterError, SimulationError) as error:
        print(f"efidle.sparecluster: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

from dataclasses import dataclass

from efidle import spice
from efidle.corners import Corner

# the input starts its first edge here, after the operating point has been held for a while
START_NS = 0.1

# time after an input ramp for the output to settle, a fixed part and a part that grows with the load;
# the load part is set by efi_spare_c's inverter, whose two series 0.15 um PMOS at ss stopped 5 % short
# of the supply in 100 ns per pF
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 300.0

# largest time step, a hundredth of the input ramp and a rough output edge
STEP_SHARE = 1 / 100
STEP_MIN_NS = 0.0005
EDGE_NS = 0.005
EDGE_NS_PER_PF = 10.0


@dataclass(frozen=True)
class Device:
    """A cell as characterised: its name, port order, extracted netlist and logic."""

    name: str
    ports: tuple
    netlist: str
    logic: object


@dataclass(frozen=True)
class Point:
    """One transient: pin rises at t1 and falls at t2 with the side inputs held, into a load."""

    pin: str
    output: str
    side: tuple
    fractions: tuple
    slew_ns: float
    load_pf: float
    ramp_ns: float
    t1: float
    t2: float
    stop: float
    step: float


def point(pin, output, side, slew_ns, load_pf, fractions):
    """The input ramps in a straight line over the whole supply, with its slew between the slew thresholds."""
    _, lower, upper = fractions
    ramp = slew_ns / (upper - lower)
    half = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    step = max(STEP_MIN_NS, (ramp + EDGE_NS + EDGE_NS_PER_PF * load_pf) * STEP_SHARE)
    t1 = START_NS
    t2 = t1 + half
    return Point(pin, output, tuple(side.items()), fractions, slew_ns, load_pf, ramp, t1, t2, t2 + half, step)


def transient(corner, device, at, limit=spice.POINT_LIMIT):
    """Deck and result names of one delay point; the pin's output moves at each edge."""
    vdd = corner.vdd
    side = dict(at.side)
    lines = [f"* {device.name} {at.pin} to {at.output}, slew {at.slew_ns:g} ns, load {at.load_pf:g} pF"]
    lines += spice.header(corner, [device.netlist])
    lines += spice.supplies(corner, device, side)
    t1, t2, ramp = at.t1, at.t2, at.ramp_ns
    lines.append(f"v{at.pin} {at.pin} 0 pwl(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {vdd:g} "
                 f"{t2:.6g}n {vdd:g} {t2 + ramp:.6g}n 0)")
    lines.append(f"cload {at.output} 0 {at.load_pf:g}p")
    # the run goes a few steps past the last window so that a measure at its end is inside the data
    lines.append(f".tran {at.step:.6g}n {at.stop + 4 * at.step:.6g}n 0 {at.step:.6g}n")

    rising = not device.logic.evaluate({**side, at.pin: True})[at.output]
    edges = ("fall", "rise") if rising else ("rise", "fall")
    y, a = f"v({at.output})", f"v({at.pin})"
    half, low, high = (share * vdd for share in at.fractions)
    measures = []
    names = []
    for number, (edge, begin, end) in enumerate(((edges[0], t1, t2), (edges[1], t2, at.stop)), start=1):
        first, second = (low, high) if edge == "rise" else (high, low)
        measures += [
            f"meas tran delay{number} trig {a} val={half:g} cross={number} targ {y} val={half:g} cross={number}",
            f"meas tran slew{number} trig {y} val={first:g} {edge}=1 targ {y} val={second:g} {edge}=1",
            f"meas tran charge{number} integ i(v{at.pin}) from={begin:.6g}n to={end:.6g}n",
            f"meas tran supply{number} integ i(vVDD) from={begin:.6g}n to={end:.6g}n",
            f"meas tran level{number} find {y} at={end:.6g}n",
        ]
        names += [f"delay{number}", f"slew{number}", f"charge{number}", f"supply{number}", f"level{number}"]
    lines += spice.control(measures, names, limit)
    return lines, names, edges

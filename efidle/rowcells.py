import math
from dataclasses import dataclass, field

from efidle import primitives
from efidle.geometry import Drawing, Rect
from efidle.primitives import LayoutError
from efidle.tech import nm

CONTACTS = ("both", "one")


@dataclass(frozen=True)
class Fill:
    """Rails, wells, implants and ties, with no device."""

    sites: int


@dataclass(frozen=True)
class Decap:
    """lv PMOS gate capacitors in the NWell half, gate on VSS, with an optional NMOS in the substrate half,
    gate on VDD. contacts is "both" for diffusion contacted on each side of every gate, or "one" for a single
    gate contacted on its left only, whose right diffusion is reached through the inverted channel."""

    sites: int
    contacts: str = "both"
    fingers: int = 1
    nmos: float = 0.0


@dataclass(frozen=True)
class Antenna:
    """A dantenna from VSS (anode) to A (cathode) in the substrate half, of at least junction um2, as wide as
    the Activ margins at the cell's sides allow."""

    sites: int
    junction: float


@dataclass(frozen=True)
class Device:
    """One MOS as drawn: kind "p" or "n", W and L in nm, and the nets of drain, gate, source and body."""

    kind: str
    w: int
    l: int
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class RowLayout:
    width: int
    drawing: Drawing
    nets: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    junction: Rect | None = None


def is_row_cell(cell):
    return isinstance(cell, (Fill, Decap, Antenna))


def draw(cell, rules, template):
    """The layout of a row-support cell: shapes, the Metal1 of each net and the devices drawn."""
    if not isinstance(cell.sites, int) or isinstance(cell.sites, bool) or cell.sites < 1:
        raise LayoutError(f"sites must be a whole number of at least 1, not {cell.sites!r}")
    width = cell.sites * template.site_width
    drawing = Drawing()
    primitives.frame(drawing, template, width)
    layout = RowLayout(width, drawing, {net: [box] for net, box in primitives.rails(template, width).items()})
    if isinstance(cell, Decap):
        _decap(cell, rules, template, layout)
    elif isinstance(cell, Antenna):
        _antenna(cell, rules, template, layout)
    for net, boxes in layout.nets.items():
        drawing.extend("Metal1", boxes)
    return layout


def _margin(rules, template):
    """Least distance from the cell edge to diffusion, for abutment and for the PMOS implant's enclosure."""
    return rules.snap_up(max(rules["Act.b"] // 2, rules["pSD.c"] - template.psd_pmos_overhang))


def _antenna(cell, rules, template, layout):
    if (isinstance(cell.junction, bool) or not isinstance(cell.junction, (int, float))
            or not math.isfinite(cell.junction) or not cell.junction > 0):
        raise LayoutError(f"junction must be an area in um2 above zero, not {cell.junction!r}")

    # n+ Activ keeps half of Act.b from each side, pSD.j from both implants and NW.d from the NWell
    margin = rules.snap_up(rules["Act.b"] // 2)
    width = layout.width - 2 * margin
    low = template.psd_tie_top + rules["pSD.j"]
    high = min(template.psd_pmos_bottom - rules["pSD.j"], template.nwell_bottom - rules["NW.d"])
    # a junction lower than one contact row is drawn one row high
    height = max(rules.snap_up(-(-round(cell.junction * 1e6) // width)), rules["Act.a"],
                 rules["Cnt.a"] + 2 * rules["Cnt.c"])
    if low + height > high:
        raise LayoutError(f"{cell.sites} sites hold a junction of at most {width * (high - low) / 1e6:g} um2, "
                          f"not {cell.junction:g} um2")
    bottom = low + rules.snap_down((high - low - height) // 2)
    junction = Rect(margin, bottom, margin + width, bottom + height)
    layout.nets["A"] = [primitives.dantenna(layout.drawing, rules, template, junction)]
    layout.junction = junction


def _gates(cell, rules, margin, width):
    """x spans of the gates and centres of the contact columns."""
    column = margin + rules["Cnt.c"] + rules["Cnt.a"] // 2
    reach = rules["Cnt.a"] // 2 + rules["Cnt.f"]
    if cell.contacts == "one":
        if cell.fingers != 1:
            raise LayoutError("a decap contacted on one side has one gate")
        gates = [(column + reach, width - margin - rules["Act.c"])]
        columns = [column]
    else:
        between = width - 2 * (column + reach) - (cell.fingers - 1) * 2 * reach
        length = rules.snap_down(between // cell.fingers)
        gates, columns = [], [column]
        left = column + reach
        for _ in range(cell.fingers):
            gates.append((left, left + length))
            columns.append(left + length + reach)
            left = columns[-1] + reach
        # the last column sits against the right margin, whatever the rounding left over
        columns[-1] = width - column
        gates[-1] = (gates[-1][0], columns[-1] - reach)
    # each gate carries a row of poly contacts below it, so it is at least one contact pad long
    shortest = max(rules["Gat.a"], rules["Cnt.a"] + 2 * rules["Cnt.d"])
    for x0, x1 in gates:
        if x1 - x0 < shortest:
            raise LayoutError(f"{cell.sites} sites leave no room for {cell.fingers} gates")
    return gates, columns


def _decap(cell, rules, template, layout):
    if cell.contacts not in CONTACTS:
        raise LayoutError(f"contacts must be one of {', '.join(CONTACTS)}, not {cell.contacts!r}")
    if not isinstance(cell.fingers, int) or isinstance(cell.fingers, bool) or cell.fingers < 1:
        raise LayoutError(f"fingers must be a whole number of at least 1, not {cell.fingers!r}")
    drawing, width = layout.drawing, layout.width
    vss_rail, vdd_rail = layout.nets["VSS"][0], layout.nets["VDD"][0]
    margin = _margin(rules, template)
    gates, columns = _gates(cell, rules, margin, width)

    # pmos diffusion and gates
    p_bottom = template.nwell_bottom + rules["NW.c"]
    p_top = template.psd_pmos_top - rules["pSD.i"]
    drawing.add("Activ", Rect(margin, p_bottom, width - margin, p_top))
    for x0, x1 in gates:
        drawing.add("GatPoly", Rect(x0, p_bottom - rules["Gat.c"], x1, p_top + rules["Gat.c"]))
        drain = "VDD" if cell.contacts == "both" else "p_far"
        layout.devices.append(Device("p", p_top - p_bottom, x1 - x0, drain, "VSS", "VDD", "VDD"))

    # pmos contact columns strapped to VDD
    vdd_bottom = None
    for x in columns:
        contacts = primitives.contact_stack(rules, x, p_bottom, p_top)
        drawing.extend("Cont", contacts)
        metal = primitives.contact_metal(rules, contacts)
        layout.nets["VDD"].append(Rect(metal.x0, metal.y0, metal.x1, vdd_rail.y1))
        vdd_bottom = metal.y0 if vdd_bottom is None else min(vdd_bottom, metal.y0)

    # the pmos gates' poly contacts in the gap, on the highest row that clears the diffusion and VDD
    pad_half = rules["Cnt.a"] // 2
    top = min(p_bottom - rules["Cnt.e"], vdd_bottom - rules["M1.b"] - rules["M1.c1"])
    p_pad_y = rules.snap_down(top - pad_half)
    if not cell.nmos:
        for x0, x1 in gates:
            strip = _pad_row(rules, drawing, (x0, x1), p_bottom, (x0, x1), p_pad_y, grow_up=False)
            layout.nets["VSS"].append(Rect(strip.x0, vss_rail.y0, strip.x1, strip.y1))
        return

    # nmos below, gate on VDD, with its pad row under the pmos pad row
    if cell.fingers != 1 or cell.contacts != "both":
        raise LayoutError("an NMOS is drawn only beside a single pmos gate contacted on both sides")
    n_bottom = template.psd_tie_top + rules["pSD.j"]
    n_width = nm(cell.nmos)
    n_top = n_bottom + n_width
    if n_width % rules.grid:
        raise LayoutError(f"an NMOS {cell.nmos} um wide is off the {rules.grid} nm grid")
    if n_width < max(rules["Act.a"], rules["Cnt.a"] + 2 * rules["Cnt.c"]):
        raise LayoutError(f"an NMOS {cell.nmos} um wide is narrower than its contact column")
    if n_top + rules["NW.d"] > template.nwell_bottom:
        raise LayoutError(f"an NMOS {cell.nmos} um wide does not fit the substrate half")
    (x0, x1), (left, right) = gates[0], columns
    drawing.add("Activ", Rect(margin, n_bottom, width - margin, n_top))
    drawing.add("GatPoly", Rect(x0, n_bottom - rules["Gat.c"], x1, n_top + rules["Gat.c"]))
    layout.devices.append(Device("n", n_width, x1 - x0, "VSS", "VDD", "VSS", "VSS"))
    n_column_top = None
    for x in columns:
        contacts = primitives.contact_stack(rules, x, n_bottom, n_top)
        drawing.extend("Cont", contacts)
        metal = primitives.contact_metal(rules, contacts, grow_up=False)
        layout.nets["VSS"].append(Rect(metal.x0, vss_rail.y0, metal.x1, metal.y1))
        n_column_top = metal.y1 if n_column_top is None else max(n_column_top, metal.y1)
    n_pad_y = rules.snap_up(max(n_top + rules["Cnt.e"], n_column_top + rules["M1.b"] + rules["M1.c1"]) + pad_half)
    if n_pad_y + pad_half + rules["Cnt.d"] + rules["Gat.b"] > p_pad_y - pad_half - rules["Cnt.d"]:
        raise LayoutError(f"an NMOS {cell.nmos} um wide leaves no room for both gates' poly contacts")

    # the pmos pads reach VSS down the left column, the nmos pads VDD up the right one
    column_half = rules["Cnt.a"] // 2 + rules["M1.c1"]
    strap_gap = rules["M1.b"] + rules["M1.c1"] + pad_half
    p_strip = _pad_row(rules, drawing, (x0, x1), p_bottom, (x0, right - column_half - strap_gap), p_pad_y,
                       reach=left - column_half, grow_up=False)
    n_strip = _pad_row(rules, drawing, (x0, x1), n_top, (left + column_half + strap_gap, x1), n_pad_y,
                       reach=right + column_half)
    layout.nets["VSS"].append(Rect(left - column_half, vss_rail.y0, left + column_half, p_strip.y1))
    layout.nets["VDD"].append(Rect(right - column_half, n_strip.y0, right + column_half, vdd_rail.y1))
    layout.nets["VSS"].append(p_strip)
    layout.nets["VDD"].append(n_strip)


def _pad_row(rules, drawing, gate, edge, span, y, reach=None, grow_up=True):
    """Poly contacts in a row at height y, inside the x span, on a gate whose poly is extended from the
    diffusion edge at y = edge to hold them, under a Metal1 strip that runs out to x = reach where a strap
    meets it. A strip too small for M1.d grows up or down as told, away from the other net. Returns the strip."""
    size, space, enclosure = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.d"]
    gate_x0, gate_x1 = gate
    low = max(gate_x0, span[0]) + enclosure
    high = min(gate_x1, span[1]) - enclosure
    count = (high - low + space) // (size + space)
    if count < 1:
        raise LayoutError("no room for a poly contact on the gate")
    used = count * size + (count - 1) * space
    start = rules.snap_down(low + (high - low - used) // 2)
    contacts = [Rect(start + k * (size + space), y - size // 2, start + k * (size + space) + size, y + size // 2)
                for k in range(count)]
    drawing.extend("Cont", contacts)
    pad_low, pad_high = y - size // 2 - enclosure, y + size // 2 + enclosure
    drawing.add("GatPoly", Rect(gate_x0, min(pad_low, edge), gate_x1, max(pad_high, edge)))
    cover = primitives.contact_metal(rules, contacts, grow_up=grow_up)
    if reach is not None:
        cover = Rect(min(cover.x0, reach), cover.y0, max(cover.x1, reach), cover.y1)
    return cover


def schematic(name, layout):
    """A SPICE subcircuit of the devices drawn, for a study candidate that has no hand-written schematic."""
    lines = [f".subckt {name} VDD VSS"]
    for number, device in enumerate(layout.devices):
        model = "sg13_lv_pmos" if device.kind == "p" else "sg13_lv_nmos"
        lines.append(f"XM{number} {device.drain} {device.gate} {device.source} {device.body} {model} "
                     f"w={device.w / 1000:g}u l={device.l / 1000:g}u ng=1 m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"

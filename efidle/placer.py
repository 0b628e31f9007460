from dataclasses import dataclass, field

from efidle import primitives
from efidle.geometry import Drawing, Rect, clipped, union_area
from efidle.primitives import LayoutError
from efidle.tech import nm

RAILS = ("VSS", "VDD")

# the library's input pin, large enough for a Via1 from either routing direction
INPUT_PIN = (260, 360)


@dataclass(frozen=True)
class Mos:
    name: str
    gate: str
    w: float
    l: float = 0.13


@dataclass
class Cell:
    sites: int
    nmos: list
    pmos: list
    low: tuple = ()
    probes: tuple = ()


@dataclass(frozen=True)
class Terminal:
    net: str
    metal: Rect
    kind: str
    column: int


@dataclass
class Placement:
    width: int
    drawing: Drawing
    terminals: list = field(default_factory=list)
    gate_area: dict = field(default_factory=dict)
    diffusion_area: dict = field(default_factory=dict)


def _split(row, name):
    if len(row) < 3 or len(row) % 2 == 0:
        raise LayoutError(f"{name} row must alternate net, device, net: {row}")
    nets, devices = row[0::2], row[1::2]
    for net in nets:
        if not isinstance(net, str):
            raise LayoutError(f"{name} row holds {net!r} where a diffusion net belongs")
    for device in devices:
        if not isinstance(device, Mos):
            raise LayoutError(f"{name} row holds {device!r} where a device belongs")
        for size in (device.w, device.l):
            if not isinstance(size, (int, float)) or isinstance(size, bool):
                raise LayoutError(f"{device.name}: W and L must be numbers in um, not {size!r}")
    return nets, devices


def place(cell, rules, template):
    nets_n, devices_n = _split(cell.nmos, "NMOS")
    nets_p, devices_p = _split(cell.pmos, "PMOS")
    if len(devices_n) != len(devices_p):
        raise LayoutError("NMOS and PMOS rows need the same number of gate columns")
    for device_n, device_p in zip(devices_n, devices_p):
        if device_n.gate != device_p.gate:
            raise LayoutError(f"gate column {device_n.name}/{device_p.name} holds two inputs, "
                              f"{device_n.gate} and {device_p.gate}")
    width = cell.sites * template.site_width
    drawing = Drawing()
    primitives.frame(drawing, template, width)

    # row bounds
    n_bottom = template.psd_tie_top + rules["pSD.j"]
    n_limit = template.nwell_bottom - rules["NW.d"]
    p_top = template.psd_pmos_top - rules["pSD.i"]
    p_limit = template.nwell_bottom + rules["NW.c"]
    widths_n = [nm(device.w) for device in devices_n]
    widths_p = [nm(device.w) for device in devices_p]
    for device, w in zip(devices_n, widths_n):
        if n_bottom + w > n_limit:
            raise LayoutError(f"{device.name}: W {device.w} um is wider than the NMOS row")
    for device, w in zip(devices_p, widths_p):
        if p_top - w < p_limit:
            raise LayoutError(f"{device.name}: W {device.w} um is wider than the PMOS row")
    for device in list(devices_n) + list(devices_p):
        if nm(device.w) < rules["Act.a"] or nm(device.l) < rules["Gat.a"]:
            raise LayoutError(f"{device.name}: W or L below the kit's least")

    # columns
    columns = len(nets_n)
    steps = _steps(devices_n, devices_p, rules)
    left = _left(rules, width, steps)
    if left is None:
        raise LayoutError(f"{cell.sites} sites are too narrow for {columns - 1} gate columns")
    xs = [left]
    gate_xs = []
    for step in steps:
        gate_xs.append(xs[-1] + step)
        xs.append(xs[-1] + 2 * step)

    # fingers and gate poly
    poly_n, poly_p = [], []
    activ_n, activ_p = [], []
    for index, device in enumerate(devices_n):
        activ, poly = primitives.mos_finger(rules, gate_xs[index], nm(device.l), n_bottom,
                                            widths_n[index], xs[index], xs[index + 1])
        activ_n.append(drawing.add("Activ", activ))
        poly_n.append(poly)
    for index, device in enumerate(devices_p):
        activ, poly = primitives.mos_finger(rules, gate_xs[index], nm(device.l), p_top - widths_p[index],
                                            widths_p[index], xs[index], xs[index + 1])
        activ_p.append(drawing.add("Activ", activ))
        poly_p.append(poly)
    for lower, upper in zip(poly_n, poly_p):
        drawing.add("GatPoly", lower)
        drawing.add("GatPoly", upper)
        narrow = lower if lower.width <= upper.width else upper
        drawing.add("GatPoly", Rect(narrow.x0, lower.y0, narrow.x1, upper.y1))

    # diffusion columns
    placement = Placement(width=width, drawing=drawing)
    metal_n, metal_p = [], []
    for index in range(columns):
        for row, nets, widths, column_metal, row_activ in (("n", nets_n, widths_n, metal_n, activ_n),
                                                            ("p", nets_p, widths_p, metal_p, activ_p)):
            beside = [widths[k] for k in (index - 1, index) if 0 <= k < len(widths)]
            height = max(beside)
            net = nets[index]
            if row == "n":
                activ = primitives.diffusion_column(rules, xs[index], n_bottom, height)
            else:
                activ = primitives.diffusion_column(rules, xs[index], p_top - height, height)
                activ = activ.moved(0, p_top - activ.y1)
            row_activ.append(drawing.add("Activ", activ))
            low = net in cell.low
            contacts = primitives.contact_stack(rules, xs[index], activ.y0, activ.y1,
                                                count=1 if low else None)
            if low and row == "p":
                contacts = [c.moved(0, activ.y1 - rules["Cnt.c"] - c.y1) for c in contacts]
            drawing.extend("Cont", contacts)
            metal = primitives.contact_metal(rules, contacts, grow_up=(row == "n"))
            column_metal.append(metal)
            placement.terminals.append(Terminal(net, metal, row, index))

    # diffusion of each net between its gates
    for nets, row_activ, row_poly in ((nets_n, activ_n, poly_n), (nets_p, activ_p, poly_p)):
        for index, net in enumerate(nets):
            x_low = row_poly[index - 1].x1 if index > 0 else min(box.x0 for box in row_activ)
            x_high = row_poly[index].x0 if index < len(row_poly) else max(box.x1 for box in row_activ)
            area = union_area(clipped(row_activ, x_low, x_high))
            placement.diffusion_area[net] = placement.diffusion_area.get(net, 0) + area

    # poly contact pads
    gap_track = _gap_track(template, n_limit, p_limit)
    # a column is free in the gap where one side is a strap to its own rail
    crossing = [nets_n[index] != "VSS" and nets_p[index] != "VDD" for index in range(columns)]
    taken = set()
    activ_n_top = max(box.y1 for box in activ_n)
    activ_p_bottom = min(box.y0 for box in activ_p)
    for index, device in enumerate(devices_n):
        choices = [k for k in (index, index + 1) if not crossing[k] and k not in taken]
        if not choices:
            raise LayoutError(f"gate {device.gate} of {device.name} has no free column beside it "
                              f"for its poly contact")
        pad_column = choices[0]
        taken.add(pad_column)
        pad_x = xs[pad_column]
        cont, pad_poly, pad_metal = primitives.poly_contact(rules, pad_x, 0, *INPUT_PIN)
        y = _pad_centre(rules, gap_track, template.track_pitch, cont, pad_poly, pad_metal, activ_n_top, metal_n,
                        activ_p_bottom, metal_p, device.gate)
        cont, pad_poly, pad_metal = (box.moved(0, y) for box in (cont, pad_poly, pad_metal))
        drawing.add("Cont", cont)
        drawing.add("GatPoly", pad_poly)
        gate = poly_n[index]
        jog = Rect(min(gate.x0, pad_poly.x0), pad_poly.y0, max(gate.x1, pad_poly.x1), pad_poly.y1)
        drawing.add("GatPoly", jog)
        placement.terminals.append(Terminal(device.gate, pad_metal, "gate", pad_column))
    for device in list(devices_n) + list(devices_p):
        placement.gate_area[device.gate] = placement.gate_area.get(device.gate, 0) + nm(device.w) * nm(device.l)
    return placement


def _steps(devices_n, devices_p, rules):
    """Half the pitch of each gate column, from its contacts, its widest L and any dog-bone beside it."""
    half_contact = rules["Cnt.a"] // 2
    steps = []
    for device_n, device_p in zip(devices_n, devices_p):
        reach = 0
        for device in (device_n, device_p):
            dog_bone = primitives.needs_dog_bone(rules, nm(device.w))
            clearance = primitives.contact_clearance(rules, dog_bone)
            reach = max(reach, half_contact + clearance + (nm(device.l) + 1) // 2)
        steps.append(rules.snap_up(reach))
    return steps


def _left(rules, width, steps):
    """The first column's centre in a cell of this width, or None where the columns do not fit."""
    edge = rules["Cnt.a"] // 2 + rules["Cnt.c"]
    left = rules.snap_down((width - 2 * sum(steps)) // 2)
    return left if left - edge >= rules["Act.b"] // 2 else None


def least_sites(nmos, pmos, rules, template):
    """The fewest sites that hold the rows' gate columns."""
    _, devices_n = _split(nmos, "NMOS")
    _, devices_p = _split(pmos, "PMOS")
    if len(devices_n) != len(devices_p):
        raise LayoutError("NMOS and PMOS rows need the same number of gate columns")
    steps = _steps(devices_n, devices_p, rules)
    sites = 1
    while _left(rules, sites * template.site_width, steps) is None:
        sites += 1
    return sites


def _gap_track(template, n_limit, p_limit):
    pitch, offset = template.track_pitch, template.track_offset
    tracks = [offset + k * pitch for k in range(template.height // pitch + 1)]
    inside = [track for track in tracks if n_limit < track < p_limit]
    if len(inside) != 1:
        raise LayoutError(f"expected one Metal1 track between the rows, found {len(inside)}")
    return inside[0]


def _pad_centre(rules, track, pitch, cont, poly, metal, activ_n_top, metal_n, activ_p_bottom, metal_p, net):
    """Lowest pad centre at or above the gap track that keeps its rules to both rows."""
    metal_n_top = max(box.y1 for box in metal_n)
    metal_p_bottom = min(box.y0 for box in metal_p)
    # the track below stays open for a trunk that passes under the pad, as Y does in a NAND2
    trunk_top = track - pitch + rules["M1.a"] // 2
    lowest = max(
        track,
        trunk_top + rules["M1.b"] - metal.y0,
        metal_n_top + rules["M1.b"] - metal.y0,
        activ_n_top + rules["Cnt.e"] - cont.y0,
        activ_n_top + rules["Gat.d"] - poly.y0,
    )
    y = rules.snap_up(lowest)
    if (y + metal.y1 + rules["M1.b"] > metal_p_bottom
            or y + cont.y1 + rules["Cnt.e"] > activ_p_bottom
            or y + poly.y1 + rules["Gat.d"] > activ_p_bottom):
        raise LayoutError(f"the poly contact of {net} does not fit between the rows")
    return y

from dataclasses import dataclass, field

from efidle import primitives
from efidle.geometry import Drawing, Rect, clipped, union_area
from efidle.primitives import LayoutError
from efidle.tech import nm

RAILS = ("VSS", "VDD")

# the library's input pin, large enough for a Via1 from either routing direction
INPUT_PIN = (260, 360)


class Break:
    """A diffusion break between two nets of a row, at the same place in both rows."""

    def __repr__(self):
        return "BREAK"


BREAK = Break()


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


@dataclass
class _Row:
    """One row of devices as placed: nets between the gates, devices, widths and finger shapes."""

    kind: str
    nets: list
    devices: list
    widths: list
    breaks: tuple = ()
    activ: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    metal: list = field(default_factory=list)


def _split(row, name):
    """Nets of the row's columns, its devices, and the device counts before each break."""
    if len(row) < 3 or not isinstance(row[0], str) or not isinstance(row[-1], str):
        raise LayoutError(f"{name} row must alternate net, device, net: {row}")
    nets, devices, breaks = [row[0]], [], []
    for item, net in zip(row[1::2], row[2::2]):
        if not isinstance(net, str):
            raise LayoutError(f"{name} row holds {net!r} where a diffusion net belongs")
        if isinstance(item, Break):
            if breaks and breaks[-1] == len(devices) or not devices:
                raise LayoutError(f"{name} row has a break with no device before it: {row}")
            breaks.append(len(devices))
        elif isinstance(item, Mos):
            for size in (item.w, item.l):
                if not isinstance(size, (int, float)) or isinstance(size, bool):
                    raise LayoutError(f"{item.name}: W and L must be numbers in um, not {size!r}")
            devices.append(item)
        else:
            raise LayoutError(f"{name} row holds {item!r} where a device belongs")
        nets.append(net)
    if len(row) % 2 == 0:
        raise LayoutError(f"{name} row must alternate net, device, net: {row}")
    if breaks and breaks[-1] == len(devices):
        raise LayoutError(f"{name} row ends in a break with no device after it: {row}")
    return nets, devices, tuple(breaks)


def _rows(nmos, pmos):
    nets_n, devices_n, breaks_n = _split(nmos, "NMOS")
    nets_p, devices_p, breaks_p = _split(pmos, "PMOS")
    if len(devices_n) != len(devices_p):
        raise LayoutError("NMOS and PMOS rows need the same number of gate columns")
    if breaks_n != breaks_p:
        raise LayoutError("NMOS and PMOS rows need their breaks after the same gate columns")
    return (_Row("n", nets_n, devices_n, [nm(device.w) for device in devices_n], breaks_n),
            _Row("p", nets_p, devices_p, [nm(device.w) for device in devices_p], breaks_p))


def _lefts(row):
    """The column on the left of each device."""
    return [index + sum(1 for count in row.breaks if count <= index) for index in range(len(row.devices))]


def _beside(row, column):
    """Indices of the devices on either side of a column."""
    return [index for index, left in enumerate(_lefts(row)) if column in (left, left + 1)]


def break_pitch(rules):
    """Centre distance of the contacted columns on either side of a diffusion break."""
    activ = 2 * (rules["Cnt.a"] // 2 + rules["Cnt.c"]) + rules["Act.b"]
    poly = 2 * (rules["Cnt.a"] // 2 + rules["Cnt.d"]) + rules["Gat.b"]
    metal = INPUT_PIN[0] + rules["M1.b"]
    return rules.snap_up(max(activ, poly, metal))


def place(cell, rules, template):
    row_n, row_p = _rows(cell.nmos, cell.pmos)
    bounds = _bounds(rules, template)
    _check_sizes(rules, row_n, row_p, bounds)
    width = cell.sites * template.site_width
    drawing = Drawing()
    primitives.frame(drawing, template, width)
    placement = Placement(width=width, drawing=drawing)

    steps = _steps(row_n.devices, row_p.devices, rules)
    left = _left(rules, width, steps, len(row_n.breaks))
    if left is None:
        raise LayoutError(f"{cell.sites} sites are too narrow for {len(steps)} gate columns")
    xs, gate_xs = [left], []
    for index, step in enumerate(steps):
        if index in row_n.breaks:
            xs.append(xs[-1] + break_pitch(rules))
        gate_xs.append(xs[-1] + step)
        xs.append(xs[-1] + 2 * step)

    _fingers(rules, drawing, row_n, row_p, bounds, xs, gate_xs)
    _diffusion(rules, placement, row_n, row_p, bounds, xs, cell.low)
    _diffusion_areas(placement, row_n, row_p, xs)
    _pads(rules, template, placement, row_n, row_p, bounds, xs, _quiet(row_n, row_p, cell.low))
    for device in list(row_n.devices) + list(row_p.devices):
        placement.gate_area[device.gate] = placement.gate_area.get(device.gate, 0) + nm(device.w) * nm(device.l)
    return placement


@dataclass(frozen=True)
class _Bounds:
    n_bottom: int
    n_limit: int
    p_top: int
    p_limit: int


def _bounds(rules, template):
    return _Bounds(n_bottom=template.psd_tie_top + rules["pSD.j"],
                   n_limit=template.nwell_bottom - rules["NW.d"],
                   p_top=template.psd_pmos_top - rules["pSD.i"],
                   p_limit=template.nwell_bottom + rules["NW.c"])


def _check_sizes(rules, row_n, row_p, bounds):
    for device, w in zip(row_n.devices, row_n.widths):
        if bounds.n_bottom + w > bounds.n_limit:
            raise LayoutError(f"{device.name}: W {device.w} um is wider than the NMOS row")
    for device, w in zip(row_p.devices, row_p.widths):
        if bounds.p_top - w < bounds.p_limit:
            raise LayoutError(f"{device.name}: W {device.w} um is wider than the PMOS row")
    for device in list(row_n.devices) + list(row_p.devices):
        if nm(device.w) < rules["Act.a"] or nm(device.l) < rules["Gat.a"]:
            raise LayoutError(f"{device.name}: W or L below the kit's least")


def _fingers(rules, drawing, row_n, row_p, bounds, xs, gate_xs):
    lefts = _lefts(row_n)
    for row in (row_n, row_p):
        for index, (device, w) in enumerate(zip(row.devices, row.widths)):
            bottom = bounds.n_bottom if row is row_n else bounds.p_top - w
            activ, poly = primitives.mos_finger(rules, gate_xs[index], nm(device.l), bottom, w,
                                                xs[lefts[index]], xs[lefts[index] + 1])
            row.activ.append(drawing.add("Activ", activ))
            row.poly.append(poly)
    for device_n, device_p, lower, upper in zip(row_n.devices, row_p.devices, row_n.poly, row_p.poly):
        drawing.add("GatPoly", lower)
        drawing.add("GatPoly", upper)
        if device_n.gate == device_p.gate:
            narrow = lower if lower.width <= upper.width else upper
            drawing.add("GatPoly", Rect(narrow.x0, lower.y0, narrow.x1, upper.y1))


def _diffusion(rules, placement, row_n, row_p, bounds, xs, low_nets):
    drawing = placement.drawing
    for index in range(len(xs)):
        for row in (row_n, row_p):
            height = max(row.widths[k] for k in _beside(row, index))
            net = row.nets[index]
            if row is row_n:
                activ = primitives.diffusion_column(rules, xs[index], bounds.n_bottom, height)
            else:
                activ = primitives.diffusion_column(rules, xs[index], bounds.p_top - height, height)
                activ = activ.moved(0, bounds.p_top - activ.y1)
            row.activ.append(drawing.add("Activ", activ))
            low = net in low_nets
            contacts = primitives.contact_stack(rules, xs[index], activ.y0, activ.y1,
                                                count=1 if low else None)
            if low and row is row_p:
                contacts = [c.moved(0, activ.y1 - rules["Cnt.c"] - c.y1) for c in contacts]
            drawing.extend("Cont", contacts)
            metal = primitives.contact_metal(rules, contacts, grow_up=(row is row_n))
            row.metal.append(metal)
            placement.terminals.append(Terminal(net, metal, row.kind, index))


def _diffusion_areas(placement, row_n, row_p, xs):
    """Activ of each net between the gate poly on either side of its columns, or the middle of a break."""
    lefts = _lefts(row_n)
    for row in (row_n, row_p):
        for index, net in enumerate(row.nets):
            before = [k for k, left in enumerate(lefts) if left + 1 == index]
            after = [k for k, left in enumerate(lefts) if left == index]
            if before:
                x_low = row.poly[before[0]].x1
            elif index > 0:
                x_low = (xs[index - 1] + xs[index]) // 2
            else:
                x_low = min(box.x0 for box in row.activ)
            if after:
                x_high = row.poly[after[0]].x0
            elif index < len(xs) - 1:
                x_high = (xs[index] + xs[index + 1]) // 2
            else:
                x_high = max(box.x1 for box in row.activ)
            area = union_area(clipped(row.activ, x_low, x_high))
            placement.diffusion_area[net] = placement.diffusion_area.get(net, 0) + area


def _quiet(row_n, row_p, low_nets):
    """Low nets that no wire leaves: one diffusion column in all and no gate."""
    gates = {device.gate for device in list(row_n.devices) + list(row_p.devices)}
    uses = row_n.nets + row_p.nets
    return {net for net in low_nets if uses.count(net) == 1 and net not in gates}


def _pads(rules, template, placement, row_n, row_p, bounds, xs, quiet=frozenset()):
    """Poly contacts in the gap: one for each shared gate column, or for a run of columns of one gate, and
    two for a split one."""
    gap_track = _gap_track(template, bounds.n_limit, bounds.p_limit)
    gap = _Gap(rules, row_n, row_p, gap_track, template.track_pitch)
    columns = len(xs)
    lefts = _lefts(row_n)
    # a column is free in the gap where one side is a strap to its own rail, or where no wire leaves either side
    crossing = [row_n.nets[index] != "VSS" and row_p.nets[index] != "VDD"
                and not (row_n.nets[index] in quiet and row_p.nets[index] in quiet) for index in range(columns)]
    taken = {}

    # split gate columns first, since they can use only the two columns beside them
    for index, (device_n, device_p) in enumerate(zip(row_n.devices, row_p.devices)):
        if device_n.gate == device_p.gate:
            continue
        low_column, high_column = _split_columns(index, lefts[index], row_n, row_p, taken)
        low_y = gap.lowest(device_n.gate)
        low = _pad(rules, xs[low_column], low_y)
        high = _pad(rules, xs[high_column], gap.above(low_y, device_n.gate, device_p.gate))
        taken[low_column] = (device_n.gate, low)
        taken[high_column] = (device_p.gate, high)
        for pad, device, column, gate in ((low, device_n, low_column, row_n.poly[index]),
                                          (high, device_p, high_column, row_p.poly[index])):
            _draw_pad(placement, pad, gate, device, column, split=True)

    for index, (device_n, device_p) in enumerate(zip(row_n.devices, row_p.devices)):
        if device_n.gate != device_p.gate:
            continue
        beside = (lefts[index], lefts[index] + 1)
        shared = [k for k in beside if k in taken and taken[k][0] == device_n.gate]
        if shared:
            _draw_strap(placement, taken[shared[0]][1], row_n.poly[index])
            continue
        choices = [k for k in beside if not crossing[k] and k not in taken
                   and not _hemmed(row_n, row_p, k, index, device_n.gate)]
        if not choices:
            raise LayoutError(f"gate {device_n.gate} of {device_n.name} has no free column beside it "
                              f"for its poly contact")
        column = choices[0]
        pad = _pad(rules, xs[column], gap.shared(device_n.gate))
        taken[column] = (device_n.gate, pad)
        _draw_pad(placement, pad, row_n.poly[index], device_n, column)


def _hemmed(row_n, row_p, column, index, gate):
    """Whether a device on the column's other side has a gate of another net, too near a pad's poly."""
    return any(row_n.devices[k].gate != gate or row_p.devices[k].gate != gate
               for k in _beside(row_n, column) if k != index)


@dataclass(frozen=True)
class _PadShapes:
    cont: Rect
    poly: Rect
    metal: Rect


def _pad(rules, x, y):
    return _PadShapes(*primitives.poly_contact(rules, x, y, *INPUT_PIN))


def _draw_strap(placement, pad, gate):
    placement.drawing.add("GatPoly", Rect(min(gate.x0, pad.poly.x0), pad.poly.y0, max(gate.x1, pad.poly.x1),
                                          pad.poly.y1))


def _draw_pad(placement, pad, gate, device, column, split=False):
    drawing = placement.drawing
    drawing.add("Cont", pad.cont)
    drawing.add("GatPoly", pad.poly)
    _draw_strap(placement, pad, gate)
    if split:
        drawing.add("GatPoly", Rect(gate.x0, min(gate.y0, pad.poly.y0), gate.x1, max(gate.y1, pad.poly.y1)))
    placement.terminals.append(Terminal(device.gate, pad.metal, "gate", column))


def _split_columns(index, left, row_n, row_p, taken):
    """Columns for the NMOS gate's pad, low in the gap, and the PMOS gate's pad above it."""
    gate_n, gate_p = row_n.devices[index].gate, row_p.devices[index].gate

    # the lower pad needs nothing rising from the NMOS row, the upper one nothing coming down from the PMOS row
    def holds_low(k):
        return (row_n.nets[k] in ("VSS", gate_n) and row_p.nets[k] in ("VDD", gate_n)
                and not any(j != index for j in _beside(row_n, k)))

    def holds_high(k):
        return (row_p.nets[k] in ("VDD", gate_p) and row_n.nets[k] in ("VSS", gate_p)
                and not any(j != index for j in _beside(row_n, k)))

    for low, high in ((left, left + 1), (left + 1, left)):
        if low not in taken and high not in taken and holds_low(low) and holds_high(high):
            return low, high
    raise LayoutError(f"split gate column {row_n.devices[index].name}/{row_p.devices[index].name} "
                      f"({gate_n} below, {gate_p} above) has no pair of columns beside it where "
                      f"each pad meets only a rail strap or its own net")


class _Gap:
    """Pad centres between the rows that keep the rules to both rows and to each other."""

    def __init__(self, rules, row_n, row_p, track, pitch):
        self.rules = rules
        self.track, self.pitch = track, pitch
        self.activ_n_top = max(box.y1 for box in row_n.activ)
        self.activ_p_bottom = min(box.y0 for box in row_p.activ)
        self.metal_n_top = max(box.y1 for box in row_n.metal)
        self.metal_p_bottom = min(box.y0 for box in row_p.metal)
        self.shape = _pad(rules, 0, 0)

    def _clear_of_n(self):
        rules, shape = self.rules, self.shape
        return max(self.metal_n_top + rules["M1.b"] - shape.metal.y0,
                   self.activ_n_top + rules["Cnt.e"] - shape.cont.y0,
                   self.activ_n_top + rules["Gat.d"] - shape.poly.y0)

    def _fits(self, y, net):
        rules, shape = self.rules, self.shape
        if (y + shape.metal.y1 + rules["M1.b"] > self.metal_p_bottom
                or y + shape.cont.y1 + rules["Cnt.e"] > self.activ_p_bottom
                or y + shape.poly.y1 + rules["Gat.d"] > self.activ_p_bottom):
            raise LayoutError(f"the poly contact of {net} does not fit between the rows")
        return y

    def shared(self, net):
        """Lowest centre at or above the gap track, leaving the track below free for a trunk."""
        trunk_top = self.track - self.pitch + self.rules["M1.a"] // 2
        lowest = max(self.track, trunk_top + self.rules["M1.b"] - self.shape.metal.y0, self._clear_of_n())
        return self._fits(self.rules.snap_up(lowest), net)

    def lowest(self, net):
        return self._fits(self.rules.snap_up(self._clear_of_n()), net)

    def above(self, low_y, low_net, net):
        """Lowest centre for an upper pad, in the next column, whose poly clears the lower pad's."""
        rules, shape = self.rules, self.shape
        lowest = max(low_y + shape.poly.height + rules["Gat.b"], self._clear_of_n())
        y = rules.snap_up(lowest)
        try:
            return self._fits(y, net)
        except LayoutError:
            raise LayoutError(f"the split gate's poly contacts of {low_net} and {net} do not fit "
                              f"one above the other between the rows") from None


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


def _left(rules, width, steps, breaks=0):
    """The first column's centre in a cell of this width, or None where the columns do not fit."""
    edge = rules["Cnt.a"] // 2 + rules["Cnt.c"]
    left = rules.snap_down((width - 2 * sum(steps) - breaks * break_pitch(rules)) // 2)
    return left if left - edge >= rules["Act.b"] // 2 else None


def least_sites(nmos, pmos, rules, template):
    """The fewest sites that hold the rows' gate columns."""
    row_n, row_p = _rows(nmos, pmos)
    steps = _steps(row_n.devices, row_p.devices, rules)
    sites = 1
    while _left(rules, sites * template.site_width, steps, len(row_n.breaks)) is None:
        sites += 1
    return sites


def _gap_track(template, n_limit, p_limit):
    pitch, offset = template.track_pitch, template.track_offset
    tracks = [offset + k * pitch for k in range(template.height // pitch + 1)]
    inside = [track for track in tracks if n_limit < track < p_limit]
    if len(inside) != 1:
        raise LayoutError(f"expected one Metal1 track between the rows, found {len(inside)}")
    return inside[0]

from dataclasses import dataclass, field

from efidle.geometry import Rect
from efidle.placer import RAILS
from efidle.primitives import rails


class RouteError(Exception):
    pass


@dataclass
class Routing:
    nets: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)


class _Board:
    """Metal1 placed so far, by net, with the spacing each pair needs."""

    def __init__(self, rules, rail_boxes):
        self.rules = rules
        self.shapes = []
        self.rail_boxes = set(rail_boxes.values())

    def add(self, net, box):
        self.shapes.append((net, box))

    def spacing(self, box, other):
        if other in self.rail_boxes or box in self.rail_boxes:
            return self.rules["M1.e"]
        return self.rules["M1.b"]

    def blocker(self, net, boxes):
        """The first other net that one of the boxes comes too close to."""
        for box in boxes:
            for other_net, other in self.shapes:
                if other_net != net and box.distance(other) < self.spacing(box, other):
                    return other_net, box, other
        return None


def _tracks(template, rules, rail_boxes):
    pitch, offset = template.track_pitch, template.track_offset
    width = rules["M1.a"]
    usable = []
    for k in range(template.height // pitch + 1):
        y = offset + k * pitch
        trunk = Rect(0, y - width // 2, 1, y - width // 2 + width)
        if all(trunk.distance(rail) >= rules["M1.e"] for rail in rail_boxes.values()):
            usable.append(y)
    return usable


def _branch(terminals, y_low, y_high):
    """Vertical Metal1 in one column from y_low to y_high, as wide as its terminals."""
    x0 = min(t.metal.x0 for t in terminals)
    x1 = max(t.metal.x1 for t in terminals)
    return Rect(x0, min(y_low, min(t.metal.y0 for t in terminals)),
                x1, max(y_high, max(t.metal.y1 for t in terminals)))


def _by_column(terminals):
    columns = {}
    for terminal in terminals:
        columns.setdefault(terminal.column, []).append(terminal)
    return dict(sorted(columns.items()))


def _trunk_shapes(rules, columns, y):
    width = rules["M1.a"]
    bottom, top = y - width // 2, y - width // 2 + width
    boxes = []
    for group in columns.values():
        boxes.append(_branch(group, bottom, top))
    left = min(box.x0 for box in boxes)
    right = max(box.x1 for box in boxes)
    boxes.append(Rect(left, bottom, right, top))
    return boxes


def _above(columns_a, columns_b):
    """Whether net a has a terminal above one of net b's in a shared column."""
    for column, group_a in columns_a.items():
        for terminal_b in columns_b.get(column, []):
            if any(t.metal.y0 > terminal_b.metal.y1 for t in group_a):
                return True
    return False


def _joined(a, b):
    overlap_x = min(a.x1, b.x1) - max(a.x0, b.x0)
    overlap_y = min(a.y1, b.y1) - max(a.y0, b.y0)
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


def _connected(boxes):
    reached = {0}
    frontier = [0]
    while frontier:
        current = boxes[frontier.pop()]
        for index, box in enumerate(boxes):
            if index not in reached and _joined(current, box):
                reached.add(index)
                frontier.append(index)
    return len(reached) == len(boxes)


def route(placement, rules, template, ports):
    width = placement.width
    rail_boxes = rails(template, width)
    board = _Board(rules, rail_boxes)
    routing = Routing()
    terminals = {}
    for terminal in placement.terminals:
        terminals.setdefault(terminal.net, []).append(terminal)

    # fixed metal
    for net, box in rail_boxes.items():
        board.add(net, box)
        routing.nets.setdefault(net, []).append(box)
    for net, group in terminals.items():
        for terminal in group:
            clash = board.blocker(net, [terminal.metal])
            if clash:
                raise RouteError(f"terminals of nets {net} and {clash[0]} are closer than Metal1 spacing")
            board.add(net, terminal.metal)
            routing.nets.setdefault(net, []).append(terminal.metal)

    # rail straps
    for net in RAILS:
        rail = rail_boxes[net]
        for terminal in terminals.get(net, []):
            box = terminal.metal
            strap = Rect(box.x0, min(box.y0, rail.y0), box.x1, max(box.y1, rail.y1))
            clash = board.blocker(net, [strap])
            if clash:
                raise RouteError(f"net {net} would cross net {clash[0]} on its way to the rail "
                                 f"at x = {box.centre[0] / 1000:.3f} um")
            board.add(net, strap)
            routing.nets[net].append(strap)

    # nets in one column
    trunk_nets = []
    for net, group in terminals.items():
        if net in RAILS or len(group) < 2:
            continue
        columns = _by_column(group)
        if len(columns) > 1:
            trunk_nets.append(net)
            continue
        branch = _branch(group, min(t.metal.y0 for t in group), max(t.metal.y1 for t in group))
        clash = board.blocker(net, [branch])
        if clash:
            raise RouteError(f"net {net} would cross net {clash[0]} in its column")
        board.add(net, branch)
        routing.nets[net].append(branch)

    # trunks by the left-edge algorithm under the vertical constraint graph
    columns = {net: _by_column(terminals[net]) for net in trunk_nets}
    above = {net: {other for other in trunk_nets if other != net and _above(columns[other], columns[net])}
             for net in trunk_nets}
    for net in trunk_nets:
        for other in above[net]:
            if net in above[other]:
                raise RouteError(f"nets {net} and {other} each need their trunk above the other's")
    order = sorted(trunk_nets, key=lambda net: (min(t.metal.x0 for t in terminals[net]), net))
    placed = {}
    blocked = {net: [] for net in trunk_nets}
    for y in sorted(_tracks(template, rules, rail_boxes), reverse=True):
        for net in order:
            if net in placed or any(other not in placed for other in above[net]):
                continue
            boxes = _trunk_shapes(rules, columns[net], y)
            clash = board.blocker(net, boxes)
            if clash:
                blocked[net].append((y, clash[0]))
                continue
            for box in boxes:
                board.add(net, box)
                routing.nets[net].append(box)
            placed[net] = y
    for net in order:
        if net not in placed:
            tried = ", ".join(f"{other} at {y / 1000:.2f}" for y, other in blocked[net])
            raise RouteError(f"net {net} cannot be routed without a crossing: it would cross "
                             f"{tried or 'a net whose trunk must lie above it'}; change the device order")
    routing.tracks = placed

    for net, boxes in routing.nets.items():
        if not _connected(boxes):
            raise RouteError(f"net {net} is left in more than one piece")

    # pins
    for port in ports:
        if port not in routing.nets:
            raise RouteError(f"port {port} has no terminal in the layout")
        routing.pins[port] = list(routing.nets[port])
    return routing

import math
from dataclasses import dataclass


@dataclass(frozen=True, order=True)
class Rect:
    """An axis-parallel box in integer nanometres."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty or inverted box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, amount):
        return Rect(self.x0 - amount, self.y0 - amount, self.x1 + amount, self.y1 + amount)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other):
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)

    def distance(self, other):
        """Euclidean gap between two boxes; 0 where they touch or overlap."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)

    def um(self):
        return tuple(value / 1000 for value in (self.x0, self.y0, self.x1, self.y1))


def union_area(rects):
    """Area covered by a set of boxes, each overlap counted once."""
    xs = sorted({x for box in rects for x in (box.x0, box.x1)})
    ys = sorted({y for box in rects for y in (box.y0, box.y1)})
    area = 0
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if any(box.x0 <= x0 and x1 <= box.x1 and box.y0 <= y0 and y1 <= box.y1 for box in rects):
                area += (x1 - x0) * (y1 - y0)
    return area


def clipped(rects, x_low, x_high):
    """The parts of the boxes between two x positions."""
    parts = []
    for box in rects:
        x0, x1 = max(box.x0, x_low), min(box.x1, x_high)
        if x1 > x0:
            parts.append(Rect(x0, box.y0, x1, box.y1))
    return parts


def centred(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


class Drawing:
    """Shapes of one cell by layer name, plus text labels."""

    def __init__(self):
        self.shapes = {}
        self.labels = []

    def add(self, layer, rect):
        self.shapes.setdefault(layer, []).append(rect)
        return rect

    def extend(self, layer, rects):
        for rect in rects:
            self.add(layer, rect)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def on(self, layer):
        return list(self.shapes.get(layer, []))

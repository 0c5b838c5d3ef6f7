# Layout geometry helpers

from dataclasses import dataclass, field

GRID_NM = 5

# routing layers
METAL, POLY = 0, 1


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.left > self.right or self.bottom > self.top:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def grown(self, amount):
        return Box(self.left - amount, self.bottom - amount, self.right + amount, self.top + amount)

    def overlaps(self, other):
        return (self.left < other.right and other.left < self.right
                and self.bottom < other.top and other.bottom < self.top)

    def touches(self, other):
        return (self.left <= other.right and other.left <= self.right
                and self.bottom <= other.top and other.bottom <= self.top)

    def contains(self, other):
        return (self.left <= other.left and other.right <= self.right
                and self.bottom <= other.bottom and other.top <= self.top)


def spacing(first, second):
    # Euclidean edge-to-edge distance, zero when the boxes touch or overlap
    dx = max(0, max(first.left, second.left) - min(first.right, second.right))
    dy = max(0, max(first.bottom, second.bottom) - min(first.top, second.top))
    if dx and dy:
        return (dx * dx + dy * dy) ** 0.5
    return dx or dy


def snap(value, grid=GRID_NM):
    return int(round(value / grid)) * grid


def snap_up(value, grid=GRID_NM):
    return -((-int(value)) // grid) * grid


def snap_down(value, grid=GRID_NM):
    return (int(value) // grid) * grid


@dataclass
class Shape:
    layer: tuple
    box: Box
    net: str = ""
    keys: tuple = ()


@dataclass
class Drawing:
    name: str
    width: int = 0
    height: int = 0
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, box, net=""):
        self.shapes.append(Shape(layer, box, net))
        return box

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

"""Rectangles, labels and cells on the 5 nm grid."""

from dataclasses import dataclass, field

from . import rules


def grid(um):
    """Microns to grid units, refusing values off the grid."""
    units = round(um * 1000 / rules.GRID_NM)
    if abs(units * rules.GRID_NM - um * 1000) > 1e-6:
        raise ValueError(f"{um} um is off the {rules.GRID_NM} nm grid")
    return units


def um(units):
    return units * rules.GRID_NM / 1000


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise TypeError(f"{self.layer} rectangle has a non-integer coordinate {value!r}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle {self.x0},{self.y0} {self.x1},{self.y1}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self, axis=0):
        """Mirror about the vertical line x = axis."""
        return Rect(self.layer, 2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)

    def mirrored_y(self, axis=0):
        return Rect(self.layer, self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)

    def on(self, layer):
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Label:
    text: str
    rect: Rect
    port: bool = True


def bbox(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("bounding box of nothing")
    return (min(r.x0 for r in rects), min(r.y0 for r in rects),
            max(r.x1 for r in rects), max(r.y1 for r in rects))


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    match: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def label(self, text, rect, port=True):
        self.labels.append(Label(text, rect, port))

    def bbox(self, layers=None):
        rects = [r for r in self.rects if layers is None or r.layer in layers]
        return bbox(rects)

    def place(self, child, dx=0, dy=0, mirror_x=False, prefix="", keep_labels=False):
        """Copy a child cell's shapes into this one, optionally mirrored about x = 0 first."""
        for rect in child.rects:
            if mirror_x:
                rect = rect.mirrored_x()
            self.rects.append(rect.moved(dx, dy))
        if keep_labels:
            for lab in child.labels:
                rect = lab.rect.mirrored_x() if mirror_x else lab.rect
                self.labels.append(Label(lab.text, rect.moved(dx, dy), lab.port))
        for device in child.devices:
            self.devices.append(dict(device, name=prefix + device["name"]))
        return self

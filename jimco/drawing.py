"""Shapes of a cell in whole nanometres, with the net each one carries."""

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from jimco.layers import layer
from jimco.rules import RULES


class DrawingError(Exception):
    pass


def on_grid(value, what="value"):
    if value % RULES.grid:
        raise DrawingError(f"{what} {value} nm is off the {RULES.grid} nm grid")
    return value


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            value = getattr(self, name)
            if not isinstance(value, int):
                raise DrawingError(f"box corner {name} = {value!r} is not a whole number of nanometres")
            on_grid(value, f"box corner {name}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise DrawingError(f"box {self} is empty")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def box_at(x, y, width, height):
    """A box of the given size centred on (x, y)."""
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


@dataclass
class Shape:
    layer: str
    box: Box
    net: str | None = None


@dataclass
class Drawing:
    name: str
    width: int = 0
    height: int = 0
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer_name, box, net=None):
        layer(layer_name)
        self.shapes.append(Shape(layer_name, box, net))
        return box

    def pin(self, net, layer_name, box):
        """A port: the drawn shape, its pin shape and one label per net."""
        metal = layer_name.split(".")[0]
        self.add(f"{metal}.drawing", box, net)
        self.add(f"{metal}.pin", box, net)
        if not any(label[1] == net for label in self.labels):
            self.labels.append((f"{metal}.text", net, *box.centre))
        return box

    def on(self, layer_name, net=None):
        return [shape.box for shape in self.shapes if shape.layer == layer_name and (net is None or shape.net == net)]

    def nets(self):
        return sorted({shape.net for shape in self.shapes if shape.net})

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for shape in self.shapes:
            number, datatype = layer(shape.layer)
            box = shape.box
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=number, datatype=datatype))
        for layer_name, text, x, y in self.labels:
            number, datatype = layer(layer_name)
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))

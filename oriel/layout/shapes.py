# ---------------------------------------------------------------------------
# shapes.py  rectangles and labels on named layers
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from oriel.tech import sky130


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % sky130.GRID:
                raise ValueError(f"box {self} is off the {sky130.GRID} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


def centred(cx, cy, width, height):
    return Box(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


class Shapes:
    def __init__(self):
        self.boxes = {}
        self.labels = []

    def add(self, layer, box):
        sky130.layer(layer)
        self.boxes.setdefault(layer, []).append(box)
        return box

    def label(self, layer, text, x, y):
        sky130.layer(layer)
        self.labels.append(Label(layer, text, x, y))

    def extend(self, other, dx=0, dy=0):
        for layer, boxes in other.boxes.items():
            for box in boxes:
                self.add(layer, box.moved(dx, dy))
        for item in other.labels:
            self.labels.append(Label(item.layer, item.text, item.x + dx, item.y + dy))

    def on(self, layer):
        return list(self.boxes.get(layer, []))

    def bbox(self):
        every = [b for boxes in self.boxes.values() for b in boxes]
        if not every:
            raise ValueError("no shapes")
        return Box(min(b.x0 for b in every), min(b.y0 for b in every),
                   max(b.x1 for b in every), max(b.y1 for b in every))

# ---------------------------------------------------------------------------
# wires.py  net-tagged wires and via stacks
# ---------------------------------------------------------------------------

from oriel.layout.shapes import Box, Shapes, centred
from oriel.tech.sky130 import rule

WIDTH = {
    "li1":  rule("licon.1"),
    "met1": rule("m1.2"),
    "met2": rule("m2.2"),
    "met3": 300,
}
# Pads around each cut, (x, y) in nm. Every pad meets its layer's least area.
MCON_PAD = (290, 290)
VIA1_PAD = (260, 320)
VIA2_PAD_MET2 = (280, 370)
VIA2_PAD_MET3 = (330, 330)
LI1_PAD = (rule("licon.1"), rule("licon.1") + 2 * rule("li.5"))
STACK = ("li1", "met1", "met2", "met3")


class Wires:
    """Rectangles of named nets, with the length each net takes on each layer."""

    def __init__(self, shapes=None):
        self.shapes = shapes if shapes is not None else Shapes()
        self.usage = {}
        self.owner = []     # (layer, box, net) of every routed shape

    def _record(self, net, layer, length):
        usage = self.usage.setdefault(net, {})
        usage[f"{layer}_um"] = usage.get(f"{layer}_um", 0.0) + length / 1000

    def rect(self, net, layer, box):
        self.shapes.add(layer, box)
        self.owner.append((layer, box, net))
        self._record(net, layer, max(box.width, box.height))
        return box

    def hline(self, net, layer, y, x0, x1, width=None):
        width = width or WIDTH[layer]
        x0, x1 = min(x0, x1), max(x0, x1)
        return self.rect(net, layer, Box(x0, y - width // 2, x1, y - width // 2 + width))

    def vline(self, net, layer, x, y0, y1, width=None):
        width = width or WIDTH[layer]
        y0, y1 = min(y0, y1), max(y0, y1)
        return self.rect(net, layer, Box(x - width // 2, y0, x - width // 2 + width, y1))

    def path(self, net, layer, points, width=None):
        """Manhattan path through points, each joint covered by both segments."""
        width = width or WIDTH[layer]
        half = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{net}: path segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            if ya == yb:
                self.hline(net, layer, ya, min(xa, xb) - half, max(xa, xb) - half + width, width)
            else:
                self.vline(net, layer, xa, min(ya, yb) - half, max(ya, yb) - half + width, width)

    def pad(self, net, layer, x, y, size):
        self.shapes.add(layer, centred(x, y, *size))
        self.owner.append((layer, centred(x, y, *size), net))

    def mcon(self, net, x, y, wide=False):
        """mcon with its li1 and met1 pads; wide lays the li1 pad along x."""
        size = rule("ct.1")
        self.shapes.add("mcon", centred(x, y, size, size))
        self.pad(net, "li1", x, y, LI1_PAD[::-1] if wide else LI1_PAD)
        self.pad(net, "met1", x, y, MCON_PAD)

    def via1(self, net, x, y):
        size = rule("via.1a")
        self.shapes.add("via", centred(x, y, size, size))
        self.pad(net, "met1", x, y, VIA1_PAD)
        self.pad(net, "met2", x, y, VIA1_PAD)

    def via2(self, net, x, y):
        size = rule("via2.1a")
        self.shapes.add("via2", centred(x, y, size, size))
        self.pad(net, "met2", x, y, VIA2_PAD_MET2)
        self.pad(net, "met3", x, y, VIA2_PAD_MET3)

    def stack(self, net, x, y, low, high):
        """Cuts from layer low up to layer high at one point."""
        first, last = STACK.index(low), STACK.index(high)
        if first >= last:
            raise ValueError(f"{net}: a via stack must rise, not go from {low} to {high}")
        cuts = {("li1", "met1"): self.mcon, ("met1", "met2"): self.via1, ("met2", "met3"): self.via2}
        for lower, upper in zip(STACK[first:last], STACK[first + 1:last + 1]):
            cuts[(lower, upper)](net, x, y)

# ---------------------------------------------------------------------------
# primitives.py  transistor islands, guard rings and vias
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from oriel.layout.shapes import Box, Shapes, centred
from oriel.tech import sky130
from oriel.tech.sky130 import rule

# ---------------------------------------------------------------------------
# Derived pitches
# ---------------------------------------------------------------------------

LICON = rule("licon.1")
END_REGION = rule("licon.11") + LICON + rule("licon.5c") + 5     # 290, so also >= poly.7
INNER_REGION = 2 * rule("licon.11") + LICON
LICON_PITCH = LICON + rule("licon.2")
BAR = rule("via.1a") + 2 * rule("via.5a")                        # met1 bar around a via1 pad
BAR_PITCH = BAR + rule("m1.2")
HEAD_W = LICON + 2 * rule("licon.8")
HEAD_H = LICON + 2 * rule("licon.8a")
VIA1_PAD_W = rule("via.1a") + 2 * rule("via.4a")
COLUMN_W = rule("via2.1a") + 2 * rule("via2.4")                 # met2 column around a via2
COLUMN_PITCH = COLUMN_W + rule("m2.2") + 20
TRUNK_H = rule("via2.1a") + 2 * rule("m3.4") + 10                # met3 trunk around a via2
TRUNK_PITCH = TRUNK_H + rule("m3.2") + 60
TAP_W = LICON + 2 * rule("licon.7")
RING_LI_W = 250


def via1(shapes, cx, cy):
    shapes.add("via", centred(cx, cy, rule("via.1a"), rule("via.1a")))
    shapes.add("met1", centred(cx, cy, VIA1_PAD_W, BAR))
    shapes.add("met2", centred(cx, cy, COLUMN_W, BAR))


def via2(shapes, cx, cy):
    size = rule("via2.1a")
    shapes.add("via2", centred(cx, cy, size, size))
    shapes.add("met2", centred(cx, cy, COLUMN_W, size + 2 * rule("via2.5")))
    shapes.add("met3", centred(cx, cy, size + 2 * rule("m3.4"), TRUNK_H))


def mcon(shapes, cx, cy):
    shapes.add("mcon", centred(cx, cy, rule("ct.1"), rule("ct.1")))


# ---------------------------------------------------------------------------
# Transistor island
# ---------------------------------------------------------------------------

@dataclass
class Finger:
    device: str
    gate: str


@dataclass
class Island:
    """One diffusion strip with vertical poly fingers.

    sd_nets has one more entry than fingers.  Nets named in `down` are strapped
    below the diffusion, the rest above it.
    """
    kind: str
    w: int
    l: int
    sd_nets: list
    fingers: list
    down: list = field(default_factory=list)
    internal: set = field(default_factory=set)
    wide: bool = False      # widen inner regions so that separate gate heads keep poly spacing

    def __post_init__(self):
        if len(self.sd_nets) != len(self.fingers) + 1:
            raise ValueError("an island needs one more source or drain than fingers")
        sky130.check_size(self.kind, self.w, self.l, f"island of {self.kind}")
        if len(self.gate_nets()) > 1 and self.pitch - max(self.l, HEAD_W) < rule("poly.2"):
            raise ValueError(f"fingers of L = {self.l} nm are too close for separate gate heads")

    @property
    def inner(self):
        if self.wide:
            return sky130.snap(max(INNER_REGION, HEAD_W + rule("poly.2") - self.l))
        return INNER_REGION

    @property
    def pitch(self):
        return self.l + self.inner

    @property
    def width(self):
        n = len(self.fingers)
        return 2 * END_REGION + n * self.l + (n - 1) * self.inner

    def gate_x(self, index):
        return END_REGION + index * self.pitch

    def region_centre(self, index):
        if index == 0:
            return END_REGION - rule("licon.11") - LICON // 2
        return self.gate_x(index - 1) + self.l + self.inner // 2

    def gate_nets(self):
        nets = []
        for f in self.fingers:
            if f.gate not in nets:
                nets.append(f.gate)
        return nets

    def contacted_nets(self):
        nets = []
        for net in self.sd_nets:
            if net not in self.internal and net not in nets:
                nets.append(net)
        return nets

    def up_nets(self):
        return [n for n in self.contacted_nets() if n not in self.down]

    def down_nets(self):
        return [n for n in self.contacted_nets() if n in self.down]

    def strapped(self):
        return len(self.gate_nets()) == 1

    def licon_rows(self):
        count = max(1, (self.w - 2 * rule("licon.5c") - LICON) // LICON_PITCH + 1)
        span = LICON + (count - 1) * LICON_PITCH
        start = sky130.snap((self.w - span) / 2)
        return [start + i * LICON_PITCH for i in range(count)]


@dataclass
class Bar:
    """A met1 strap of one net that the router reaches with one via1 pad."""
    net: str
    y: int
    x0: int
    x1: int
    rail: bool = False
    column: int = None


class RowFrame:
    """Vertical levels shared by every island of a row."""

    def __init__(self, islands, ring_net):
        self.wmax = max(i.w for i in islands)
        self.up = max(len(i.up_nets()) for i in islands)
        self.down = max(len(i.down_nets()) for i in islands)
        self.gates = max((0 if i.strapped() else len(i.gate_nets())) for i in islands)
        self.ring_net = ring_net

    def up_y(self, level):
        return self.wmax + 310 + level * BAR_PITCH

    def down_y(self, level):
        return -(310 + level * BAR_PITCH)

    @property
    def head_y(self):
        return self.wmax + 330 + self.up * BAR_PITCH

    def gate_y(self, level):
        return self.head_y + 480 + level * BAR_PITCH

    @property
    def bottom(self):
        return self.down_y(self.down - 1) - BAR // 2 if self.down else -130 - 200

    @property
    def top(self):
        if self.gates:
            return self.gate_y(self.gates - 1) + BAR // 2
        return self.head_y + BAR // 2


def draw_island(island, frame, x0):
    """Draw an island with its left diffusion edge at x0.  Returns shapes and bars."""
    shapes = Shapes()
    bars = []
    n = len(island.fingers)
    w, l = island.w, island.l
    ring = frame.ring_net

    shapes.add("diff", Box(x0, 0, x0 + island.width, w))

    # source and drain straps
    up = island.up_nets()
    down = island.down_nets()
    down_order = [net for net in down if net != ring] + [net for net in down if net == ring]
    level_of = {net: frame.up_y(i) for i, net in enumerate(up)}
    level_of.update({net: frame.down_y(i) for i, net in enumerate(down_order)})
    columns = {}
    for index, net in enumerate(island.sd_nets):
        if net in island.internal:
            continue
        cx = x0 + island.region_centre(index)
        rows = island.licon_rows()
        for y in rows:
            shapes.add("licon", Box(cx - LICON // 2, y, cx + LICON // 2, y + LICON))
        bar_y = level_of[net]
        bottom = rows[0] - rule("li.5")
        top = rows[-1] + LICON + rule("li.5")
        if bar_y > 0:
            top = max(top, bar_y + LICON // 2)
        else:
            bottom = min(bottom, bar_y - LICON // 2)
        shapes.add("li1", Box(cx - LICON // 2, bottom, cx + LICON // 2, top))
        mcon(shapes, cx, bar_y)
        columns.setdefault(net, []).append(cx)
    for net, xs in columns.items():
        half = LICON // 2 + rule("m1.4")
        bars.append(Bar(net, level_of[net], min(xs) - half, max(xs) + half, rail=(net == ring)))

    # poly fingers
    head_y = frame.head_y
    gate_nets = island.gate_nets()
    poly_top = head_y + HEAD_H // 2
    for index in range(n):
        gx = x0 + island.gate_x(index)
        shapes.add("poly", Box(gx, -rule("poly.8"), gx + l, poly_top))

    # gate heads
    head_half = max(HEAD_W, l) // 10 * 5 + 5
    centres = [x0 + island.gate_x(i) + l // 10 * 5 for i in range(n)]
    for cx in centres:
        shapes.add("licon", centred(cx, head_y, LICON, LICON))
    if island.strapped():
        net = gate_nets[0]
        left, right = centres[0] - head_half, centres[-1] + head_half
        shapes.add("poly", Box(min(left, x0 + island.gate_x(0)), head_y - HEAD_H // 2,
                               max(right, x0 + island.gate_x(n - 1) + l), head_y + HEAD_H // 2))
        shapes.add("li1", Box(centres[0] - LICON // 2 - rule("li.5"), head_y - LICON // 2,
                              centres[-1] + LICON // 2 + rule("li.5"), head_y + LICON // 2))
        for cx in centres:
            mcon(shapes, cx, head_y)
        half = LICON // 2 + rule("m1.4")
        bars.append(Bar(net, head_y, centres[0] - half, centres[-1] + half, rail=(net == ring)))
    else:
        order = [g for g in gate_nets if g != ring] + [g for g in gate_nets if g == ring]
        gate_level = {net: frame.gate_y(i) for i, net in enumerate(order)}
        reach = {}
        for finger, cx in zip(island.fingers, centres):
            gx = cx - l // 10 * 5
            shapes.add("poly", Box(min(gx, cx - HEAD_W // 2), head_y - HEAD_H // 2,
                                   max(gx + l, cx + HEAD_W // 2), head_y + HEAD_H // 2))
            bar_y = gate_level[finger.gate]
            shapes.add("li1", Box(cx - LICON // 2, head_y - LICON // 2 - rule("li.5"),
                                  cx + LICON // 2, bar_y + LICON // 2))
            mcon(shapes, cx, bar_y)
            reach.setdefault(finger.gate, []).append(cx)
        half = LICON // 2 + rule("m1.4")
        for net, xs in reach.items():
            bars.append(Bar(net, gate_level[net], min(xs) - half, max(xs) + half, rail=(net == ring)))
    return shapes, bars


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def ring_sides(outer):
    t = TAP_W
    return [Box(outer.x0, outer.y0, outer.x1, outer.y0 + t),
            Box(outer.x0, outer.y1 - t, outer.x1, outer.y1),
            Box(outer.x0, outer.y0 + t, outer.x0 + t, outer.y1 - t),
            Box(outer.x1 - t, outer.y0 + t, outer.x1, outer.y1 - t)]


def draw_ring(outer, polarity):
    """A closed tap ring, contacted on every side, with li1 and met1 over it.

    polarity "p" gives a p+ ring in substrate, "n" an n+ ring in n-well.
    """
    shapes = Shapes()
    t = TAP_W
    implant = "psdm" if polarity == "p" else "nsdm"
    grow = rule("nsd.5a")
    for side in ring_sides(outer):
        shapes.add("tap", side)
    for side in [Box(outer.x0, outer.y0, outer.x1, outer.y0 + t),
                 Box(outer.x0, outer.y1 - t, outer.x1, outer.y1),
                 Box(outer.x0, outer.y0, outer.x0 + t, outer.y1),
                 Box(outer.x1 - t, outer.y0, outer.x1, outer.y1)]:
        shapes.add(implant, side.grown(grow))
        mid_x, mid_y = (side.x0 + side.x1) // 2, (side.y0 + side.y1) // 2
        if side.width >= side.height:
            shapes.add("li1", centred(mid_x, mid_y, side.width - 2 * 80, RING_LI_W))
            shapes.add("met1", centred(mid_x, mid_y, side.width - 2 * 45, BAR))
            span = range(outer.x0 + 600, outer.x1 - 600 - LICON + 1, 510)
            for x in span:
                shapes.add("licon", Box(x, mid_y - LICON // 2, x + LICON, mid_y + LICON // 2))
                mcon(shapes, x + LICON // 2, mid_y)
        else:
            shapes.add("li1", centred(mid_x, mid_y, RING_LI_W, side.height - 2 * 80))
            shapes.add("met1", centred(mid_x, mid_y, BAR, side.height - 2 * 45))
            span = range(outer.y0 + 600, outer.y1 - 600 - LICON + 1, 510)
            for y in span:
                shapes.add("licon", Box(mid_x - LICON // 2, y, mid_x + LICON // 2, y + LICON))
                mcon(shapes, mid_x, y + LICON // 2)
    if polarity == "n":
        shapes.add("nwell", outer.grown(rule("difftap.8")))
    return shapes

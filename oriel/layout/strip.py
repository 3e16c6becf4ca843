# ---------------------------------------------------------------------------
# strip.py  series stacks that share diffusion between gates
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from oriel.layout.shapes import Box, Shapes, centred
from oriel.tech import sky130
from oriel.tech.sky130 import rule

LICON = rule("licon.1")
LICON_PITCH = LICON + rule("licon.2")
END_REGION = rule("licon.11") + LICON + rule("licon.5c") + 5
INNER_REGION = 2 * rule("licon.11") + LICON
# Where the diffusion steps, the wide gate's side of the region (the tall part)
# keeps its source/drain length and holds a contact column over the wide
# gate's whole width, so that its current need not run along a narrow strip
# of diffusion; the narrow gate keeps the poly-to-diffusion space from it.
TALL = -(-max(rule("poly.7"), rule("licon.11") + LICON + rule("licon.5a")) // 10) * 10
STEP_REGION = TALL + rule("poly.4")
HEAD_W = LICON + 2 * rule("licon.8")
HEAD_H = LICON + 2 * rule("licon.8a")
NPC_GROW = rule("licon.15")
# Magic keeps a poly contact 0.235 um from p+ diffusion (licon.9 with psdm.5a),
# and the head's li1 keeps li.3 from a region strap that reaches 20 nm past
# the diffusion edge.
HEAD_Y = rule("li.3") + LICON // 2 + rule("li.5") + 20   # head centre beyond the diffusion edge
HEAD_STEP = LICON + 2 * NPC_GROW + rule("npc.2")    # between staggered head levels
# Two channels of one gate column keep the poly space between their endcaps.
BRIDGE_GAP = 2 * rule("poly.8") + rule("poly.2")


@dataclass
class Bridge:
    """A second channel stacked above a gate, between the same two regions."""
    device: str
    net: str
    w: int


@dataclass
class Gate:
    device: str
    net: str
    w: int
    l: int
    head: str = "bottom"      # side of the poly contact
    level: int = 0            # staggered head row, 0 nearest the diffusion
    bridge: Bridge = None

    def __post_init__(self):
        if self.head not in ("bottom", "top"):
            raise ValueError(f"{self.device}: head must be bottom or top, not {self.head!r}")
        if self.bridge is not None and self.head != "bottom":
            raise ValueError(f"{self.device}: a bridged gate has its own head below and the bridge's above")

    @property
    def height(self):
        """Top of the column's diffusion."""
        if self.bridge is None:
            return self.w
        return self.w + BRIDGE_GAP + self.bridge.w

    def channels(self):
        """(device, gate net, bottom, top) of each channel, bottom first."""
        found = [(self.device, self.net, 0, self.w)]
        if self.bridge is not None:
            found.append((self.bridge.device, self.bridge.net, self.w + BRIDGE_GAP, self.height))
        return found


@dataclass
class Head:
    net: str
    x: int
    y: int
    side: str
    pad: int = HEAD_W
    left: int = None        # pad's reach left of x, half the pad unless given

    @property
    def box(self):
        """Poly pad of the head; a pad as long as its gate spans the gate exactly."""
        left = self.pad // 2 if self.left is None else self.left
        return Box(self.x - left, self.y - HEAD_H // 2, self.x - left + self.pad, self.y - HEAD_H // 2 + HEAD_H)


@dataclass
class Region:
    net: str
    x0: int
    x1: int
    contacted: bool
    rows: list = field(default_factory=list)     # y of the bottom of each licon
    column: int = None                           # x of the contact column, the middle unless given

    @property
    def x(self):
        if self.column is not None:
            return self.column
        return self.x0 + (self.x1 - self.x0) // 10 * 5

    @property
    def low(self):
        return self.rows[0] if self.rows else None

    @property
    def high(self):
        return self.rows[-1] + LICON if self.rows else None


@dataclass
class Drawn:
    shapes: Shapes
    regions: list
    heads: list
    diffusion: Box

    def region(self, net, which=0):
        found = [r for r in self.regions if r.net == net and r.contacted]
        if len(found) <= which:
            raise KeyError(f"no contacted region {which} of {net}")
        return found[which]

    def head(self, net, which=0):
        found = [h for h in self.heads if h.net == net]
        if len(found) <= which:
            raise KeyError(f"no head {which} of {net}")
        return found[which]


class Strip:
    """One diffusion strip whose gates may differ in width and length.

    nets lists the regions left to right, one more than gates. Regions named
    in bare carry no contact. The diffusion is bottom-aligned, so a width step
    leaves the wide part above the narrow gate's top. With tall_contacts a
    stepped region takes its contact column in its tall part, over the wide
    gate's width; otherwise every column sits in the middle, over the narrow
    gate's width.
    """

    def __init__(self, kind, nets, gates, bare=(), least=None, tall_contacts=False):
        if len(nets) != len(gates) + 1:
            raise ValueError("a strip needs one more region than gates")
        self.kind = kind
        self.nets = list(nets)
        self.gates = list(gates)
        self.bare = set(bare)
        self.tall_contacts = tall_contacts
        for gate in self.gates:
            sky130.check_size(kind, gate.w, gate.l, gate.device)
            if gate.bridge is not None:
                sky130.check_size(kind, gate.bridge.w, gate.l, gate.bridge.device)
        least = least or {}
        self.lengths = [max(self._length(k), _even(least.get(k, 0))) for k in range(len(self.nets))]

    def centres(self):
        """Centre of every gate, from the strip's left end."""
        return [x + g.l // 10 * 5 for x, g in zip(self.gate_x(), self.gates)]

    @property
    def polarity(self):
        return sky130.device(self.kind).polarity

    def contacted(self, k):
        return k not in self.bare and self.nets[k] not in self.bare

    def _length(self, k):
        end = k == 0 or k == len(self.nets) - 1
        if end:
            if not self.contacted(k):
                raise ValueError(f"end region {k} ({self.nets[k]}) must be contacted")
            length = END_REGION
            gate = self.gates[0] if k == 0 else self.gates[-1]
            if gate.bridge is not None:
                length = max(length, TALL + rule("poly.4") + 55)
            return -(-length // 10) * 10
        left, right = self.gates[k - 1], self.gates[k]
        length = INNER_REGION
        if left.height != right.height or left.w != right.w:
            length = max(length, STEP_REGION)
        if left.bridge is not None or right.bridge is not None:
            length = max(length, STEP_REGION)
        for side in ("bottom", "top"):
            heads_here = [g for g in (left, right) if g.head == side or (side == "top" and g.bridge)]
            if len(heads_here) == 2 and left.level == right.level:
                wide = (max(HEAD_W, left.l) + max(HEAD_W, right.l)) // 2
                length = max(length, wide + rule("poly.2") - (left.l + right.l) // 2 + 10)

        return -(-length // 10) * 10

    @property
    def width(self):
        return sum(self.lengths) + sum(g.l for g in self.gates)

    def gate_x(self):
        """Left edge of every gate, from the strip's left end."""
        xs = []
        x = self.lengths[0]
        for k, gate in enumerate(self.gates):
            xs.append(x)
            x += gate.l + self.lengths[k + 1]
        return xs

    def head_y(self, gate, side):
        """Head centre of a gate; top heads sit above the strip's tallest column, so each level is one row."""
        level = gate.level
        if side == "bottom":
            return -(HEAD_Y + level * HEAD_STEP)
        top = max(g.height for g in self.gates)
        return top + HEAD_Y + level * HEAD_STEP

    # -----------------------------------------------------------------------
    # Drawing
    # -----------------------------------------------------------------------

    def draw(self, x0=0, y0=0, mirror=False, implant=True):
        """Shapes of the strip with its left end at x0 and diffusion bottom at y0.

        mirror draws the strip flipped left to right about its own span, so a
        strip and its mirrored twin are exact mirror images.
        """
        shapes = Shapes()
        gxs = self.gate_x()
        regions = []
        heads = []
        tallest = max(g.height for g in self.gates)

        # diffusion: channels, then each region against its two neighbours
        for gate, gx in zip(self.gates, gxs):
            for _, _, bottom, top in gate.channels():
                shapes.add("diff", Box(gx, bottom, gx + gate.l, top))
        starts = [0] + [gx + g.l for gx, g in zip(gxs, self.gates)]
        for k, net in enumerate(self.nets):
            a = starts[k]
            b = a + self.lengths[k]
            left = self.gates[k - 1] if k > 0 else None
            right = self.gates[k] if k < len(self.gates) else None
            for box in _region_boxes(a, b, left, right):
                shapes.add("diff", box)
            regions.append(Region(net, a, b, self.contacted(k)))

        # contacts on the regions: a column over the common width, or over the
        # wide gate's width in the tall part of a step
        for k, region in enumerate(regions):
            if not region.contacted:
                continue
            left = self.gates[k - 1] if k > 0 else None
            right = self.gates[k] if k < len(self.gates) else None
            near = [g.w for g in (left, right) if g is not None]
            height = min(near)
            if self.tall_contacts and left is not None and right is not None and left.w != right.w:
                height = max(near)
                reach = rule("licon.11") + LICON // 2
                region.column = region.x1 - reach if right.w > left.w else region.x0 + reach
            count = max(1, (height - 2 * rule("licon.5c") - LICON) // LICON_PITCH + 1)
            span = LICON + (count - 1) * LICON_PITCH
            start = sky130.snap((height - span) / 2)
            region.rows = [start + i * LICON_PITCH for i in range(count)]
            cx = region.x
            for y in region.rows:
                shapes.add("licon", Box(cx - LICON // 2, y, cx + LICON // 2, y + LICON))
            shapes.add("li1", Box(cx - LICON // 2, region.low - rule("li.5"),
                                  cx + LICON // 2, region.high + rule("li.5")))

        # poly: channels with endcaps, heads and the poly between them
        for gate, gx in zip(self.gates, gxs):
            cx = gx + gate.l // 10 * 5
            pad = max(HEAD_W, gate.l)
            left = cx - gx if pad == gate.l else None
            bottom_y = self.head_y(gate, "bottom") if gate.head == "bottom" else None
            top_y = self.head_y(gate, "top") if gate.head == "top" else None
            low = bottom_y - HEAD_H // 2 if bottom_y is not None else -rule("poly.8")
            high = top_y + HEAD_H // 2 if top_y is not None else gate.w + rule("poly.8")
            shapes.add("poly", Box(gx, low, gx + gate.l, high))
            for side, y in (("bottom", bottom_y), ("top", top_y)):
                if y is not None:
                    heads.append(Head(gate.net, cx, y, side, pad, left))
            if gate.bridge is not None:
                y = self.head_y(gate, "top")
                shapes.add("poly", Box(gx, gate.w + BRIDGE_GAP - rule("poly.8"), gx + gate.l, y + HEAD_H // 2))
                heads.append(Head(gate.bridge.net, cx, y, "top", pad, left))
        for head in heads:
            shapes.add("poly", head.box)
            shapes.add("licon", centred(head.x, head.y, LICON, LICON))
            shapes.add("li1", centred(head.x, head.y, LICON, LICON + 2 * rule("li.5")))
        _check_heads(heads, shapes.on("diff"), self.kind)
        grow = LICON // 2 + NPC_GROW
        for box in _npc_boxes(heads, grow):
            shapes.add("npc", box)

        # implant over the whole strip, unless the row draws one for all its strips
        if implant:
            layer = "nsdm" if self.polarity == "n" else "psdm"
            grow = rule("nsd.5a")
            shapes.add(layer, Box(-grow, -grow, self.width + grow, tallest + grow))

        diffusion = Box(0, 0, self.width, tallest)
        drawn = Drawn(shapes, regions, heads, diffusion)
        if mirror:
            drawn = _mirrored(drawn, self.width)
        return _moved(drawn, x0, y0)


def _even(length):
    return -(-length // 5) * 5


def aligned(strips):
    """Least region lengths that put the gates of every strip at the same centres.

    The strips must hold equal numbers of gates. The result is one dict of
    least lengths per strip, for Strip(..., least=...).
    """
    counts = {len(strip.gates) for strip in strips}
    if len(counts) != 1:
        raise ValueError("aligned strips must hold equal numbers of gates")

    def fixed(strip, k):
        # the parts of gates on either side of region k, up to their centres
        before = strip.gates[k - 1].l - strip.gates[k - 1].l // 10 * 5 if k > 0 else 0
        after = strip.gates[k].l // 10 * 5 if k < len(strip.gates) else 0
        return before + after

    regions = len(strips[0].nets)
    targets = [max(strip.lengths[k] + fixed(strip, k) for strip in strips) for k in range(regions)]
    return [{k: targets[k] - fixed(strip, k) for k in range(regions)} for strip in strips]


def _check_heads(heads, diffusion, kind):
    """Refuse a head too near the diffusion, which only a top head beside a taller region can be."""
    for head in heads:
        licon = centred(head.x, head.y, LICON, LICON)
        pad = head.box
        for box in diffusion:
            if _distance(licon, box) < rule("licon.14"):
                raise ValueError(f"{kind} head of {head.net} at ({head.x}, {head.y}) lies within "
                                 f"{rule('licon.14')} nm of the diffusion")
            overlap_x = min(pad.x1, box.x1) - max(pad.x0, box.x0)
            if overlap_x <= 0 and _distance(pad, box) < rule("poly.4"):
                raise ValueError(f"{kind} head of {head.net} at ({head.x}, {head.y}) lies within "
                                 f"{rule('poly.4')} nm of the diffusion beside it")


def _distance(a, b):
    dx = max(0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0, a.y0 - b.y1, b.y0 - a.y1)
    return (dx * dx + dy * dy) ** 0.5


def _npc_boxes(heads, grow):
    """npc over the heads, one box for heads of a row that lie closer than the npc space."""
    boxes = []
    for y in sorted({h.y for h in heads}):
        xs = sorted(h.x for h in heads if h.y == y)
        start = previous = xs[0]
        for x in xs[1:] + [None]:
            if x is not None and x - previous < 2 * grow + rule("npc.2"):
                previous = x
                continue
            boxes.append(Box(start - grow, y - grow, previous + grow, y + grow))
            if x is not None:
                start = previous = x
    return boxes


def _region_boxes(a, b, left, right):
    """Diffusion of one region between gate columns left and right (either may be None)."""
    boxes = []
    recess = rule("poly.4")
    heights = [g.w for g in (left, right) if g is not None]
    low = min(heights)
    boxes.append(Box(a, 0, b, low))

    def column_parts(gate, toward_left):
        # parts of the region that face a gate column above the region's common height
        parts = []
        if gate is None:
            return parts
        near_x0, near_x1 = (b - TALL, b) if toward_left else (a, a + TALL)
        if gate.w > low:
            parts.append((near_x0, 0, near_x1, gate.w))
        if gate.bridge is not None:
            bottom = gate.w + BRIDGE_GAP
            parts.append((near_x0, bottom, near_x1, gate.height))
            # keep clear of the endcaps in the gap, reaching the channels above and below
            gap0, gap1 = (b - TALL, b - recess) if toward_left else (a + recess, a + TALL)
            parts.append((gap0, gate.w, gap1, bottom))
        return parts

    for x0, y0, x1, y1 in column_parts(right, True) + column_parts(left, False):
        if y1 > y0 and x1 > x0:
            boxes.append(Box(x0, y0, x1, y1))
    return boxes


def _mirrored(drawn, width):
    shapes = Shapes()
    for layer, boxes in drawn.shapes.boxes.items():
        for box in boxes:
            shapes.add(layer, Box(width - box.x1, box.y0, width - box.x0, box.y1))
    regions = [Region(r.net, width - r.x1, width - r.x0, r.contacted, list(r.rows),
                      None if r.column is None else width - r.column) for r in reversed(drawn.regions)]
    heads = [Head(h.net, width - h.x, h.y, h.side, h.pad, None if h.left is None else h.pad - h.left)
             for h in drawn.heads]
    return Drawn(shapes, regions, heads, drawn.diffusion)


def _moved(drawn, dx, dy):
    shapes = Shapes()
    shapes.extend(drawn.shapes, dx, dy)
    regions = [Region(r.net, r.x0 + dx, r.x1 + dx, r.contacted, [y + dy for y in r.rows],
                      None if r.column is None else r.column + dx) for r in drawn.regions]
    heads = [Head(h.net, h.x + dx, h.y + dy, h.side, h.pad, h.left) for h in drawn.heads]
    box = drawn.diffusion.moved(dx, dy)
    return Drawn(shapes, regions, heads, box)

# ---------------------------------------------------------------------------
# compact.py  banded placement with channel routing
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from oriel.layout import primitives as prim
from oriel.layout.placement import ROW_GAP, RING_CLEAR, Layout, Placement
from oriel.layout.shapes import Box, Shapes, centred
from oriel.tech.sky130 import rule, snap

ISLAND_GAP = rule("difftap.3") + 70
TRACK_W = rule("via.1a") + 2 * rule("via.4a")                  # met1 track around a via1, long side wider
TRACK_END = rule("via.1a") // 2 + rule("via.5a")                # track beyond its last pin or via
TRACK_PITCH = TRACK_W + rule("m1.2")
STRIP_CLEAR = rule("m1.2") + 20                                  # band edge to the supply strip
# Pins of different nets on one track keep this much between their centres.
TRACK_ROOM = 2 * TRACK_END + rule("m1.2") + 20
CHANNELS = ("gate", "down", "up")     # bottom to top of a band that is not flipped


@dataclass
class Pin:
    net: str
    x: int
    channel: str


@dataclass
class Band:
    """One row of islands, side by side, inside its own ring."""
    polarity: str
    ring_net: str
    islands: list
    flip: bool = False
    xs: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)   # (channel, net) -> track index
    counts: dict = field(default_factory=dict)   # channel -> tracks in use, rails aside
    rails: dict = field(default_factory=dict)    # channel -> pins on the ring net

    @property
    def ring_polarity(self):
        return "p" if self.polarity == "n" else "n"

    @property
    def wmax(self):
        return max(island.w for island in self.islands)

    @property
    def width(self):
        return sum(island.width for island in self.islands) + ISLAND_GAP * (len(self.islands) - 1)

    # vertical levels, relative to the bottom of the diffusion

    def down_y(self, track):
        return -(310 + track * TRACK_PITCH)

    def up_y(self, track):
        return self.wmax + 310 + track * TRACK_PITCH

    @property
    def head_y(self):
        # 30 nm lower than the mirror of the old frame, so that the head's li1 clears the source
        # and drain straps below a narrow diffusion
        return -(360 + self.counts["down"] * TRACK_PITCH)

    def gate_y(self, track):
        if track == 0:
            return self.head_y
        return self.head_y - track * TRACK_PITCH

    def y_of(self, channel, track):
        return {"down": self.down_y, "up": self.up_y, "gate": self.gate_y}[channel](track)

    def order(self, channel):
        """Place of a channel from the bottom of the drawn band."""
        index = CHANNELS.index(channel)
        return 2 - index if self.flip else index

    def rail_y(self, channel):
        # the strap to the ring encloses its contacts by 60 nm, so the rail sits 30 nm further out
        y = self.y_of(channel, self.counts[channel])
        return y + 30 if channel == "up" else y - 30

    @property
    def bottom(self):
        if self.rails["gate"]:
            return self.rail_y("gate") - prim.BAR // 2
        return self.gate_y(max(self.counts["gate"] - 1, 0)) - TRACK_W // 2

    @property
    def top(self):
        if self.rails["up"]:
            return self.rail_y("up") + prim.BAR // 2
        if self.counts["up"]:
            return self.up_y(self.counts["up"] - 1) + TRACK_W // 2
        return self.wmax + 330


@dataclass
class _Vertical:
    net: str
    x: int
    low: int      # channel indices, bottom to top
    high: int


class Compact(Placement):
    """Bands of islands with met1 tracks beside each band and met2 between them.

    Rows are bands, bottom first, each centred on the widest. Neighbouring bands
    of one polarity sit in one guard ring, with a met1 supply strip between them.
    A band has its gate heads and gate tracks below the diffusion and its source
    and drain tracks above it; a flipped band is drawn upside down.
    """

    # least width and height of the core part, so that every tile of a bank has one pitch
    frame = None

    def row(self, polarity, ring_net, islands, flip=False):
        for island in islands:
            if ring_net in island.down:
                raise ValueError(f"{self.name}: {ring_net} must reach its ring from above the diffusion, not below")
        self.rows.append(Band(polarity, ring_net, list(islands), flip))

    # -----------------------------------------------------------------------
    # Pins and channels
    # -----------------------------------------------------------------------

    def _pins(self, band):
        pins = []
        x = 0
        band.xs = []
        for island in band.islands:
            band.xs.append(x)
            for index, net in enumerate(island.sd_nets):
                if net in island.internal:
                    continue
                channel = "down" if net in island.down else "up"
                pins.append(Pin(net, x + island.region_centre(index), channel))
            for index in _tapped_heads(island):
                pins.append(Pin(island.fingers[index].gate, x + _head_centre(island, index), "gate"))
            x += island.width + ISLAND_GAP
        return pins

    def _supplies(self):
        return {band.ring_net for band in self.rows}

    def _check_supplies(self, band, pins):
        for pin in pins:
            if pin.net in self._supplies() and pin.net != band.ring_net:
                raise ValueError(f"{self.name}: {pin.net} reaches a band tied to {band.ring_net}, "
                                 "which the compact router does not carry")

    # -----------------------------------------------------------------------
    # Layout view
    # -----------------------------------------------------------------------

    def layout(self):
        self.circuit()
        internal = self.internal_nets()
        for band in self.rows:
            for island in band.islands:
                island.internal = {n for n in island.sd_nets if n in internal}

        width = max(band.width for band in self.rows)
        pins = {}
        for index, band in enumerate(self.rows):
            found = self._pins(band)
            self._check_supplies(band, found)
            shift = snap((width - band.width) / 2)
            band.xs = [x + shift for x in band.xs]
            for pin in found:
                pin.x += shift
            pins[index] = found

        verticals = self._verticals(pins, width)
        self.columns = verticals
        self._assign_tracks(pins, verticals)
        return self._draw(pins, verticals, width)

    def _verticals(self, pins, width):
        """A met2 column for every net with pins in more than one channel."""
        spans = {}
        for index, found in pins.items():
            band = self.rows[index]
            for pin in found:
                if pin.net == band.ring_net:
                    continue
                key = 3 * index + band.order(pin.channel)
                xs = spans.setdefault(pin.net, {}).setdefault(key, [])
                xs.append(pin.x)
        wanted = [(net, min(c), max(c)) for net, c in spans.items() if len(c) > 1]
        wanted.sort(key=lambda item: (-(item[2] - item[1]), item[0]))
        pitch = prim.COLUMN_PITCH
        placed = []
        for net, low, high in wanted:
            ranges = [(min(xs), max(xs)) for xs in spans[net].values()]
            # a track stretched to the column must stay inside the ring of its band
            inside = [self._ring_span(key // 3) for key in spans[net]]
            first, last = max(lo for lo, _ in inside), min(hi for _, hi in inside)
            centre = (min(r[0] for r in ranges) + max(r[1] for r in ranges)) / 2

            def cost(k):
                # long columns side by side couple strongly, so a column a pitch away costs 400 nm of track
                x = k * pitch
                beside = sum(1 for v in placed if not (v.high < low or high < v.low) and abs(v.x - x) < 2 * pitch)
                return (sum(max(0, lo - x, x - hi) for lo, hi in ranges) + 400 * beside, abs(x - centre), k)

            for k in sorted(range(-(-first // pitch), last // pitch + 1), key=cost):
                x = k * pitch
                if all(v.high < low or high < v.low or abs(v.x - x) >= pitch for v in placed):
                    placed.append(_Vertical(net, x, low, high))
                    break
            else:
                raise ValueError(f"{self.name}: no free column for {net}")
        return {v.net: v for v in placed}

    def _ring_span(self, index):
        """Left and right ends of the islands inside the ring of a band."""
        polarity = self.rows[index].polarity
        first = last = index
        while first > 0 and self.rows[first - 1].polarity == polarity:
            first -= 1
        while last + 1 < len(self.rows) and self.rows[last + 1].polarity == polarity:
            last += 1
        group = self.rows[first:last + 1]
        return (min(band.xs[0] for band in group),
                max(band.xs[-1] + band.islands[-1].width for band in group))

    def _assign_tracks(self, pins, verticals):
        for index, band in enumerate(self.rows):
            band.tracks = {}
            band.counts = {}
            band.rails = {channel: [] for channel in CHANNELS}
            spans = {}
            for pin in pins[index]:
                if pin.net == band.ring_net:
                    band.rails[pin.channel].append(pin.x)
                    continue
                spans.setdefault((pin.channel, pin.net), []).append(pin.x)
            counts = {key: len(xs) for key, xs in spans.items()}
            for (channel, net), xs in spans.items():
                vertical = verticals.get(net)
                if vertical and vertical.low <= 3 * index + band.order(channel) <= vertical.high:
                    xs.append(vertical.x)
            for channel in CHANNELS:
                items = sorted(((min(xs), max(xs), net) for (c, net), xs in spans.items() if c == channel),
                               key=lambda item: (item[0], item[1], item[2]))
                ends = []
                for x0, x1, net in items:
                    for track, end in enumerate(ends):
                        if end + TRACK_ROOM <= x0:
                            ends[track] = x1
                            break
                    else:
                        track = len(ends)
                        ends.append(x1)
                    band.tracks[(channel, net)] = track
                band.counts[channel] = len(ends)

                # tracks with the most pins go nearest the diffusion, to keep the straps short
                pins_on = [0] * len(ends)
                for (c, net), xs in counts.items():
                    if c == channel:
                        pins_on[band.tracks[(c, net)]] += xs
                order = sorted(range(len(ends)), key=lambda track: (-pins_on[track], track))
                place = {old: new for new, old in enumerate(order)}
                for key in [key for key in band.tracks if key[0] == channel]:
                    band.tracks[key] = place[band.tracks[key]]
            band.spans = {key: (min(xs), max(xs)) for key, xs in spans.items()}

    def _draw(self, pins, verticals, width):
        shapes = Shapes()
        rings = []
        groups = []
        wiring = {}
        channel_y = {}
        # bands of one polarity share one ring, with a supply strip between them
        groups_of = []
        for index, band in enumerate(self.rows):
            if groups_of and self.rows[groups_of[-1][-1]].polarity == band.polarity:
                groups_of[-1].append(index)
            else:
                groups_of.append([index])

        bases = {}
        targets = {}
        outer = None
        for group in groups_of:
            polarity = self.rows[group[0]].polarity
            if outer is None:
                outer_y0 = 0
            else:
                outer_y0 = outer.y1 + ROW_GAP[(self.rows[group[0] - 1].polarity, polarity)]
            y = outer_y0 + prim.TAP_W + RING_CLEAR
            strips = []
            for position, index in enumerate(group):
                band = self.rows[index]
                if position:
                    strips.append(y + STRIP_CLEAR + TRACK_W // 2)
                    y = strips[-1] + TRACK_W // 2 + STRIP_CLEAR
                low, high = (-band.top, -band.bottom) if band.flip else (band.bottom, band.top)
                bases[index] = y - low
                y = bases[index] + high
            left = min(self.rows[k].xs[0] for k in group)
            right = max(self.rows[k].xs[-1] + self.rows[k].islands[-1].width for k in group)
            outer = Box(left - RING_CLEAR - prim.TAP_W, outer_y0, right + RING_CLEAR + prim.TAP_W,
                        y + RING_CLEAR + prim.TAP_W)
            ring_net = self.rows[group[0]].ring_net
            shapes.extend(prim.draw_ring(outer, self.rows[group[0]].ring_polarity))
            if polarity == "p":
                shapes.add("nwell", outer.grown(rule("difftap.8")))
            rings.append((outer, self.rows[group[0]].ring_polarity, ring_net))
            for strip in strips:
                shapes.add("met1", Box(outer.x0 + prim.TAP_W // 2, strip - TRACK_W // 2,
                                       outer.x1 - prim.TAP_W // 2, strip + TRACK_W // 2))
            levels = [outer.y0 + prim.TAP_W // 2] + strips + [outer.y1 - prim.TAP_W // 2]
            for position, index in enumerate(group):
                targets[index] = (levels[position], levels[position + 1])

        for index, band in enumerate(self.rows):
            base = bases[index]
            lower, upper = (target - base for target in targets[index])
            drawn = self._draw_band(band, *((-upper, -lower) if band.flip else (lower, upper)))
            if band.flip:
                drawn = _flipped(drawn)
            shapes.extend(drawn, 0, base)
            xs0, xs1 = band.xs[0], band.xs[-1] + band.islands[-1].width
            diffusion = Box(xs0, base - band.wmax, xs1, base) if band.flip else Box(xs0, base, xs1, base + band.wmax)
            groups.append((band.polarity, diffusion))

            for (channel, net), (x0, x1) in band.spans.items():
                y = band.y_of(channel, band.tracks[(channel, net)])
                y = base - y if band.flip else base + y
                box = Box(x0 - TRACK_END, y - TRACK_W // 2, x1 + TRACK_END, y + TRACK_W // 2)
                usage = wiring.setdefault(net, {"met1_um": 0.0, "met2_um": 0.0})
                usage["met1_um"] += box.width / 1000
                channel_y[(3 * index + band.order(channel), net)] = (y, box)

        # met2 columns
        for net, vertical in sorted(verticals.items()):
            ys = [channel_y[(c, net)][0] for c in range(vertical.low, vertical.high + 1) if (c, net) in channel_y]
            for ty in ys:
                _via1(shapes, vertical.x, ty)
            if len(ys) > 1:
                shapes.add("met2", Box(vertical.x - prim.COLUMN_W // 2, min(ys) - prim.BAR // 2,
                                       vertical.x + prim.COLUMN_W // 2, max(ys) + prim.BAR // 2))
                wiring[net]["met2_um"] += (max(ys) - min(ys)) / 1000

        # port labels
        ports = {}
        for net in self.ports:
            if net in self._supplies():
                outer = next(r[0] for r in (rings if net == "VSS" else reversed(rings)) if r[2] == net)
                side = Box(outer.x0, outer.y0, outer.x1, outer.y0 + prim.TAP_W) if net == "VSS" else \
                    Box(outer.x0, outer.y1 - prim.TAP_W, outer.x1, outer.y1)
                cy = (side.y0 + side.y1) // 2
                box = centred((side.x0 + side.x1) // 2, cy, side.width - 2 * 45, prim.BAR)
            else:
                found = sorted((c, box) for (c, n), (_, box) in channel_y.items() if n == net)
                if not found:
                    raise ValueError(f"{self.name}: port {net} has no wire to carry a pin")
                box = found[0][1]
            shapes.add("met1.pin", box)
            shapes.label("met1.label", net, snap((box.x0 + box.x1) / 2), snap((box.y0 + box.y1) / 2))
            ports[net] = box

        box = shapes.bbox()
        width, height = box.width, box.height
        if self.frame:
            width, height = max(width, self.frame[0]), max(height, self.frame[1])
        reserved = {}
        x = box.x0 + width
        # trim sites beside the ring that holds the integration nodes
        site = rings[0][0]
        for name, room in self.reserved:
            reserved[name] = Box(x, site.y0, x + room, site.y1)
            x += room
        shapes.add("boundary", Box(box.x0, box.y0, x, box.y0 + height))
        return Layout(shapes, ports, rings, groups, reserved, wiring)

    @staticmethod
    def _draw_band(band, below, above):
        """Islands, implant, rails and tracks of a band, diffusion bottom at y = 0.

        below and above are the levels of the supply wires that the straps of
        the band reach, in the same frame.
        """
        shapes = Shapes()
        levels = {}
        for (channel, net), track in band.tracks.items():
            levels[(channel, net)] = band.y_of(channel, track)
        for channel in ("up", "gate"):
            levels[(channel, band.ring_net)] = band.rail_y(channel)
        for island, x0 in zip(band.islands, band.xs):
            shapes.extend(_draw_island(island, x0, levels, band.head_y))

        xs0, xs1 = band.xs[0], band.xs[-1] + band.islands[-1].width
        grow = rule("nsd.5a")
        implant = "nsdm" if band.polarity == "n" else "psdm"
        shapes.add(implant, Box(xs0 - grow, -grow, xs1 + grow, band.wmax + grow))
        npc = prim.LICON // 2 + rule("licon.15")
        shapes.add("npc", Box(xs0, band.head_y - npc, xs1, band.head_y + npc))

        # a strap from each supply pin to the ring side
        half = prim.LICON // 2 + rule("m1.4")
        for x in band.rails["up"]:
            bottom = band.rail_y("up") - prim.BAR // 2
            shapes.add("met1", Box(x - half, bottom, x + half, above))
        for x in band.rails["gate"]:
            top = band.rail_y("gate") + prim.BAR // 2
            shapes.add("met1", Box(x - half, below, x + half, top))

        # tracks
        for (channel, net), (x0, x1) in band.spans.items():
            y = band.y_of(channel, band.tracks[(channel, net)])
            shapes.add("met1", Box(x0 - TRACK_END, y - TRACK_W // 2, x1 + TRACK_END, y + TRACK_W // 2))
        return shapes


# ---------------------------------------------------------------------------
# Island with its straps at the band's track levels
# ---------------------------------------------------------------------------

def _via1(shapes, cx, cy):
    size = rule("via.1a")
    shapes.add("via", centred(cx, cy, size, size))
    shapes.add("met1", centred(cx, cy, 2 * TRACK_END, TRACK_W))
    shapes.add("met2", centred(cx, cy, prim.COLUMN_W, size + 2 * rule("via.5a")))


def _flipped(shapes):
    mirrored = Shapes()
    for layer, boxes in shapes.boxes.items():
        for box in boxes:
            mirrored.add(layer, Box(box.x0, -box.y1, box.x1, -box.y0))
    for item in shapes.labels:
        mirrored.label(item.layer, item.text, item.x, -item.y)
    return mirrored


def _tapped_heads(island):
    """Heads that carry a contact up to a track.  A strapped island needs only its middle one."""
    if island.strapped():
        return [len(island.fingers) // 2]
    return list(range(len(island.fingers)))


def _head_centre(island, index):
    return island.gate_x(index) + island.l // 10 * 5


def _draw_island(island, x0, levels, head_y):
    shapes = Shapes()
    n = len(island.fingers)
    w, l = island.w, island.l
    half_licon = prim.LICON // 2
    enclose = rule("li.5")

    shapes.add("diff", Box(x0, 0, x0 + island.width, w))

    # source and drain straps
    rows = island.licon_rows()
    for index, net in enumerate(island.sd_nets):
        if net in island.internal:
            continue
        cx = x0 + island.region_centre(index)
        for y in rows:
            shapes.add("licon", Box(cx - half_licon, y, cx + half_licon, y + prim.LICON))
        channel = "down" if net in island.down else "up"
        bar_y = levels[(channel, net)]
        bottom = rows[0] - enclose
        top = rows[-1] + prim.LICON + enclose
        if bar_y > 0:
            top = max(top, bar_y + half_licon)
        else:
            bottom = min(bottom, bar_y - half_licon)
        shapes.add("li1", Box(cx - half_licon, bottom, cx + half_licon, top))
        prim.mcon(shapes, cx, bar_y)

    # poly fingers and heads
    for index in range(n):
        gx = x0 + island.gate_x(index)
        shapes.add("poly", Box(gx, head_y - prim.HEAD_H // 2, gx + l, w + rule("poly.8")))
    centres = [x0 + _head_centre(island, i) for i in range(n)]
    for cx in centres:
        shapes.add("licon", centred(cx, head_y, prim.LICON, prim.LICON))
    if island.strapped():
        head_half = max(prim.HEAD_W, l) // 10 * 5 + 5
        shapes.add("poly", Box(min(centres[0] - head_half, x0 + island.gate_x(0)), head_y - prim.HEAD_H // 2,
                               max(centres[-1] + head_half, x0 + island.gate_x(n - 1) + l),
                               head_y + prim.HEAD_H // 2))
        shapes.add("li1", Box(centres[0] - half_licon - enclose, head_y - half_licon,
                              centres[-1] + half_licon + enclose, head_y + half_licon))
    tapped = _tapped_heads(island)
    for index, (finger, cx) in enumerate(zip(island.fingers, centres)):
        gx = cx - l // 10 * 5
        if not island.strapped():
            shapes.add("poly", Box(min(gx, cx - prim.HEAD_W // 2), head_y - prim.HEAD_H // 2,
                                   max(gx + l, cx + prim.HEAD_W // 2), head_y + prim.HEAD_H // 2))
        if index not in tapped:
            continue
        bar_y = levels[("gate", finger.gate)]
        shapes.add("li1", Box(cx - half_licon, min(bar_y, head_y) - half_licon - enclose,
                              cx + half_licon, head_y + half_licon + enclose))
        prim.mcon(shapes, cx, bar_y)
    return shapes

# ---------------------------------------------------------------------------
# placement.py  placement database, router and netlist source
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from oriel.layout import primitives as prim
from oriel.layout.shapes import Box, Shapes, centred
from oriel.netlist.circuit import Circuit, Device
from oriel.tech.sky130 import rule, snap

SLOT_MARGIN = 200
RING_CLEAR = 300
# Ring to ring (a PMOS row's ring grows by its n-well enclosure first). Two
# PMOS rows overlap their wells, because separate wells need nwell.2a.
ROW_GAP = {
    ("n", "n"): rule("difftap.3") + 130,
    ("n", "p"): rule("difftap.10") + rule("difftap.8") + 390,
    ("p", "n"): rule("difftap.10") + 570,
    ("p", "p"): 100,
}


@dataclass
class Row:
    polarity: str
    ring_net: str
    islands: list
    guarded: bool = True

    @property
    def ring_polarity(self):
        return "p" if self.polarity == "n" else "n"


@dataclass
class Layout:
    shapes: Shapes
    ports: dict
    rings: list
    groups: list
    reserved: dict
    wiring: dict


class Placement:
    """A cell described once: devices with their nets, and where each finger sits."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.devices = {}
        self.rows = []
        self.reserved = []
        self.group_of = {}

    def device(self, name, kind, w, l, drain, gate, source, body):
        if name in self.devices:
            raise ValueError(f"{self.name}: device {name} is defined twice")
        self.devices[name] = Device(name, kind, w, l, drain, gate, source, body)
        return name

    def separate(self, *groups):
        """Keep a free track between wires of nets that belong to different groups."""
        for index, group in enumerate(groups):
            for net in group:
                self.group_of[net] = index

    def _clash(self, a, b):
        ga, gb = self.group_of.get(a), self.group_of.get(b)
        return ga is not None and gb is not None and ga != gb

    def reserve(self, name, width):
        """Keep an empty column of the given width at the right of the tile."""
        self.reserved.append((name, snap(width)))

    def row(self, polarity, ring_net, islands):
        """Add a row.  Entry k of every row sits in stack k; None leaves a gap."""
        for island in (i for entry in islands for i in _members(entry)):
            if ring_net in island.sd_nets and ring_net not in island.down:
                island.down.append(ring_net)
        self.rows.append(Row(polarity, ring_net, islands))

    # -----------------------------------------------------------------------
    # Circuit view
    # -----------------------------------------------------------------------

    def circuit(self):
        count = {name: 0 for name in self.devices}
        for row in self.rows:
            for island in _islands(row):
                for index, finger in enumerate(island.fingers):
                    if finger.device not in self.devices:
                        raise ValueError(f"{self.name}: finger of unknown device {finger.device}")
                    d = self.devices[finger.device]
                    ends = {island.sd_nets[index], island.sd_nets[index + 1]}
                    if (d.kind, d.w, d.l) != (island.kind, island.w, island.l):
                        raise ValueError(f"{self.name}: {d.name} is drawn in an island of another size or kind")
                    if d.polarity != row.polarity:
                        raise ValueError(f"{self.name}: {d.name} is placed in a row of the other polarity")
                    if ends != {d.drain, d.source} or finger.gate != d.gate:
                        raise ValueError(f"{self.name}: a finger of {d.name} is wired to {sorted(ends)} and {finger.gate}")
                    count[finger.device] += 1
        return self._counted_circuit(count)

    def _counted_circuit(self, count):
        """Circuit of every device with the number of fingers drawn for it."""
        circuit = Circuit(self.name, self.ports)
        for name, d in self.devices.items():
            if count[name] == 0:
                raise ValueError(f"{self.name}: device {name} is not placed")
            circuit.add(Device(d.name, d.kind, d.w, d.l, d.drain, d.gate, d.source, d.body, count[name]))
        circuit.check()
        return circuit

    def internal_nets(self):
        uses = {}
        for row in self.rows:
            for island in _islands(row):
                for net in island.sd_nets:
                    uses[net] = uses.get(net, 0) + 1
                for finger in island.fingers:
                    uses[finger.gate] = uses.get(finger.gate, 0) + 2
        for port in self.ports:
            uses[port] = uses.get(port, 0) + 2
        for row in self.rows:
            uses[row.ring_net] = uses.get(row.ring_net, 0) + 2
        return {net for net, n in uses.items() if n == 1}

    # -----------------------------------------------------------------------
    # Layout view
    # -----------------------------------------------------------------------

    def layout(self):
        self.circuit()
        internal = self.internal_nets()
        for row in self.rows:
            for island in _islands(row):
                island.internal = {n for n in island.sd_nets if n in internal}
        stacks = len(self.rows[0].islands)
        if any(len(row.islands) != stacks for row in self.rows):
            raise ValueError(f"{self.name}: every row must list the same number of stacks")
        frames = [prim.RowFrame(_islands(row), row.ring_net) for row in self.rows]
        for spread in (1.0, 1.25, 1.5, 2.0, 3.0):
            try:
                return self._draw(frames, self._stack_slots(spread))
            except _NoColumn:
                continue
        raise ValueError(f"{self.name}: the router found no free column")

    def _stack_slots(self, spread):
        edge = 2 * (prim.VIA1_PAD_W // 2 + rule("m1.2") // 2 + 70)
        slots = []
        x = 0
        for k in range(len(self.rows[0].islands)):
            members = [(_members(row.islands[k]), row.ring_net) for row in self.rows]
            nets = {net for group, ring in members for island in group for net in self._column_nets(island, ring)}
            # islands side by side in one row do not share a column
            repeats = sum(len(group) - 1 for group, _ in members if len(group) > 1) * 2
            kinds = {self.group_of.get(net, -1 - i) for i, net in enumerate(sorted(nets))}
            need = len(nets) + len(kinds) - 1 + repeats
            width = max([sum(island.width + 2 * SLOT_MARGIN for island in group) for group, _ in members]
                        + [int(need * spread) * prim.COLUMN_PITCH + edge])
            width = -(-width // prim.COLUMN_PITCH) * prim.COLUMN_PITCH
            slots.append((x, x + width))
            x += width
        return slots

    @staticmethod
    def _column_nets(island, ring_net):
        nets = [n for n in island.contacted_nets() if n != ring_net]
        gates = island.gate_nets()
        if island.strapped():
            return nets + gates
        return nets + [g for g in gates if g != ring_net]

    def _draw(self, frames, slots):
        width = slots[-1][1]
        shapes = Shapes()
        bars = []
        rings = []
        groups = []
        y = 0
        for index, (row, frame) in enumerate(zip(self.rows, frames)):
            if index:
                y += ROW_GAP[(self.rows[index - 1].polarity, row.polarity)]
            base = y - frame.bottom + RING_CLEAR + prim.TAP_W
            outer = Box(-RING_CLEAR - prim.TAP_W, base + frame.bottom - RING_CLEAR - prim.TAP_W,
                        width + RING_CLEAR + prim.TAP_W, base + frame.top + RING_CLEAR + prim.TAP_W)
            shapes.extend(prim.draw_ring(outer, row.ring_polarity))
            rings.append((outer, row.ring_polarity, row.ring_net))
            inner_bottom = outer.y0 + prim.TAP_W // 2 + prim.BAR // 2
            inner_top = outer.y1 - prim.TAP_W // 2 - prim.BAR // 2
            ring_bar = prim.Bar(row.ring_net, outer.y1 - prim.TAP_W // 2, 0, width)
            bars.append((ring_bar, (0, width), ("ring", index)))

            xs = []
            for stack, (entry, slot) in enumerate(zip(row.islands, slots)):
                for island, x0, (sx0, sx1) in _sub_slots(_members(entry), slot):
                    drawn, island_bars = prim.draw_island(island, frame, x0)
                    shapes.extend(drawn, 0, base)
                    xs.append((x0, x0 + island.width))
                    for bar in island_bars:
                        bar = prim.Bar(bar.net, bar.y + base, bar.x0, bar.x1, bar.rail)
                        if bar.rail:
                            self._draw_rail(shapes, bar, inner_bottom, inner_top)
                        else:
                            bars.append((bar, (sx0, sx1), stack))
            implant = "nsdm" if row.polarity == "n" else "psdm"
            grow = rule("nsd.5a")
            shapes.add(implant, Box(xs[0][0] - grow, base - grow, xs[-1][1] + grow, base + frame.wmax + grow))
            npc = prim.LICON // 2 + rule("licon.15")
            shapes.add("npc", Box(xs[0][0], base + frame.head_y - npc, xs[-1][1], base + frame.head_y + npc))
            groups.append((row.polarity, Box(xs[0][0], base, xs[-1][1], base + frame.wmax)))
            y = outer.y1 + (rule("difftap.8") if row.ring_polarity == "n" else 0)

        columns = _column_groups(bars)
        self._assign_columns(columns, width)
        ports, wiring = self._route(shapes, columns, y)
        box = shapes.bbox()
        reserved = {}
        x = box.x1
        for name, room in self.reserved:
            reserved[name] = Box(x, box.y0, x + room, box.y1)
            x += room
        shapes.add("boundary", Box(box.x0, box.y0, x, box.y1))
        return Layout(shapes, ports, rings, groups, reserved, wiring)

    @staticmethod
    def _draw_rail(shapes, bar, inner_bottom, inner_top):
        half = prim.BAR // 2
        if bar.y < (inner_bottom + inner_top) // 2:
            shapes.add("met1", Box(bar.x0, inner_bottom, bar.x1, bar.y + half))
        else:
            shapes.add("met1", Box(bar.x0, bar.y - half, bar.x1, inner_top))

    def _assign_columns(self, columns, width):
        pitch = prim.COLUMN_PITCH
        count = width // pitch + 1
        owner = [None] * count
        edge = prim.VIA1_PAD_W // 2 + rule("m1.2") // 2 + 70
        for column in sorted(columns, key=lambda c: (c.x1 - c.x0, c.x0)):
            first = -(-(column.x0 + edge) // pitch)
            last = (column.x1 - edge) // pitch
            centre = sum((b.x0 + b.x1) / 2 for b in column.bars) / len(column.bars)
            choices = sorted(range(max(first, 0), min(last, count - 1) + 1), key=lambda k: abs(k * pitch - centre))
            for k in choices:
                beside = [owner[j] for j in (k - 1, k + 1) if 0 <= j < count and owner[j]]
                if owner[k] is None and not any(self._clash(column.net, other) for other in beside):
                    owner[k] = column.net
                    column.x = k * pitch
                    break
            else:
                raise _NoColumn(column.net)

    def _tracks(self, nets, bottom, top):
        """A track for each net's met3 trunk, near its bars.

        Trunks whose spans do not overlap may share a track, and trunks of
        clashing nets that do overlap keep one free track between them.
        """
        half_pad = rule("via2.1a") // 2 + rule("m3.4")
        room = half_pad + rule("m3.2")
        span = {}
        for net, members in nets.items():
            xs = [c.x for c in members]
            x0, x1 = min(xs) - half_pad, max(max(xs) + half_pad, min(xs) - half_pad + 1000)
            span[net] = (x0, x1)
        first = bottom + prim.TRUNK_PITCH // 2
        count = (top - first) // prim.TRUNK_PITCH + 1
        taken = {}
        placed = {}
        order = sorted(nets, key=lambda n: -(span[n][1] - span[n][0]))
        for net in order:
            ys = [b.y for c in nets[net] for b in c.bars]
            target = sum(ys) / len(ys)
            x0, x1 = span[net]
            candidates = sorted(range(-4, count + 8), key=lambda k: abs(first + k * prim.TRUNK_PITCH - target))
            for k in candidates:
                free = True
                for other, (ox0, ox1) in taken.items():
                    if ox0 - room < x1 and x0 < ox1 + room:
                        distance = abs(placed[other] - k)
                        if distance == 0 or (distance == 1 and self._clash(net, other)):
                            free = False
                            break
                if free:
                    placed[net] = k
                    taken[net] = (x0, x1)
                    break
            else:
                raise ValueError(f"{self.name}: no track for {net}")
        return {net: first + k * prim.TRUNK_PITCH for net, k in placed.items()}

    def _route(self, shapes, columns, top):
        half = prim.BAR // 2
        pad = prim.VIA1_PAD_W // 2
        nets = {}
        wiring = {}
        for column in columns:
            for bar in column.bars:
                shapes.add("met1", Box(min(bar.x0, column.x - pad), bar.y - half,
                                       max(bar.x1, column.x + pad), bar.y + half))
                prim.via1(shapes, column.x, bar.y)
            nets.setdefault(column.net, []).append(column)
            usage = wiring.setdefault(column.net, {"met1_um": 0.0, "met2_um": 0.0, "met3_um": 0.0})
            usage["met1_um"] += sum(max(b.x1, column.x + pad) - min(b.x0, column.x - pad) for b in column.bars) / 1000

        trunked = {net: members for net, members in nets.items() if len(members) > 1 or net in self.ports}
        box = shapes.bbox()
        trunk_y = self._tracks(trunked, box.y0, max(top, box.y1)) if trunked else {}

        ports = {}
        reach = rule("via2.1a") // 2 + rule("via2.5")
        for net in sorted(nets):
            for column in nets[net]:
                ys = [b.y for b in column.bars]
                low, high = min(ys) - half, max(ys) + half
                if net in trunk_y:
                    prim.via2(shapes, column.x, trunk_y[net])
                    low, high = min(low, trunk_y[net] - reach), max(high, trunk_y[net] + reach)
                shapes.add("met2", Box(column.x - prim.COLUMN_W // 2, low, column.x + prim.COLUMN_W // 2, high))
                wiring[net]["met2_um"] += (high - low) / 1000
            if net not in trunk_y:
                continue
            ty = trunk_y[net]
            xs = [c.x for c in nets[net]]
            half_pad = rule("via2.1a") // 2 + rule("m3.4")
            x0, x1 = min(xs) - half_pad, max(xs) + half_pad
            x1 = max(x1, x0 + 1000)
            trunk = Box(x0, ty - prim.TRUNK_H // 2, x1, ty + prim.TRUNK_H // 2)
            shapes.add("met3", trunk)
            wiring[net]["met3_um"] = trunk.width / 1000
            if net in self.ports:
                shapes.add("met3.pin", trunk)
                shapes.label("met3.label", net, (x0 + x1) // 2 // 5 * 5, ty)
                ports[net] = trunk
        missing = [p for p in self.ports if p not in ports]
        if missing:
            raise ValueError(f"{self.name}: ports {missing} have no wire to carry a pin")
        return ports, wiring


@dataclass
class _Column:
    net: str
    x0: int
    x1: int
    bars: list
    x: int = None


def _column_groups(items):
    """One met2 column for the bars of a net within one stack wherever their slots overlap."""
    edge = 2 * (prim.VIA1_PAD_W // 2 + rule("m1.2") // 2 + 70)
    groups = {}
    for bar, (x0, x1), stack in items:
        groups.setdefault((bar.net, stack), []).append((bar, x0, x1))
    columns = []
    for (net, _), members in groups.items():
        members.sort(key=lambda m: m[1])
        current = None
        for bar, x0, x1 in members:
            if current and min(current.x1, x1) - max(current.x0, x0) >= edge:
                current.x0, current.x1 = max(current.x0, x0), min(current.x1, x1)
                current.bars.append(bar)
            else:
                current = _Column(net, x0, x1, [bar])
                columns.append(current)
    return columns


class _NoColumn(Exception):
    pass


def _members(entry):
    if entry is None:
        return []
    if isinstance(entry, (list, tuple)):
        return list(entry)
    return [entry]


def _sub_slots(group, slot):
    """Islands of one stack side by side, centred, the outer ones taking the spare room."""
    total = sum(island.width + 2 * SLOT_MARGIN for island in group)
    left = snap((slot[0] + slot[1] - total) / 2)
    placed = []
    for position, island in enumerate(group):
        right = left + island.width + 2 * SLOT_MARGIN
        sx0 = slot[0] if position == 0 else left
        sx1 = slot[1] if position == len(group) - 1 else right
        placed.append((island, left + SLOT_MARGIN, (sx0, sx1)))
        left = right
    return placed


def _islands(row):
    return [island for entry in row.islands for island in _members(entry)]

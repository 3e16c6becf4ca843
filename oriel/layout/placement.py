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
ROW_GAP = {("n", "n"): 2000, ("n", "p"): 700, ("p", "n"): 700, ("p", "p"): 400}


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
        for island in filter(None, islands):
            if ring_net in island.sd_nets and ring_net not in island.down:
                island.down.append(ring_net)
        self.rows.append(Row(polarity, ring_net, islands))

    # -----------------------------------------------------------------------
    # Circuit view
    # -----------------------------------------------------------------------

    def circuit(self):
        count = {name: 0 for name in self.devices}
        for row in self.rows:
            for island in filter(None, row.islands):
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
            for island in filter(None, row.islands):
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
            for island in filter(None, row.islands):
                island.internal = {n for n in island.sd_nets if n in internal}
        stacks = len(self.rows[0].islands)
        if any(len(row.islands) != stacks for row in self.rows):
            raise ValueError(f"{self.name}: every row must list the same number of stacks")
        frames = [prim.RowFrame([i for i in row.islands if i], row.ring_net) for row in self.rows]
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
            members = [(row.islands[k], row.ring_net) for row in self.rows if row.islands[k]]
            need = sum(self._columns_needed(island, ring) for island, ring in members)
            width = max([island.width + 2 * SLOT_MARGIN for island, _ in members]
                        + [int(need * spread) * prim.COLUMN_PITCH + edge])
            width = -(-width // prim.COLUMN_PITCH) * prim.COLUMN_PITCH
            slots.append((x, x + width))
            x += width
        return slots

    @staticmethod
    def _columns_needed(island, ring_net):
        sd = [n for n in island.contacted_nets() if n != ring_net]
        gates = island.gate_nets()
        if island.strapped():
            return len(sd) + 1
        return len(sd) + len([g for g in gates if g != ring_net])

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
            bars.append((ring_bar, (0, width)))

            xs = []
            for island, (sx0, sx1) in zip(row.islands, slots):
                if island is None:
                    continue
                x0 = snap((sx0 + sx1 - island.width) / 2)
                drawn, island_bars = prim.draw_island(island, frame, x0)
                shapes.extend(drawn, 0, base)
                xs.append((x0, x0 + island.width))
                for bar in island_bars:
                    bar = prim.Bar(bar.net, bar.y + base, bar.x0, bar.x1, bar.rail)
                    if bar.rail:
                        self._draw_rail(shapes, bar, inner_bottom, inner_top)
                    else:
                        bars.append((bar, (sx0, sx1)))
            implant = "nsdm" if row.polarity == "n" else "psdm"
            grow = rule("nsd.5a")
            shapes.add(implant, Box(xs[0][0] - grow, base - grow, xs[-1][1] + grow, base + frame.wmax + grow))
            shapes.add("npc", Box(xs[0][0], base + frame.head_y - 185, xs[-1][1], base + frame.head_y + 185))
            groups.append((row.polarity, Box(xs[0][0], base, xs[-1][1], base + frame.wmax)))
            y = outer.y1 + (rule("difftap.8") if row.ring_polarity == "n" else 0)

        self._assign_columns(bars, width)
        ports = self._route(shapes, [b for b, _ in bars], y)
        box = shapes.bbox()
        reserved = {}
        x = box.x1
        for name, room in self.reserved:
            reserved[name] = Box(x, box.y0, x + room, box.y1)
            x += room
        shapes.add("boundary", Box(box.x0, box.y0, x, box.y1))
        return Layout(shapes, ports, rings, groups, reserved)

    @staticmethod
    def _draw_rail(shapes, bar, inner_bottom, inner_top):
        half = prim.BAR // 2
        if bar.y < (inner_bottom + inner_top) // 2:
            shapes.add("met1", Box(bar.x0, inner_bottom, bar.x1, bar.y + half))
        else:
            shapes.add("met1", Box(bar.x0, bar.y - half, bar.x1, inner_top))

    def _assign_columns(self, bars, width):
        pitch = prim.COLUMN_PITCH
        count = width // pitch + 1
        free = [True] * count
        owner = [None] * count
        edge = prim.VIA1_PAD_W // 2 + rule("m1.2") // 2 + 70
        order = sorted(bars, key=lambda item: (item[1][1] - item[1][0], item[1][0]))
        for bar, (sx0, sx1) in order:
            first = -(-(sx0 + edge) // pitch)
            last = (sx1 - edge) // pitch
            centre = (bar.x0 + bar.x1) / 2
            choices = sorted(range(max(first, 0), min(last, count - 1) + 1), key=lambda k: abs(k * pitch - centre))
            for k in choices:
                beside = [owner[j] for j in (k - 1, k + 1) if 0 <= j < count and owner[j]]
                if free[k] and not any(self._clash(bar.net, other) for other in beside):
                    free[k] = False
                    owner[k] = bar.net
                    bar.column = k * pitch
                    break
            else:
                raise _NoColumn(bar.net)

    def _route(self, shapes, bars, top):
        half = prim.BAR // 2
        pad = prim.VIA1_PAD_W // 2
        nets = {}
        for bar in bars:
            shapes.add("met1", Box(min(bar.x0, bar.column - pad), bar.y - half,
                                   max(bar.x1, bar.column + pad), bar.y + half))
            prim.via1(shapes, bar.column, bar.y)
            nets.setdefault(bar.net, []).append(bar)

        bottom = shapes.bbox().y0
        slots = list(range(bottom + prim.TRUNK_PITCH // 2, top - prim.TRUNK_PITCH // 2 + 1, prim.TRUNK_PITCH))
        while len(slots) < len(nets):
            slots.append(slots[-1] + prim.TRUNK_PITCH if slots else bottom + prim.TRUNK_PITCH // 2)
        names = sorted(nets, key=lambda n: sum(b.y for b in nets[n]) / len(nets[n]))
        targets = [sum(b.y for b in nets[n]) / len(nets[n]) for n in names]
        while True:
            trunk_y = _spread(names, targets, slots, self._clash)
            if trunk_y is not None:
                break
            slots.append(slots[-1] + prim.TRUNK_PITCH)

        ports = {}
        for net in names:
            ty = trunk_y[net]
            xs = [b.column for b in nets[net]]
            for bar in nets[net]:
                reach = rule("via2.1a") // 2 + rule("via2.5")
                shapes.add("met2", Box(bar.column - prim.COLUMN_W // 2, min(bar.y, ty) - reach,
                                       bar.column + prim.COLUMN_W // 2, max(bar.y, ty) + reach))
                prim.via2(shapes, bar.column, ty)
            half_pad = rule("via2.1a") // 2 + rule("m3.4")
            x0, x1 = min(xs) - half_pad, max(xs) + half_pad
            x1 = max(x1, x0 + 1000)
            trunk = Box(x0, ty - prim.TRUNK_H // 2, x1, ty + prim.TRUNK_H // 2)
            shapes.add("met3", trunk)
            if net in self.ports:
                shapes.add("met3.pin", trunk)
                shapes.label("met3.label", net, (x0 + x1) // 2 // 5 * 5, ty)
                ports[net] = trunk
        missing = [p for p in self.ports if p not in ports]
        if missing:
            raise ValueError(f"{self.name}: ports {missing} have no wire to carry a pin")
        return ports


class _NoColumn(Exception):
    pass


def _spread(names, targets, slots, clash):
    """Give each net its own trunk slot, in order, with the least total travel.

    Two nets that clash keep one empty slot between them.  None means the slots
    are too few.
    """
    n, m = len(names), len(slots)
    inf = float("inf")
    cost = [[inf] * m for _ in range(n)]
    back = [[None] * m for _ in range(n)]
    for j in range(m):
        cost[0][j] = abs(targets[0] - slots[j])
    for i in range(1, n):
        for j in range(i, m):
            gap = 2 if clash(names[i - 1], names[i]) else 1
            best, arg = inf, None
            for k in range(0, j - gap + 1):
                if cost[i - 1][k] < best:
                    best, arg = cost[i - 1][k], k
            if arg is not None:
                cost[i][j] = best + abs(targets[i] - slots[j])
                back[i][j] = arg
    last = min(range(m), key=lambda j: cost[n - 1][j])
    if cost[n - 1][last] == inf:
        return None
    result = {}
    j = last
    for i in range(n - 1, -1, -1):
        result[names[i]] = slots[j]
        j = back[i][j]
    return result

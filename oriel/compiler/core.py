# ---------------------------------------------------------------------------
# core.py  StrongARM comparator core with embedded threshold
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from oriel.layout.compact import Compact
from oriel.layout.primitives import Finger, Island

PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
NFET, PFET = "nfet_01v8", "pfet_01v8"


@dataclass(frozen=True)
class Unbalance:
    """Mu and its dummy.  side "p" puts Mu beside the INP device (negative threshold).

    w is the width of one finger.  The dummy has Mu's width and fingers and the
    length dummy_l, Mu's length unless given. caps of the dummy's fingers are
    drawn as capacitors instead: Mu's length, gated by the input of the dummy's
    side, with both ends on the pair's drain there (the stacked floorplan's
    drain form only).
    """
    side: str
    w: int
    l: int
    dummy_l: int = None
    fingers: int = 1
    caps: int = 0

    def __post_init__(self):
        if self.side not in ("p", "n"):
            raise ValueError(f"unbalance side must be 'p' or 'n', not {self.side!r}")
        if self.dummy_l is None:
            object.__setattr__(self, "dummy_l", self.l)
        if self.fingers < 1:
            raise ValueError(f"Mu needs at least one finger, not {self.fingers}")
        if not 0 <= self.caps <= self.fingers:
            raise ValueError(f"the dummy has {self.fingers} fingers, so it cannot draw {self.caps} as capacitors")


# ---------------------------------------------------------------------------
# Threshold forms: where Mu's gate goes
# ---------------------------------------------------------------------------
# vdd    gate at VDD, capacitor-connected dummy gated at VDD on the other node
# split  half the fingers gated by INP and half by INN, so Mu sees the input
#        common mode; off dummy (gate at VSS) mirrored on the other node
# own    gated by the input of its own side, which makes the pair unequal;
#        off dummy mirrored on the other node
# lean   three fingers in four gated by the input of its own side and one by
#        the other input; off dummy mirrored on the other node

FORMS = ("vdd", "split", "own", "lean")


def check_form(form, unbalance=None):
    if form not in FORMS:
        raise ValueError(f"unknown threshold form {form!r}, known: {', '.join(FORMS)}")
    if form == "split" and unbalance is not None and unbalance.fingers % 2:
        raise ValueError(f"a split Mu needs an even number of fingers, not {unbalance.fingers}")
    if form == "lean" and unbalance is not None and unbalance.fingers % 4:
        raise ValueError(f"a lean Mu needs a multiple of four fingers, not {unbalance.fingers}")


@dataclass(frozen=True)
class Comparator:
    name: str
    group: str
    threshold_mv: float


def check_table(rows):
    """Turn (name, group, threshold_mv) rows into comparators, refusing a malformed table."""
    if not rows:
        raise ValueError("threshold table is empty")
    seen = set()
    table = []
    for row in rows:
        if not isinstance(row, (tuple, list)) or len(row) != 3:
            raise ValueError(f"threshold table row {row!r} must hold name, group and threshold")
        name, group, value = row
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError(f"threshold table: bad comparator name {name!r}")
        if name in seen:
            raise ValueError(f"threshold table: comparator {name} is listed twice")
        if group not in ("coarse", "fine"):
            raise ValueError(f"threshold table: {name} has group {group!r}, not coarse or fine")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"threshold table: {name} has threshold {value!r}, not a number of mV")
        seen.add(name)
        table.append(Comparator(name, group, float(value)))
    return table


def core(name, sizes, unbalance, form="vdd"):
    """Circuit and placement of one core.  unbalance None gives the 0 mV core."""
    check_form(form, unbalance)
    if unbalance is not None and unbalance.caps:
        raise ValueError("the compact tile draws no capacitor dummies")
    p = Compact(name, PORTS)

    def size(role):
        return sizes[role]

    def dev(device, kind, role, d, g, s):
        w, l, _ = size(role)
        body = "VSS" if kind == NFET else "VDD"
        return p.device(device, kind, w, l, d, g, s, body)

    # clock buffer
    dev("MCK1N", NFET, "clock1_n", "clkb", "CLK", "VSS")
    dev("MCK1P", PFET, "clock1_p", "clkb", "CLK", "VDD")
    dev("MCK2N", NFET, "clock2_n", "clki", "clkb", "VSS")
    dev("MCK2P", PFET, "clock2_p", "clki", "clkb", "VDD")

    # integrating stage
    dev("MT", NFET, "tail", "tail", "clki", "VSS")
    dev("MIP", NFET, "input", "xp", "INP", "tail")
    dev("MIN", NFET, "input", "xn", "INN", "tail")
    dev("MDI", NFET, "input", "tail", "VSS", "tail")
    # the site on xp sits left of the pair and the one on xn right of it, so c0 and c2 are mirror images
    sites = sorted(_sites(sizes, unbalance, form), key=lambda site: site.node != "xp")
    unbalance_islands = [_site(p, site) for site in sites]

    # regeneration
    dev("MLN1", NFET, "latch_n", "rn", "rp", "xp")
    dev("MLN2", NFET, "latch_n", "rp", "rn", "xn")
    dev("MLP1", PFET, "latch_p", "rn", "rp", "VDD")
    dev("MLP2", PFET, "latch_p", "rp", "rn", "VDD")
    dev("MRX1", PFET, "reset", "xp", "clki", "VDD")
    dev("MRX2", PFET, "reset", "xn", "clki", "VDD")
    dev("MRL1", PFET, "reset", "rn", "clki", "VDD")
    dev("MRL2", PFET, "reset", "rp", "clki", "VDD")

    # buffers, NOR latch and output inverters
    dev("MBN1", NFET, "buffer_n", "s", "rn", "VSS")
    dev("MBP1", PFET, "buffer_p", "s", "rn", "VDD")
    dev("MBN2", NFET, "buffer_n", "r", "rp", "VSS")
    dev("MBP2", PFET, "buffer_p", "r", "rp", "VDD")
    dev("MSN1A", NFET, "nor_n", "q", "r", "VSS")
    dev("MSN1B", NFET, "nor_n", "q", "qb", "VSS")
    dev("MSP1A", PFET, "nor_p", "sp1", "r", "VDD")
    dev("MSP1B", PFET, "nor_p", "q", "qb", "sp1")
    dev("MSN2A", NFET, "nor_n", "qb", "s", "VSS")
    dev("MSN2B", NFET, "nor_n", "qb", "q", "VSS")
    dev("MSP2A", PFET, "nor_p", "sp2", "s", "VDD")
    dev("MSP2B", PFET, "nor_p", "qb", "q", "sp2")
    dev("MON1", NFET, "out_n", "OUTP", "qb", "VSS")
    dev("MOP1", PFET, "out_p", "OUTP", "qb", "VDD")
    dev("MON2", NFET, "out_n", "OUTN", "q", "VSS")
    dev("MOP2", PFET, "out_p", "OUTN", "q", "VDD")

    def island(kind, role, sd, fingers, down=(), wide=False):
        w, l, _ = size(role)
        return Island(kind, w, l, list(sd), [Finger(d, g) for d, g in fingers], list(down), wide=wide)

    def repeat(device, gate, count):
        return [(device, gate)] * count

    n_tail = size("tail")[2]
    n_in = size("input")[2]
    n_ck2 = size("clock2_n")[2]
    p_ck2 = size("clock2_p")[2]

    # input pair AABBBBAA, a dummy finger at each end on the tail
    half = n_in // 2
    pair = ([("MDI", "VSS", "tail")] + [("MIP", "INP", "xp")] * half + [("MIN", "INN", "xn")] * n_in
            + [("MIP", "INP", "xp")] * half + [("MDI", "VSS", "tail")])
    pair_sd = _shared_source("tail", [drain for _, _, drain in pair])
    pair_fingers = [(device, gate) for device, gate, _ in pair]

    if n_tail % 2:
        raise ValueError("the tail switch is split evenly between the two sides of the pair")

    def tail():
        sd = _alternate_sd("VSS", "tail", n_tail // 2)
        return island(NFET, "tail", sd, repeat("MT", "clki", n_tail // 2), ["tail"])

    # integration band: tail switches outside the Mu sites, pair in the middle
    p.row("n", "VSS", [tail(), unbalance_islands[0], island(NFET, "input", pair_sd, pair_fingers, ["tail"]),
                       unbalance_islands[1], tail()])

    # NMOS of the latch with the clock buffer between its halves, then buffers, NOR latch and outputs
    p.row("n", "VSS", [
        island(NFET, "latch_n", ["xp", "rn"], [("MLN1", "rp")]),
        island(NFET, "clock1_n", ["clkb", "VSS"], [("MCK1N", "CLK")]),
        island(NFET, "clock2_n", _alternate_sd("VSS", "clki", n_ck2), repeat("MCK2N", "clkb", n_ck2)),
        island(NFET, "latch_n", ["rp", "xn"], [("MLN2", "rn")]),
        island(NFET, "buffer_n", ["s", "VSS", "r"], [("MBN1", "rn"), ("MBN2", "rp")], wide=True),
        island(NFET, "nor_n", ["VSS", "q", "VSS", "qb", "VSS"],
               [("MSN1A", "r"), ("MSN1B", "qb"), ("MSN2B", "q"), ("MSN2A", "s")]),
        island(NFET, "out_n", ["OUTP", "VSS", "OUTN"], [("MON1", "qb"), ("MON2", "q")], wide=True),
    ], flip=True)

    # every PMOS, drains facing the NMOS gates
    p.row("p", "VDD", [
        island(PFET, "reset", ["xp", "VDD", "rn"], [("MRX1", "clki"), ("MRL1", "clki")]),
        island(PFET, "latch_p", ["rn", "VDD"], [("MLP1", "rp")]),
        island(PFET, "clock1_p", ["clkb", "VDD"], [("MCK1P", "CLK")]),
        island(PFET, "clock2_p", _alternate_sd("VDD", "clki", p_ck2), repeat("MCK2P", "clkb", p_ck2)),
        island(PFET, "latch_p", ["VDD", "rp"], [("MLP2", "rn")]),
        island(PFET, "reset", ["rp", "VDD", "xn"], [("MRL2", "clki"), ("MRX2", "clki")]),
        island(PFET, "buffer_p", ["s", "VDD", "r"], [("MBP1", "rn"), ("MBP2", "rp")], wide=True),
        island(PFET, "nor_p", ["qb", "sp2", "VDD", "sp1", "q"],
               [("MSP2B", "q"), ("MSP2A", "s"), ("MSP1A", "r"), ("MSP1B", "qb")]),
        island(PFET, "out_p", ["OUTP", "VDD", "OUTN"], [("MOP1", "qb"), ("MOP2", "q")], wide=True),
    ], flip=True)

    p.reserve("trim_p", sizes["trim_room"][0])
    p.reserve("trim_n", sizes["trim_room"][0])
    return p


# ---------------------------------------------------------------------------
# Unbalance sites
# ---------------------------------------------------------------------------

@dataclass
class _Site:
    node: str
    w: int
    l: int
    fingers: list     # (device, gate) of each finger
    source: str       # the net between fingers


def _sites(sizes, unbalance, form):
    """Mu's site, then the dummy's; for the 0 mV core a dummy on xp, then on xn."""
    if unbalance is None:
        w, l, fingers = sizes["unbalance_dummy"]
        return [_dummy("MUDP", "xp", w, l, fingers, form), _dummy("MUDN", "xn", w, l, fingers, form)]
    node, other = ("xp", "xn") if unbalance.side == "p" else ("xn", "xp")
    count = unbalance.fingers
    if form == "vdd":
        gates = [("MU", "VDD")] * count
    elif form == "split":
        # ABBA, so each input sees the same share of the fingers and the same ends
        gates = [("MUA", "INP") if i % 4 in (0, 3) else ("MUB", "INN") for i in range(count)]
    elif form == "lean":
        own, cross = (("MUA", "INP"), ("MUB", "INN")) if node == "xp" else (("MUB", "INN"), ("MUA", "INP"))
        # groups of four mirrored in pairs, AABA ABAA
        gates = [cross if i % 4 == (2 if i // 4 % 2 == 0 else 1) else own for i in range(count)]
    else:
        gates = [("MU", "INP" if node == "xp" else "INN")] * count
    mu = _Site(node, unbalance.w, unbalance.l, gates, "tail")
    return [mu, _dummy("MUD", other, unbalance.w, unbalance.dummy_l, count, form)]


def _dummy(device, node, w, l, fingers, form):
    # The vdd form's dummy is capacitor-connected with its gate at VDD, because
    # Mu's channel reaches its node early in the discharge. In the other forms
    # Mu stays in saturation until its node falls below the common mode, so an
    # off device of Mu's size balances its drain and overlap load.
    if form == "vdd":
        return _Site(node, w, l, [(device, "VDD")] * fingers, node)
    return _Site(node, w, l, [(device, "VSS")] * fingers, "tail")


def _site(p, site):
    """Devices of one site and its island, drains on the node and the rest on site.source."""
    for device, gate in dict.fromkeys(site.fingers):
        p.device(device, NFET, site.w, site.l, site.node, gate, site.source, "VSS")
    sd = [site.source if i % 2 == 0 else site.node for i in range(len(site.fingers) + 1)]
    if site.source == site.node:
        sd = [site.node] * (len(site.fingers) + 1)
    return Island(NFET, site.w, site.l, sd, [Finger(device, gate) for device, gate in site.fingers],
                  ["tail"] if site.source == "tail" else [])


def _alternate_sd(first, second, fingers):
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def _shared_source(source, drains):
    """Diffusion nets of fingers that share source regions, one drain per finger."""
    sd = [source]
    for drain in drains:
        if sd[-1] == source:
            sd.append(drain)
        elif sd[-1] == drain:
            sd.append(source)
        else:
            raise ValueError(f"finger with drain {drain} cannot follow a region of {sd[-1]}")
    return sd

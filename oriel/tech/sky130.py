# ---------------------------------------------------------------------------
# sky130.py  SKY130 layers, rules and devices
# ---------------------------------------------------------------------------

from dataclasses import dataclass

NAME = "sky130"
DBU_UM = 0.001
GRID = 5

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "li1":        (67, 20),
    "li1.label":  (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.label": (68, 5),
    "met1.pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2.label": (69, 5),
    "met2.pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.label": (70, 5),
    "met3.pin":   (70, 16),
    "boundary":   (235, 4),
}

# ---------------------------------------------------------------------------
# Rules in nm, under the names of the kit's design rule manual
# ---------------------------------------------------------------------------

RULES = {
    "difftap.2":  420,    # transistor width
    "difftap.3":  270,    # diff and tap spacing
    "difftap.8":  180,    # nwell enclosure of n+ tap and p+ diff
    "difftap.10": 130,    # p+ tap to nwell spacing
    "nwell.2a":   1270,
    "poly.1a":    150,
    "poly.2":     210,
    "poly.4":     75,     # poly on field to diff
    "poly.6":     300,    # gate to tap
    "poly.7":     250,    # source/drain length
    "poly.8":     130,    # poly endcap past diff
    "licon.1":    170,
    "licon.2":    170,
    "licon.5a":   40,     # diff enclosure of licon
    "licon.5c":   60,     # diff enclosure, two opposite sides
    "licon.7":    120,    # tap enclosure, one direction
    "licon.8":    50,     # poly enclosure of licon
    "licon.8a":   80,     # poly enclosure, two opposite sides
    "licon.11":   55,     # diff licon to gate
    "licon.14":   190,    # poly licon to diff
    "licon.15":   100,    # npc enclosure of poly licon
    "npc.2":      270,
    "nsd.5a":     125,    # implant enclosure of diff and tap
    "li.3":       170,    # li spacing
    "li.5":       80,     # li enclosure of licon, two adjacent sides
    "ct.1":       170,    # mcon size
    "ct.2":       190,    # mcon spacing
    "m1.2":       140,
    "m1.4":       30,     # met1 enclosure of mcon
    "via.1a":     150,
    "via.4a":     55,
    "via.5a":     85,
    "m2.2":       140,
    "via2.1a":    200,
    "via2.4":     40,
    "via2.5":     85,
    "m3.2":       300,
    "m3.4":       65,
}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no sky130 rule named {name!r}") from None


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"no sky130 layer named {name!r}") from None


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceKind:
    name: str
    model: str
    polarity: str
    implant: str
    min_w: int
    min_l: int


DEVICES = {
    "nfet_01v8": DeviceKind("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", "nsdm", 420, 150),
    "pfet_01v8": DeviceKind("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", "psdm", 420, 150),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise ValueError(f"unknown device {name!r}: sky130 offers {', '.join(DEVICES)}") from None


def check_size(kind, w, l, owner):
    """Refuse a width or length (nm) below the kit minimum or off the grid."""
    spec = device(kind)
    if w < spec.min_w:
        raise ValueError(f"{owner}: width {w} nm is below the {spec.name} minimum of {spec.min_w} nm")
    if l < spec.min_l:
        raise ValueError(f"{owner}: length {l} nm is below the {spec.name} minimum of {spec.min_l} nm")
    if w % GRID or l % GRID:
        raise ValueError(f"{owner}: width and length must lie on the {GRID} nm grid")
    return spec


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID


def nm(value_um):
    return snap(value_um * 1000.0)

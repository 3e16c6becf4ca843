# ---------------------------------------------------------------------------
# cmpbank.py  comparator bank thresholds and core sizes
# ---------------------------------------------------------------------------

FOLD_GAIN = 0.90
LSB_MV = 31.25
VDD = 1.80
VCM = 0.90

# Mu gated three fingers in four by its own input (oriel.compiler.core.FORMS)
FORM = "lean"

# ---------------------------------------------------------------------------
# Threshold table (differential, at the bank's input pins)
# ---------------------------------------------------------------------------

THRESHOLDS = [
    # name  group     threshold_mv
    ("c0",  "coarse", -250.0),
    ("c1",  "coarse",    0.0),
    ("c2",  "coarse",  250.0),
] + [
    (f"f{k}", "fine", round(FOLD_GAIN * (k - 3) * LSB_MV, 4)) for k in range(7)
]

# ---------------------------------------------------------------------------
# Cores drawn as shared-diffusion stacks (oriel.compiler.stacked)
# ---------------------------------------------------------------------------
# Every core of the bank is drawn in this floorplan. The sizes below are those
# of the tail form, with Mu sized from its extracted fit
# (oriel.sizing.threshold_fit); DRAIN_SIZES gives the bank's drain form.

# Output stage: a NAND set-reset latch on the regeneration nodes, with one
# inverter per output (oriel.compiler.stacked.LATCHES)
LATCH = "nand"

# Width and length (nm) of one finger, from the sizing sweep on extracted
# layouts (benches.core.extracted_sweep, point r8_w35l35). The tail switch has
# one finger on each side, the dummy of the 0 mV cores takes the input
# device's length, and idle-off PMOS are drawn at 0.20 um.
STACKED_SIZES = {
    #  role            w      l
    "input":        (3500,  350),
    "tail":         (1500,  150),
    "dummy":        ( 420,     ),
    "latch_n":      ( 630,  150),
    "latch_p":      ( 630,  150),
    "reset":        ( 420,  150),
    "nand_n_in":    ( 630,  150),
    "nand_n_cross": ( 630,  150),
    "nand_p_in":    (1260,  200),
    "nand_p_cross": ( 420,  200),
    "out_n":        ( 420,  200),
    "out_p":        ( 840,  200),
    "trim_room":    (12000,    ),
}

# The bank's cores take the drain form of the same floorplan
# (oriel.compiler.stacked.CLOCKS): one clock switch at each drain of the pair,
# with the pair's sources on VSS, so that the pair keeps its channel through
# reset and draws no channel charge from the floating inputs of the shared
# sampling network when CLK rises. Its Mu has a fit of its own
# (oriel.sizing.threshold_fit_drain). The latch NMOS is twice as wide, because
# the drain switch lets its mismatch reach the input more strongly. The tail
# form (STACKED_SIZES) is still drawn with blocks.build --clock tail.
CLOCK = "drain"


def drain_caps(fingers):
    """Capacitor fingers of the dummy in the drain form (oriel.compiler.core.Unbalance).

    Mu puts three fingers in four on its own side's input and one on the
    other. Half the dummy's fingers, gated by the input of the dummy's side,
    give each input the same gate area. They do not balance the charge that
    each input gives up when the clock rises (design review R14-6).
    """
    return fingers // 2


# Cores held within the area target, which the Mu of a lower threshold would
# widen in the drain form
AREA_UM2 = 150.0
AREA_HELD = ("c1", "f0", "f1", "f3", "f5", "f6")

# Threshold of the drain form on the shared sampling network at tt against the
# same core's threshold alone from ideal sources, as magnitudes (mV): network =
# slope x ideal + offset. The fine slope and offset are the rounded mean of two
# lines of one benches.bank.network --ideal run at tt, one through f0 and f2
# (1.378, 23.5 mV) and one through f4 and f6 (1.381, 26.6 mV), and the coarse
# slope is c0's ratio in that run (1.711). The run was on a first build of the
# drain form with Mu sized by guessed ratios, and is not kept. Mu is sized from
# ideal sources for (|design| - offset) / slope, and a core whose value lies
# below the fitted range takes the least Mu of that range.
NETWORK = {
    #  group      slope  offset
    "fine":    (  1.38,  25.0),
    "coarse":  (  1.71,   0.0),
}

DRAIN_SIZES = {role: size for role, size in STACKED_SIZES.items() if role != "tail"}
DRAIN_SIZES.update({
    "switch":       ( 750,  150),
    "latch_n":      (1260,  150),
})

# ---------------------------------------------------------------------------
# Compact tile devices: width per finger, length, fingers (nm)
# ---------------------------------------------------------------------------
# The compact tile (oriel.compiler.core) is no longer built for the bank. Its
# table stays for the schematic benches with load allowances and the earlier
# characterisation. Sized by benches.core.sweep against the energy and delay
# budget with the load allowances of benches.core.loads. Idle-off NMOS are
# drawn at 0.15 um and idle-off PMOS at 0.20 um, where both leak a few pA per
# um at ff_room.

SIZES = {
    #  role           w      l    fingers
    "input":        (1500,  300,  4),
    "tail":         (1000,  150,  4),
    "latch_n":      ( 840,  150,  1),
    "latch_p":      ( 630,  150,  1),
    "reset":        ( 420,  150,  1),
    "clock1_n":     ( 420,  150,  1),
    "clock1_p":     ( 420,  150,  1),
    "clock2_n":     ( 420,  150,  1),
    "clock2_p":     ( 630,  200,  2),
    "buffer_n":     ( 420,  150,  1),
    "buffer_p":     ( 630,  200,  1),
    "nor_n":        ( 420,  200,  1),
    "nor_p":        (1000,  200,  1),
    "out_n":        ( 630,  150,  1),
    "out_p":        ( 630,  200,  1),
    "unbalance_dummy": (420, 300, 4),
    "trim_room":    (12000,   0,  0),
}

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
# Core devices: width per finger, length, fingers (nm)
# ---------------------------------------------------------------------------

SIZES = {
    #  role           w      l    fingers
    "input":        (1000,  300,  4),
    "tail":         (1500,  250,  2),
    "latch_n":      (1000,  150,  1),
    "latch_p":      (1000,  150,  1),
    "reset":        ( 420,  150,  1),
    "clock1_n":     ( 420,  250,  1),
    "clock1_p":     ( 840,  150,  1),
    "clock2_n":     ( 840,  150,  1),
    "clock2_p":     (1260,  250,  2),
    "buffer_n":     ( 840,  150,  1),
    "buffer_p":     ( 420,  250,  1),
    "nor_n":        ( 420,  250,  1),
    "nor_p":        (1260,  250,  1),
    "out_n":        ( 420,  250,  1),
    "out_p":        ( 840,  250,  1),
    "unbalance_dummy": (1000, 300, 4),
    "trim_room":    (12000,   0,  0),
}

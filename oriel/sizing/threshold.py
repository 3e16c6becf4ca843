# ---------------------------------------------------------------------------
# threshold.py  threshold equation and Mu sizing
# ---------------------------------------------------------------------------

import math

from oriel.sizing import threshold_fit as fit
from oriel.tech import sky130

W_MIN = 420
L_MIN = 150
L_MAX = 4000
W_MAX = 4000

# Mu's fingers are kept at least as wide as the input pair's, and a weaker
# Mu is made longer instead, because narrow fingers track the pair poorly
# over corners.
WIDE_NM = 1500


def check_pair(pair_w, pair_l):
    if (pair_w, pair_l) != tuple(fit.PAIR_NM):
        raise ValueError(f"input pair {pair_w}/{pair_l} nm is not the fitted pair "
                         f"{fit.PAIR_NM[0]}/{fit.PAIR_NM[1]} nm")


def curve(corner, fingers):
    if (corner, fingers) not in fit.CURVES:
        known = sorted({c for c, _ in fit.CURVES})
        raise ValueError(f"no fit for {fingers} fingers at {corner!r}; fitted corners {', '.join(known)}, "
                         f"finger counts {', '.join(str(n) for n in fit.FINGERS)}")
    return fit.CURVES[(corner, fingers)]


def predict(side, wu, lu, fingers, pair_w, pair_l, corner="tt"):
    """Threshold (mV) of a core whose lean Mu has `fingers` fingers of wu/lu nm."""
    check_pair(pair_w, pair_l)
    if side not in ("p", "n"):
        raise ValueError(f"unbalance side must be 'p' or 'n', not {side!r}")
    a, b, c = curve(corner, fingers)
    x = wu / lu
    low, high = fit.SPAN[fingers]
    if not low <= x <= high:
        raise ValueError(f"Mu of {fingers} x {wu}/{lu} nm lies outside the fitted sizes, "
                         f"W/L of a finger {low:.3f} to {high:.3f}")
    value = a + b * x + c * x * x
    return -value if side == "p" else value


def sizable_ranges():
    """|threshold| (mV) at tt that each finger count can be sized for."""
    return dict(fit.RANGE_MV)


def _finger(x, pair_l):
    """Snapped W and L of one finger near the W/L x, wide fingers first."""
    if x * pair_l >= WIDE_NM:
        lengths = [pair_l]
        widths = [sky130.snap(x * pair_l) + step for step in (-sky130.GRID, 0, sky130.GRID)]
    else:
        widths = [WIDE_NM]
        lengths = [sky130.snap(WIDE_NM / x) + step for step in (-sky130.GRID, 0, sky130.GRID)]
    return [(w, l) for w in widths for l in lengths]


def size_unbalance(threshold_mv, pair_w, pair_l):
    """Side, Wu, Lu, the dummy's length and the finger count (nm) for a design threshold; None for 0 mV."""
    check_pair(pair_w, pair_l)
    if threshold_mv == 0:
        return None
    target = abs(threshold_mv)
    for fingers in fit.FINGERS:
        low, high = fit.RANGE_MV[fingers]
        if low <= target <= high:
            break
    else:
        ranges = ", ".join(f"{low:g} to {high:g} mV with {n} fingers" for n, (low, high) in fit.RANGE_MV.items())
        raise ValueError(f"threshold {threshold_mv} mV lies outside the ranges that can be sized ({ranges})")

    a, b, c = curve("tt", fingers)
    x = (-b + math.sqrt(b * b - 4 * c * (a - target))) / (2 * c) if c else (target - a) / b
    side = "p" if threshold_mv < 0 else "n"
    span = fit.SPAN[fingers]
    inside = [(w, l) for w, l in _finger(x, pair_l) if span[0] <= w / l <= span[1]]
    if not inside:
        raise ValueError(f"threshold {threshold_mv} mV needs a finger W/L of {x:.3f}, "
                         f"which does not snap inside the fitted {span[0]:.3f} to {span[1]:.3f}")
    wu, lu = min(inside, key=lambda size: abs(abs(predict(side, *size, fingers, pair_w, pair_l)) - target))
    if not (W_MIN <= wu <= W_MAX and L_MIN <= lu <= L_MAX):
        raise ValueError(f"threshold {threshold_mv} mV needs Mu of {wu}/{lu} nm, beyond the sizing limits")
    return side, wu, lu, lu, fingers

# ---------------------------------------------------------------------------
# threshold.py  threshold equation and Mu sizing
# ---------------------------------------------------------------------------

import math

from oriel.sizing import threshold_fit, threshold_fit_drain
from oriel.tech import sky130

# Fitted constants of each clock form of the stacked core (oriel.compiler.stacked.CLOCKS)
FITS = {"tail": threshold_fit, "drain": threshold_fit_drain}

W_MIN = 420
L_MIN = 150
L_MAX = 4000
W_MAX = 4000

# Mu's fingers take the pair's length down to the least width, and a weaker
# Mu keeps that width and is made longer, so that the strip above the
# integration row stays low. The longer fingers widen the strip instead.
WIDE_NM = 420


def fitted(clock):
    """Fitted constants of a clock form."""
    if clock not in FITS:
        raise ValueError(f"no threshold fit for the clock form {clock!r}, fitted: {', '.join(FITS)}")
    return FITS[clock]


def check_pair(pair_w, pair_l, clock="tail"):
    fit = fitted(clock)
    if (pair_w, pair_l) != tuple(fit.PAIR_NM):
        raise ValueError(f"input pair {pair_w}/{pair_l} nm is not the fitted pair "
                         f"{fit.PAIR_NM[0]}/{fit.PAIR_NM[1]} nm")


def curve(corner, side, fingers, clock="tail"):
    fit = fitted(clock)
    if (corner, side, fingers) not in fit.CURVES:
        known = sorted({c for c, _, _ in fit.CURVES})
        groups = ", ".join(f"{s} side {n} fingers" for s, n in fit.SPAN)
        raise ValueError(f"no fit for {side} side, {fingers} fingers at {corner!r}; fitted corners "
                         f"{', '.join(known)}, fitted {groups}")
    return fit.CURVES[(corner, side, fingers)]


def predict(side, wu, lu, fingers, pair_w, pair_l, corner="tt", clock="tail"):
    """Threshold (mV) of a core whose lean Mu has `fingers` fingers of wu/lu nm."""
    check_pair(pair_w, pair_l, clock)
    if side not in ("p", "n"):
        raise ValueError(f"unbalance side must be 'p' or 'n', not {side!r}")
    a, b, c = curve(corner, side, fingers, clock)
    x = wu / lu
    low, high = fitted(clock).SPAN[(side, fingers)]
    if not low <= x <= high:
        raise ValueError(f"Mu of {fingers} x {wu}/{lu} nm lies outside the fitted sizes, "
                         f"W/L of a finger {low:.3f} to {high:.3f}")
    value = a + b * x + c * x * x
    return -value if side == "p" else value


def sizable_ranges(side, clock="tail"):
    """|threshold| (mV) at tt that each finger count of one side can be sized for."""
    return {count: limits for (s, count), limits in fitted(clock).RANGE_MV.items() if s == side}


def _finger(x, pair_l):
    """Snapped W and L of one finger near the W/L x, wide fingers first."""
    if x * pair_l >= WIDE_NM:
        lengths = [pair_l]
        widths = [sky130.snap(x * pair_l) + step for step in (-sky130.GRID, 0, sky130.GRID)]
    else:
        widths = [WIDE_NM]
        lengths = [sky130.snap(WIDE_NM / x) + step for step in (-sky130.GRID, 0, sky130.GRID)]
    return [(w, l) for w in widths for l in lengths]


def size_unbalance(threshold_mv, pair_w, pair_l, clock="tail"):
    """Side, Wu, Lu, the dummy's length and the finger count (nm) for a design threshold; None for 0 mV."""
    check_pair(pair_w, pair_l, clock)
    fit = fitted(clock)
    if threshold_mv == 0:
        return None
    target = abs(threshold_mv)
    side = "p" if threshold_mv < 0 else "n"
    ranges = sizable_ranges(side, clock)
    for fingers in fit.FINGERS:
        if fingers in ranges and ranges[fingers][0] <= target <= ranges[fingers][1]:
            break
    else:
        listed = ", ".join(f"{low:g} to {high:g} mV with {n} fingers" for n, (low, high) in ranges.items())
        raise ValueError(f"threshold {threshold_mv} mV lies outside the ranges that can be sized "
                         f"on the {side} side ({listed or 'none'})")

    a, b, c = curve("tt", side, fingers, clock)
    x = (-b + math.sqrt(b * b - 4 * c * (a - target))) / (2 * c) if c else (target - a) / b
    span = fit.SPAN[(side, fingers)]
    inside = [(w, l) for w, l in _finger(x, pair_l) if span[0] <= w / l <= span[1]]
    if not inside:
        raise ValueError(f"threshold {threshold_mv} mV needs a finger W/L of {x:.3f}, "
                         f"which does not snap inside the fitted {span[0]:.3f} to {span[1]:.3f}")
    wu, lu = min(inside, key=lambda size: abs(abs(predict(side, *size, fingers, pair_w, pair_l, clock=clock)) - target))
    if not (W_MIN <= wu <= W_MAX and L_MIN <= lu <= L_MAX):
        raise ValueError(f"threshold {threshold_mv} mV needs Mu of {wu}/{lu} nm, beyond the sizing limits")
    return side, wu, lu, lu, fingers

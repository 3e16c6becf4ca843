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


def ratio(wu, lu, pair_w, pair_l):
    return (wu / lu) / (pair_w / pair_l)


def magnitude(r):
    """Threshold magnitude (mV) of a core whose Mu has the W/L ratio r to one input device."""
    return fit.SLOPE_MV * r + fit.CURVE_MV * r * r


def predict(wu, lu, side, pair_w, pair_l):
    value = magnitude(ratio(wu, lu, pair_w, pair_l))
    return -value if side == "p" else value


def sizable_range():
    return fit.RANGE_MV


def size_unbalance(threshold_mv, pair_w, pair_l):
    """Side, Wu and Lu (nm) of Mu for a design threshold; None for 0 mV."""
    if threshold_mv == 0:
        return None
    low, high = sizable_range()
    target = abs(threshold_mv)
    if not low <= target <= high:
        raise ValueError(f"threshold {threshold_mv} mV lies outside the range that can be sized, "
                         f"{low} to {high} mV in magnitude")
    if fit.CURVE_MV:
        a, b = fit.CURVE_MV, fit.SLOPE_MV
        r = (-b + math.sqrt(b * b + 4 * a * target)) / (2 * a)
    else:
        r = target / fit.SLOPE_MV
    wu = W_MIN
    lu = sky130.snap(wu / (r * pair_w / pair_l))
    if lu < L_MIN:
        lu = L_MIN
        wu = sky130.snap(r * pair_w / pair_l * lu)
    if lu > L_MAX or wu > W_MAX:
        raise ValueError(f"threshold {threshold_mv} mV needs Mu of {wu}/{lu} nm, beyond the sizing limits")
    side = "p" if threshold_mv < 0 else "n"
    return side, wu, lu

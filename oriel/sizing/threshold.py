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

# The capacitor-connected dummy has Mu's width and an eighth of its length.
# A dummy of Mu's full size loads its node with more channel charge than Mu
# shares with the tail, which held every threshold above 95 mV at tt.
DUMMY_RATIO = 0.125


def dummy_length(lu):
    return max(L_MIN, sky130.snap(lu * DUMMY_RATIO))


def ratio(wu, lu, pair_w, pair_l):
    return (wu / lu) / (pair_w / pair_l)


def magnitude(r):
    """Threshold magnitude (mV) of a core whose Mu has the W/L ratio r to the input pair."""
    return fit.OFFSET_MV + fit.SLOPE_MV * r + fit.CURVE_MV * r * r


def check_fitted(wu, lu, pair_w, pair_l):
    # The fit holds only at the width it was measured at, because the dummy's
    # channel charge and narrow-width effects do not scale with W/L.
    shortest, longest = fit.LENGTH_NM
    if wu != fit.WIDTH_NM or not shortest <= lu <= longest:
        raise ValueError(f"Mu of {wu}/{lu} nm lies outside the fitted sizes, "
                         f"Wu {fit.WIDTH_NM} nm and Lu {shortest} to {longest} nm")
    if (pair_w, pair_l) != tuple(fit.PAIR_NM):
        raise ValueError(f"input pair {pair_w}/{pair_l} nm is not the fitted pair "
                         f"{fit.PAIR_NM[0]}/{fit.PAIR_NM[1]} nm")


def predict(wu, lu, side, pair_w, pair_l):
    check_fitted(wu, lu, pair_w, pair_l)
    value = magnitude(ratio(wu, lu, pair_w, pair_l))
    return -value if side == "p" else value


def sizable_range():
    return fit.RANGE_MV


def size_unbalance(threshold_mv, pair_w, pair_l):
    """Side, Wu, Lu and the dummy's length (nm) for a design threshold; None for 0 mV."""
    if threshold_mv == 0:
        return None
    low, high = sizable_range()
    target = abs(threshold_mv)
    if not low <= target <= high:
        raise ValueError(f"threshold {threshold_mv} mV lies outside the range that can be sized, "
                         f"{low} to {high} mV in magnitude")

    a, b, c = fit.CURVE_MV, fit.SLOPE_MV, fit.OFFSET_MV - target
    r = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a) if a else -c / b
    wu = fit.WIDTH_NM
    lu = sky130.snap(wu / (r * pair_w / pair_l))
    if lu < L_MIN:
        lu = L_MIN
        wu = sky130.snap(r * pair_w / pair_l * lu)
    if lu > L_MAX or wu > W_MAX:
        raise ValueError(f"threshold {threshold_mv} mV needs Mu of {wu}/{lu} nm, beyond the sizing limits")
    check_fitted(wu, lu, pair_w, pair_l)
    side = "p" if threshold_mv < 0 else "n"
    return side, wu, lu, dummy_length(lu)

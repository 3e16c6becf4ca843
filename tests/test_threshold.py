# ---------------------------------------------------------------------------
# test_threshold.py  threshold equation, Mu sizing and fit generator
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from blocks import cmpbank
from oriel.sizing import fit
from oriel.sizing import threshold
from oriel.sizing import threshold_fit
from oriel.tech import sky130

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/threshold_extracted.csv"
SCHEMATIC_CASES = "tests/cases/threshold_lean.csv"
PAIR_W, PAIR_L = cmpbank.STACKED_SIZES["input"]
PAIR = (PAIR_W, PAIR_L)
SIGN = {"p": -1, "n": 1}


def ends(side):
    ranges = threshold.sizable_ranges(side).values()
    return min(low for low, _ in ranges), max(high for _, high in ranges)


def gaps(side):
    ordered = sorted(threshold.sizable_ranges(side).values())
    return [(a[1], b[0]) for a, b in zip(ordered, ordered[1:]) if b[0] > a[1]]


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["p", "n"])
def test_just_outside_range_is_refused(side):
    low, high = ends(side)
    for magnitude in (low - 0.01, high + 0.01):
        with pytest.raises(ValueError, match=f"outside the ranges that can be sized on the {side} side"):
            threshold.size_unbalance(SIGN[side] * magnitude, *PAIR)


@pytest.mark.parametrize("side", ["p", "n"])
def test_just_inside_range_is_sized(side):
    low, high = ends(side)
    for magnitude in (low + 0.01, high - 0.01):
        sized_side, wu, lu, dummy, fingers = threshold.size_unbalance(SIGN[side] * magnitude, *PAIR)
        assert sized_side == side
        assert dummy == lu
        assert fingers in threshold_fit.FINGERS


@pytest.mark.parametrize("side", ["p", "n"])
def test_threshold_between_finger_counts_is_refused(side):
    assert gaps(side), f"the {side} side's finger counts leave no gap"
    for gap in gaps(side):
        with pytest.raises(ValueError, match="outside the ranges that can be sized"):
            threshold.size_unbalance(SIGN[side] * (gap[0] + gap[1]) / 2, *PAIR)


def test_each_side_is_sized_from_its_own_curve():
    # the sides of the extracted cores differ, so one value sizes two different Mu
    p_side = threshold.size_unbalance(-250.0, *PAIR)
    n_side = threshold.size_unbalance(250.0, *PAIR)
    assert threshold.predict(*p_side[:3], p_side[4], *PAIR) == pytest.approx(-250.0, abs=1.0)
    assert threshold.predict(*n_side[:3], n_side[4], *PAIR) == pytest.approx(250.0, abs=1.0)
    assert p_side[1:] != n_side[1:]


def test_zero_needs_no_mu():
    assert threshold.size_unbalance(0.0, *PAIR) is None


@pytest.mark.parametrize("value, side", [(-220.0, "p"), (220.0, "n")])
def test_sign_gives_side(value, side):
    sized = threshold.size_unbalance(value, *PAIR)
    assert sized[0] == side
    assert (threshold.predict(*sized[:3], sized[4], *PAIR) > 0) == (value > 0)


@pytest.mark.parametrize("name, value", [(n, v) for n, _, v in cmpbank.THRESHOLDS])
def test_table_threshold_predicted_within_snapping(name, value):
    sized = threshold.size_unbalance(value, *PAIR)
    if value == 0:
        assert sized is None
        return
    side, wu, lu, _, fingers = sized
    assert wu >= threshold.WIDE_NM or lu == PAIR_L, f"{name}: a narrow finger of {wu} nm is not lengthened"

    # One grid step on the free dimension moves the prediction by no more than
    # this, so the snapped size lies within it of the design value.
    predicted = threshold.predict(side, wu, lu, fingers, *PAIR)
    a, b, c = threshold_fit.CURVES[("tt", side, fingers)]
    x = wu / lu
    step = (b + 2 * c * x) * x * sky130.GRID / min(wu, lu)
    assert abs(predicted - value) <= abs(step), f"{name}: predicted {predicted:.2f} mV for {value} mV"


@pytest.mark.parametrize("name, value", [(n, v) for n, _, v in cmpbank.THRESHOLDS if v])
def test_table_threshold_predicted_at_every_trim_corner(name, value):
    side, wu, lu, _, fingers = threshold.size_unbalance(value, *PAIR)
    for corner in fit.CORNERS:
        predicted = threshold.predict(side, wu, lu, fingers, *PAIR, corner=corner)
        assert math.isfinite(predicted) and (predicted > 0) == (value > 0), f"{name} at {corner}: {predicted}"


def test_predict_refuses_what_was_not_fitted():
    count = threshold_fit.FINGERS[0]
    low, high = threshold_fit.SPAN[("p", count)]
    with pytest.raises(ValueError, match="outside the fitted sizes"):
        threshold.predict("p", round(high * 300) + sky130.GRID, 300, count, *PAIR)
    with pytest.raises(ValueError, match="outside the fitted sizes"):
        threshold.predict("p", 1000, round(1000 / low) + sky130.GRID, count, *PAIR)
    with pytest.raises(ValueError, match="not the fitted pair"):
        threshold.predict("p", 1000, 300, count, PAIR[0] * 2, PAIR[1])
    with pytest.raises(ValueError, match="no fit for"):
        threshold.predict("p", 1000, 300, count + 1, *PAIR)
    with pytest.raises(ValueError, match="no fit for"):
        threshold.predict("p", 1000, 300, count, *PAIR, corner="nokit_corner")
    with pytest.raises(ValueError, match="side"):
        threshold.predict("q", 1000, 300, count, *PAIR)


@pytest.mark.parametrize("side, fingers", list(threshold_fit.SPAN))
def test_magnitude_rises_with_finger_strength_at_tt(side, fingers):
    low, high = threshold_fit.SPAN[(side, fingers)]
    xs = [low + (high - low) * k / 20 for k in range(21)]
    values = [abs(threshold.predict(side, x * 1000, 1000, fingers, *PAIR)) for x in xs]
    assert values == sorted(values)


# ---------------------------------------------------------------------------
# Fit generator
# ---------------------------------------------------------------------------

def test_committed_fit_matches_its_data():
    constants = fit.fit(fit.read_points(ROOT / CASES))
    text = (ROOT / "oriel" / "sizing" / "threshold_fit.py").read_text()
    assert text == fit.render(constants, CASES)


def test_range_lies_inside_what_was_measured():
    points = fit.read_points(ROOT / CASES)
    constants = fit.fit(points)
    for (side, count), (low, high) in constants["ranges"].items():
        used = [abs(p["threshold_mv"]) for p in points
                if p["corner"] == "tt" and p["side"] == side and p["fingers"] == count]
        assert min(used) - constants["residual"] <= low < high <= max(used) + constants["residual"]


def test_schematic_points_lack_the_n_side_sizes():
    # the schematic cores were searched at one n-side size per finger count
    with pytest.raises(fit.FitError, match="n side, 4 fingers: the fit needs 3 different finger sizes, found 1"):
        fit.fit(fit.read_points(ROOT / SCHEMATIC_CASES))


def test_fit_does_not_depend_on_row_order(tmp_path):
    lines = (ROOT / CASES).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header, *rows = [line for line in lines if not line.startswith("#")]
    reordered = tmp_path / "reordered.csv"
    reordered.write_text("\n".join(comments + [header] + rows[::-1]) + "\n")
    forward = fit.fit(fit.read_points(ROOT / CASES))
    backward = fit.fit(fit.read_points(reordered))
    assert forward["ranges"] == backward["ranges"]
    assert forward["spans"] == backward["spans"]
    for key, value in forward["curves"].items():
        assert value == pytest.approx(backward["curves"][key], rel=1e-9)


def garbled(text):
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("tt,p,"))
    fields = lines[first].split(",")

    def swap(row):
        return "\n".join(lines[:first] + [",".join(row)] + lines[first + 1:])

    rows = [line for line in lines if line and not line.startswith("#")]
    return {
        "empty": "",
        "header": text.replace("threshold_mv", "vth_mv"),
        "number": swap(fields[:7] + ["-12x.5"] + fields[8:]),
        "short row": swap(fields[:-1]),
        "side": swap(fields[:1] + ["q"] + fields[2:]),
        "corner": swap(["nokit_corner"] + fields[1:]),
        "odd fingers": swap(fields[:2] + ["3"] + fields[3:]),
        "sign": swap(fields[:7] + [fields[7].lstrip("-")] + fields[8:]),
        "interval": swap(fields[:8] + [fields[9], fields[8]]),
        "missing corner": "\n".join(rows[:1] + [r for r in rows[1:] if not r.startswith("sf,")]),
        "few points": "\n".join(rows[:3]),
    }


@pytest.mark.parametrize("case", list(garbled((ROOT / CASES).read_text())))
def test_garbled_csv_fails_the_generator(tmp_path, case, capsys):
    source = tmp_path / "points.csv"
    source.write_text(garbled((ROOT / CASES).read_text())[case])
    out = tmp_path / "threshold_fit.py"
    assert fit.main([str(source), "--out", str(out)]) == 1
    assert not out.exists()
    assert "threshold fit failed" in capsys.readouterr().err


def test_missing_csv_fails_the_generator(tmp_path, capsys):
    out = tmp_path / "threshold_fit.py"
    assert fit.main([str(tmp_path / "missing.csv"), "--out", str(out)]) == 1
    assert not out.exists()
    assert "cannot read" in capsys.readouterr().err


def test_generator_writes_the_fit(tmp_path):
    out = tmp_path / "threshold_fit.py"
    assert fit.main([str(ROOT / CASES), "--out", str(out)]) == 0
    assert out.read_text().startswith(f"# Generated by {fit.GENERATOR}")


def synthetic_points(falling=False, moved=False, side="n", shift=0.0, sizes=(500, 400, 300)):
    """4-finger sizes at every corner, threshold rising with W/L unless falling."""
    points = []
    for corner in fit.CORNERS:
        for index, lu in enumerate(sizes):
            value = 30.0 + shift + 20.0 * (len(sizes) - 1 - index if falling else index)
            if moved and corner == "sf" and index == 0:
                lu = 550
            points.append({"corner": corner, "side": side, "fingers": 4, "wu_nm": 1000.0, "lu_nm": float(lu),
                           "pair_w_nm": 4000.0, "pair_l_nm": 300.0, "threshold_mv": SIGN[side] * value,
                           "low_mv": SIGN[side] * value - 0.1, "high_mv": SIGN[side] * value + 0.1})
    return points


def test_fit_of_rising_points_gives_their_range():
    constants = fit.fit(synthetic_points())
    assert constants["ranges"][("n", 4)] == pytest.approx((30.0, 70.0), abs=0.002)


@pytest.mark.parametrize("shifted", ["p", "n"])
def test_each_side_gets_its_own_curve(shifted):
    points = synthetic_points(side="p", shift=15.0 if shifted == "p" else 0.0)
    points += synthetic_points(side="n", shift=15.0 if shifted == "n" else 0.0)
    constants = fit.fit(points)
    other = "n" if shifted == "p" else "p"
    assert constants["ranges"][(shifted, 4)] == pytest.approx((45.0, 85.0), abs=0.002)
    assert constants["ranges"][(other, 4)] == pytest.approx((30.0, 70.0), abs=0.002)
    assert constants["residual"] == pytest.approx(0.0, abs=1e-6)


def test_side_with_two_sizes_is_refused():
    points = synthetic_points(side="p") + synthetic_points(side="n", sizes=(500, 300))
    with pytest.raises(fit.FitError, match="n side, 4 fingers: the fit needs 3 different finger sizes, found 2"):
        fit.fit(points)


@pytest.mark.parametrize("bad", ["p", "n"])
def test_largest_residual_is_taken_over_both_sides(bad):
    sizes = (500, 450, 400, 350, 300)
    points = synthetic_points(side="p", sizes=sizes) + synthetic_points(side="n", sizes=sizes)
    for point in points:
        if point["side"] == bad and point["corner"] == "fs" and point["lu_nm"] == 400:
            for key in ("threshold_mv", "low_mv", "high_mv"):
                point[key] += SIGN[bad] * 1.0
    constants = fit.fit(points)
    good = "n" if bad == "p" else "p"
    assert constants["residuals"][(bad, 4)] > constants["residuals"][(good, 4)] + 0.3
    assert constants["residual"] == constants["residuals"][(bad, 4)]


def test_fit_refuses_a_threshold_that_falls_with_finger_size():
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit(synthetic_points(falling=True))


def test_fit_refuses_sizes_that_differ_between_corners():
    with pytest.raises(fit.FitError, match="differ between corners"):
        fit.fit(synthetic_points(moved=True))


# ---------------------------------------------------------------------------
# Drain form
# ---------------------------------------------------------------------------

DRAIN_CASES = "tests/cases/threshold_drain.csv"


def test_drain_fit_module_is_generated_from_its_cases(tmp_path):
    from oriel.sizing import threshold_fit_drain
    out = tmp_path / "threshold_fit_drain.py"
    assert fit.main([DRAIN_CASES, "--out", str(out), "--what", "the lean Mu of the drain form"]) == 0
    assert out.read_text() == (ROOT / "oriel/sizing/threshold_fit_drain.py").read_text()
    assert "# threshold_fit_drain.py  fitted threshold constants of the lean Mu of the drain form" in out.read_text()
    assert threshold_fit_drain.PAIR_NM == tuple(cmpbank.DRAIN_SIZES["input"])


@pytest.mark.parametrize("side", ["p", "n"])
def test_drain_form_is_sized_from_its_own_fit(side):
    low, high = min(threshold.sizable_ranges(side, "drain").values())
    for magnitude in (low + 0.01, high - 0.01):
        sized = threshold.size_unbalance(SIGN[side] * magnitude, *PAIR, clock="drain")
        predicted = threshold.predict(*sized[:3], sized[4], *PAIR, clock="drain")
        assert predicted == pytest.approx(SIGN[side] * magnitude, abs=1.5)
    with pytest.raises(ValueError, match="outside the ranges that can be sized"):
        threshold.size_unbalance(SIGN[side] * (low - 0.01), *PAIR, clock="drain")
    # the two forms size one threshold differently
    value = SIGN[side] * (low + high) / 2
    assert threshold.size_unbalance(value, *PAIR, clock="drain") != threshold.size_unbalance(value, *PAIR)


def test_unknown_clock_form_has_no_fit():
    with pytest.raises(ValueError, match="no threshold fit for the clock form 'nokit'"):
        threshold.size_unbalance(-30.0, *PAIR, clock="nokit")

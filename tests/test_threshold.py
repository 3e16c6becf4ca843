# ---------------------------------------------------------------------------
# test_threshold.py  threshold equation, Mu sizing and fit generator
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from blocks import cmpbank
from oriel.sizing import fit
from oriel.sizing import threshold
from oriel.sizing import threshold_fit
from oriel.tech import sky130

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/threshold_tt.csv"
PAIR_W, PAIR_L, PAIR_FINGERS = cmpbank.SIZES["input"]
PAIR = (PAIR_W * PAIR_FINGERS, PAIR_L)
LOW, HIGH = threshold.sizable_range()
BELOW_RANGE = f"below the sizable range ({LOW:.1f} mV and up at tt), which the capacitor-connected dummy sets"


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", [LOW - 0.01, HIGH + 0.01, -(LOW - 0.01), -(HIGH + 0.01)])
def test_just_outside_range_is_refused(value):
    with pytest.raises(ValueError, match="outside the range that can be sized"):
        threshold.size_unbalance(value, *PAIR)


@pytest.mark.parametrize("value", [LOW + 0.01, HIGH - 0.01, -(LOW + 0.01), -(HIGH - 0.01)])
def test_just_inside_range_is_sized(value):
    side, wu, lu, dummy = threshold.size_unbalance(value, *PAIR)
    assert side == ("p" if value < 0 else "n")
    assert dummy == threshold.dummy_length(lu)


def test_zero_needs_no_mu():
    assert threshold.size_unbalance(0.0, *PAIR) is None


@pytest.mark.parametrize("value, side", [(-200.0, "p"), (200.0, "n")])
def test_sign_gives_side(value, side):
    assert threshold.size_unbalance(value, *PAIR)[0] == side
    sized = threshold.size_unbalance(value, *PAIR)
    assert (threshold.predict(sized[1], sized[2], sized[0], *PAIR) > 0) == (value > 0)


def table_cases():
    cases = []
    for name, _, value in cmpbank.THRESHOLDS:
        marks = []
        if value and not LOW <= abs(value) <= HIGH:
            reason = f"size_unbalance refuses {name}: {value:+g} mV lies {BELOW_RANGE}"
            marks = [pytest.mark.xfail(strict=True, raises=ValueError, reason=reason)]
        cases.append(pytest.param(name, value, id=name, marks=marks))
    return cases


@pytest.mark.parametrize("name, value", table_cases())
def test_table_threshold_predicted_within_snapping(name, value):
    sized = threshold.size_unbalance(value, *PAIR)
    if value == 0:
        assert sized is None
        return
    side, wu, lu, _ = sized
    assert side == ("p" if value < 0 else "n")

    # Lu is snapped to the grid, so the design value lies between the
    # predictions half a grid step either side of it.
    half = sky130.GRID / 2
    near = [threshold.predict(wu, lu + offset, side, *PAIR) for offset in (-half, 0.0, half)]
    assert min(near) <= value <= max(near), f"{name}: {near} mV does not bracket {value} mV"


def test_predict_refuses_sizes_off_the_fit():
    shortest, longest = threshold_fit.LENGTH_NM
    with pytest.raises(ValueError, match="outside the fitted sizes"):
        threshold.predict(threshold_fit.WIDTH_NM * 2, longest, "p", *PAIR)
    with pytest.raises(ValueError, match="outside the fitted sizes"):
        threshold.predict(threshold_fit.WIDTH_NM, longest + sky130.GRID, "p", *PAIR)
    with pytest.raises(ValueError, match="not the fitted pair"):
        threshold.predict(threshold_fit.WIDTH_NM, shortest, "p", PAIR[0] * 2, PAIR[1])


@pytest.mark.parametrize("lu, dummy", [(300, 150), (1200, 150), (1205, 150), (1960, 245), (2800, 350)])
def test_dummy_is_an_eighth_of_mu_not_below_minimum(lu, dummy):
    assert threshold.dummy_length(lu) == dummy


def test_magnitude_falls_with_length():
    shortest, longest = threshold_fit.LENGTH_NM
    values = [-threshold.predict(threshold_fit.WIDTH_NM, lu, "p", *PAIR) for lu in range(shortest, 1500, 50)]
    assert values == sorted(values, reverse=True)


# ---------------------------------------------------------------------------
# Fit generator
# ---------------------------------------------------------------------------

def test_committed_fit_matches_its_data():
    constants = fit.fit(fit.read_points(ROOT / CASES))
    text = (ROOT / "oriel" / "sizing" / "threshold_fit.py").read_text()
    assert text == fit.render(constants, CASES)


def test_range_lies_inside_what_was_measured():
    points = fit.read_points(ROOT / CASES)
    used = [abs(point["threshold_mv"]) for point in points if point["wu_nm"] == fit.FIT_WIDTH_NM]
    low, high = fit.fit(points)["range"]
    assert min(used) <= low < high <= max(used)


@pytest.mark.parametrize("end", [0, 1])
def test_range_ends_invert_to_fitted_lengths(end):
    value = threshold.sizable_range()[end]
    lu = threshold.size_unbalance(value, *PAIR)[2]
    shortest, longest = threshold_fit.LENGTH_NM
    assert shortest <= lu <= longest


def test_fit_does_not_depend_on_row_order(tmp_path):
    lines = (ROOT / CASES).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header, *rows = [line for line in lines if not line.startswith("#")]
    reordered = tmp_path / "reordered.csv"
    reordered.write_text("\n".join(comments + [header] + rows[::-1]) + "\n")
    forward = fit.fit(fit.read_points(ROOT / CASES))
    backward = fit.fit(fit.read_points(reordered))
    assert forward["range"] == backward["range"]
    assert forward["lengths"] == backward["lengths"]
    for key in ("offset", "slope", "curve"):
        assert forward[key] == pytest.approx(backward[key], rel=1e-9)


def garbled(text):
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("p,"))
    fields = lines[first].split(",")
    cases = {
        "empty": "",
        "header": text.replace("threshold_mv", "vth_mv"),
        "number": "\n".join(lines[:first] + [",".join(fields[:5] + ["-12x.5"] + fields[6:])] + lines[first + 1:]),
        "short row": "\n".join(lines[:first] + [",".join(fields[:-1])] + lines[first + 1:]),
        "side": "\n".join(lines[:first] + [",".join(["q"] + fields[1:])] + lines[first + 1:]),
        "sign": "\n".join(lines[:first] + [",".join(fields[:5] + [fields[5].lstrip("-")] + fields[6:])] + lines[first + 1:]),
        "interval": "\n".join(lines[:first] + [",".join(fields[:6] + [fields[7], fields[6]])] + lines[first + 1:]),
        "few points": "\n".join(lines[:first + 3]),
    }
    return cases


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

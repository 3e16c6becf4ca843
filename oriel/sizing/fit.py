# ---------------------------------------------------------------------------
# fit.py  fits the threshold equation to searched thresholds
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

GENERATOR = "oriel.sizing.fit"
COLUMNS = ["side", "wu_nm", "lu_nm", "pair_w_nm", "pair_l_nm", "threshold_mv", "low_mv", "high_mv"]
FIT_WIDTH_NM = 420
MIN_POINTS = 5


class FitError(ValueError):
    pass


def read_points(path):
    """Rows of a threshold CSV as dicts of numbers; '#' lines are comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise FitError(f"{path} holds no header and no data")
    rows = list(csv.reader(lines))
    if [name.strip() for name in rows[0]] != COLUMNS:
        raise FitError(f"{path}: header is {rows[0]}, expected {COLUMNS}")

    points = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise FitError(f"{path}: data row {number} has {len(row)} fields, not {len(COLUMNS)}")
        side = row[0].strip()
        if side not in ("p", "n"):
            raise FitError(f"{path}: data row {number} has side {side!r}, not p or n")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise FitError(f"{path}: data row {number} holds a field that is not a number: {row}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: data row {number} holds a value that is not finite")
        point = dict(zip(COLUMNS[1:], values), side=side)
        if min(point["wu_nm"], point["lu_nm"], point["pair_w_nm"], point["pair_l_nm"]) <= 0:
            raise FitError(f"{path}: data row {number} has a size that is not positive")
        if not point["low_mv"] <= point["threshold_mv"] <= point["high_mv"]:
            raise FitError(f"{path}: data row {number} has its threshold outside its own interval")
        if (point["threshold_mv"] < 0) != (side == "p") or point["threshold_mv"] == 0:
            raise FitError(f"{path}: data row {number} has a {side}-side Mu with threshold "
                           f"{point['threshold_mv']} mV, the wrong sign")
        points.append(point)
    return points


def ratio(point):
    return (point["wu_nm"] / point["lu_nm"]) / (point["pair_w_nm"] / point["pair_l_nm"])


def fit(points):
    """Offset, slope and curve (mV) of |Vth| = offset + slope r + curve r^2 at the fit width."""
    used = [point for point in points if point["wu_nm"] == FIT_WIDTH_NM]
    if len(used) < MIN_POINTS:
        raise FitError(f"{len(used)} points at Wu {FIT_WIDTH_NM} nm, the fit needs {MIN_POINTS}")
    pairs = {(point["pair_w_nm"], point["pair_l_nm"]) for point in used}
    if len(pairs) != 1:
        raise FitError(f"points come from more than one input pair: {sorted(pairs)}")
    r = np.array([ratio(point) for point in used])
    magnitude = np.array([abs(point["threshold_mv"]) for point in used])
    if len(set(r)) < 3:
        raise FitError("the fit needs at least three different Mu sizes")
    basis = np.column_stack([np.ones_like(r), r, r * r])
    (offset, slope, curve), *_ = np.linalg.lstsq(basis, magnitude, rcond=None)
    residual = basis @ (offset, slope, curve) - magnitude
    lengths = [point["lu_nm"] for point in used]

    # Size only what was both measured and lies on the fitted lengths, so that
    # a threshold at either end of the range inverts to a measured Mu.
    pair_w, pair_l = next(iter(pairs))
    ends = [FIT_WIDTH_NM / length / (pair_w / pair_l) for length in (max(lengths), min(lengths))]
    reach = [offset + slope * r + curve * r * r for r in ends]
    low = math.ceil(max(magnitude.min(), reach[0]) * 1000) / 1000
    high = math.floor(min(magnitude.max(), reach[1]) * 1000) / 1000
    return {
        "offset": float(offset),
        "slope": float(slope),
        "curve": float(curve),
        "range": (float(low), float(high)),
        "lengths": (int(min(lengths)), int(max(lengths))),
        "points": len(used),
        "residual": float(np.abs(residual).max()),
        "pair": (pair_w, pair_l),
    }


def off_path(points, constants):
    """Error (mV) of the fit at sizes away from the fit width."""
    errors = []
    for point in points:
        if point["wu_nm"] == FIT_WIDTH_NM:
            continue
        r = ratio(point)
        predicted = constants["offset"] + constants["slope"] * r + constants["curve"] * r * r
        errors.append((point, predicted - abs(point["threshold_mv"])))
    return errors


def render(constants, source):
    low, high = constants["range"]
    shortest, longest = constants["lengths"]
    return "\n".join([
        f"# Generated by {GENERATOR} from {source}, do not edit.",
        "# ---------------------------------------------------------------------------",
        "# threshold_fit.py  fitted threshold constants at tt",
        "# ---------------------------------------------------------------------------",
        "",
        f"# {constants['points']} searches at Wu {FIT_WIDTH_NM} nm, largest residual "
        f"{constants['residual']:.1f} mV",
        "",
        f"OFFSET_MV  = {constants['offset']:.2f}",
        f"SLOPE_MV   = {constants['slope']:.1f}",
        f"CURVE_MV   = {constants['curve']:.0f}",
        f"RANGE_MV   = ({low:.3f}, {high:.3f})",
        f"WIDTH_NM   = {FIT_WIDTH_NM}",
        f"LENGTH_NM  = ({shortest}, {longest})",
        f"PAIR_NM    = ({constants['pair'][0]:.0f}, {constants['pair'][1]:.0f})",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("csv", type=Path, nargs="?", default=Path("tests/cases/threshold_tt.csv"))
    parser.add_argument("--out", type=Path, default=Path("oriel/sizing/threshold_fit.py"))
    args = parser.parse_args(argv)

    try:
        points = read_points(args.csv)
        constants = fit(points)
    except FitError as error:
        print(f"threshold fit failed: {error}", file=sys.stderr)
        return 1
    args.out.write_text(render(constants, args.csv.as_posix()))

    print(f"|Vth| = {constants['offset']:.2f} + {constants['slope']:.1f} r + {constants['curve']:.0f} r^2 mV, "
          f"{constants['points']} points, largest residual {constants['residual']:.1f} mV")
    for point, error in off_path(points, constants):
        print(f"  off the fit width: {point['side']} {point['wu_nm']:.0f}/{point['lu_nm']:.0f} nm "
              f"measured {point['threshold_mv']:.1f} mV, fit off by {error:+.1f} mV")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

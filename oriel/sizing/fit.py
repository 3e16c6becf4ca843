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
POINTS = Path("tests/cases/threshold_extracted.csv")
COLUMNS = ["corner", "side", "fingers", "wu_nm", "lu_nm", "pair_w_nm", "pair_l_nm",
           "threshold_mv", "low_mv", "high_mv"]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "fs", "sf")
SIDES = ("p", "n")
MIN_POINTS = 3
FINGER_STEP = 4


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
        corner, side = row[0].strip(), row[1].strip()
        if corner not in CORNERS:
            raise FitError(f"{path}: data row {number} has corner {corner!r}, not one of {', '.join(CORNERS)}")
        if side not in SIDES:
            raise FitError(f"{path}: data row {number} has side {side!r}, not p or n")
        try:
            values = [float(field) for field in row[2:]]
        except ValueError:
            raise FitError(f"{path}: data row {number} holds a field that is not a number: {row}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: data row {number} holds a value that is not finite")
        point = dict(zip(COLUMNS[2:], values), corner=corner, side=side)
        if min(point["fingers"], point["wu_nm"], point["lu_nm"], point["pair_w_nm"], point["pair_l_nm"]) <= 0:
            raise FitError(f"{path}: data row {number} has a size that is not positive")
        if point["fingers"] != int(point["fingers"]) or int(point["fingers"]) % FINGER_STEP:
            raise FitError(f"{path}: data row {number} has {point['fingers']:g} fingers, "
                           f"not a multiple of {FINGER_STEP}")
        point["fingers"] = int(point["fingers"])
        if not point["low_mv"] <= point["threshold_mv"] <= point["high_mv"]:
            raise FitError(f"{path}: data row {number} has its threshold outside its own interval")
        if (point["threshold_mv"] < 0) != (side == "p") or point["threshold_mv"] == 0:
            raise FitError(f"{path}: data row {number} has a {side}-side Mu with threshold "
                           f"{point['threshold_mv']} mV, the wrong sign")
        points.append(point)
    return points


def strength(point):
    """W/L of one finger of Mu."""
    return point["wu_nm"] / point["lu_nm"]


def fit(points):
    """Per corner, side and finger count, |Vth| = a + b x + c x^2 (mV) with x the W/L of one finger.

    The threshold steps with the finger count more than with the size of a
    finger, so each count has its own curve. Each side has its own too,
    because a drawn core is not the mirror image of itself.
    """
    pairs = {(point["pair_w_nm"], point["pair_l_nm"]) for point in points}
    if len(pairs) != 1:
        raise FitError(f"points come from more than one input pair: {sorted(pairs)}")
    missing = [corner for corner in CORNERS if not any(point["corner"] == corner for point in points)]
    if missing:
        raise FitError(f"no points at {', '.join(missing)}")
    groups = sorted({(point["side"], point["fingers"]) for point in points},
                    key=lambda group: (SIDES.index(group[0]), group[1]))

    curves = {}
    residuals = {}
    spans = {}
    for corner in CORNERS:
        for side, count in groups:
            used = [point for point in points
                    if point["corner"] == corner and point["side"] == side and point["fingers"] == count]
            x = np.array([strength(point) for point in used])
            if len(set(x)) < MIN_POINTS:
                raise FitError(f"{corner}, {side} side, {count} fingers: the fit needs {MIN_POINTS} different "
                               f"finger sizes, found {len(set(x))}")
            magnitude = np.array([abs(point["threshold_mv"]) for point in used])
            basis = np.column_stack([np.ones_like(x), x, x * x])
            constants, *_ = np.linalg.lstsq(basis, magnitude, rcond=None)
            worst = float(np.abs(basis @ constants - magnitude).max())
            residuals[(side, count)] = max(residuals.get((side, count), 0.0), worst)
            curves[(corner, side, count)] = tuple(float(value) for value in constants)
            span = (float(x.min()), float(x.max()))
            if spans.setdefault((side, count), span) != span:
                raise FitError(f"{side} side, {count} fingers: the sizes measured differ between corners")

    # Size only what was measured and rises with x at tt, so that the range
    # inverts to a measured Mu.
    ranges = {}
    for side, count in groups:
        a, b, c = curves[("tt", side, count)]
        low_x, high_x = spans[(side, count)]
        if b + 2 * c * low_x <= 0 or b + 2 * c * high_x <= 0:
            raise FitError(f"{side} side, {count} fingers: the fitted threshold does not rise "
                           f"with finger size at tt")
        ends = [a + b * x + c * x * x for x in (low_x, high_x)]
        ranges[(side, count)] = (math.ceil(ends[0] * 1000) / 1000, math.floor(ends[1] * 1000) / 1000)
    return {
        "curves": curves,
        "ranges": ranges,
        "spans": spans,
        "groups": groups,
        "counts": sorted({count for _, count in groups}),
        "points": len(points),
        "residuals": residuals,
        "residual": max(residuals.values()),
        "pair": next(iter(pairs)),
    }


def render(constants, source, name="threshold_fit.py", what="the lean Mu"):
    lines = [
        f"# Generated by {GENERATOR} from {source}, do not edit.",
        "# ---------------------------------------------------------------------------",
        f"# {name}  fitted threshold constants of {what}",
        "# ---------------------------------------------------------------------------",
        "",
        f"# {constants['points']} searches, largest residual {constants['residual']:.1f} mV",
        "",
        f"PAIR_NM    = ({constants['pair'][0]:.0f}, {constants['pair'][1]:.0f})",
        f"FINGERS    = ({', '.join(str(count) for count in constants['counts'])},)",
        "",
        "# (side, finger count): W/L of one finger measured, least to most",
        "SPAN = {",
    ]
    for group in constants["groups"]:
        low, high = constants["spans"][group]
        lines.append(f"    {repr(group) + ':':<11} ({low:.4f}, {high:.4f}),")
    lines += ["}", "", "# (side, finger count): |threshold| at tt over that span (mV)", "RANGE_MV = {"]
    for group in constants["groups"]:
        low, high = constants["ranges"][group]
        lines.append(f"    {repr(group) + ':':<11} ({low:.3f}, {high:.3f}),")
    lines += ["}", "", "# (side, finger count): largest residual over the corners (mV)", "RESIDUAL_MV = {"]
    for group in constants["groups"]:
        lines.append(f"    {repr(group) + ':':<11} {constants['residuals'][group]:.1f},")
    lines += ["}", "", "# (corner, side, finger count): a, b, c of |Vth| = a + b x + c x^2 (mV)", "CURVES = {"]
    for key, (a, b, c) in constants["curves"].items():
        lines.append(f"    {repr(key) + ':':<25} ({a:9.3f}, {b:9.3f}, {c:8.3f}),")
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("csv", type=Path, nargs="?", default=POINTS,
                        help="searched thresholds (default: those of the extracted cores)")
    parser.add_argument("--out", type=Path, default=Path("oriel/sizing/threshold_fit.py"))
    parser.add_argument("--what", default="the lean Mu", help="what the constants fit, for the module's heading")
    args = parser.parse_args(argv)

    try:
        points = read_points(args.csv)
        constants = fit(points)
    except FitError as error:
        print(f"threshold fit failed: {error}", file=sys.stderr)
        return 1
    args.out.write_text(render(constants, args.csv.as_posix(), args.out.name, args.what))

    print(f"{constants['points']} points, largest residual {constants['residual']:.1f} mV")
    for side, count in constants["groups"]:
        low, high = constants["ranges"][(side, count)]
        print(f"  {side} side, {count} fingers: {low:.1f} to {high:.1f} mV at tt, "
              f"largest residual {constants['residuals'][(side, count)]:.1f} mV")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

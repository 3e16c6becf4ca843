# ---------------------------------------------------------------------------
# wiring.py  extracted wiring load against the core allowances
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.core.loads import WIRING_FF
from oriel.checks import capacitance


class WiringError(RuntimeError):
    pass


@dataclass
class Row:
    net: str
    allowance_ff: float
    measured_ff: float = None       # None when the netlist has no such net

    @property
    def excess_ff(self):
        return None if self.measured_ff is None else self.measured_ff - self.allowance_ff

    @property
    def passed(self):
        return self.measured_ff is not None and self.measured_ff <= self.allowance_ff


def compare(extraction, allowances=WIRING_FF):
    """One row for each allowance net, with the net's total extracted capacitance."""
    rows = []
    for net, allowance in allowances.items():
        if not allowance >= 0:
            raise WiringError(f"allowance of {net} is {allowance} fF, not a capacitance")
        try:
            measured = extraction.net(net).total_ff
        except capacitance.CapacitanceError:
            measured = None
        rows.append(Row(net, allowance, measured))
    return rows


def largest_excess(rows):
    """Measured row furthest over its allowance (or nearest to it), or None."""
    measured = [row for row in rows if row.measured_ff is not None]
    if not measured:
        return None
    return max(measured, key=lambda row: row.excess_ff)

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def table(rows):
    lines = [f"{'net':<6} {'allowance fF':>12} {'measured fF':>12} {'excess fF':>10}  verdict"]
    for row in rows:
        if row.measured_ff is None:
            lines.append(f"{row.net:<6} {row.allowance_ff:12.3f} {'-':>12} {'-':>10}  missing")
            continue
        verdict = "pass" if row.passed else "over"
        lines.append(f"{row.net:<6} {row.allowance_ff:12.3f} {row.measured_ff:12.3f} {row.excess_ff:+10.3f}  "
                     f"{verdict}")
    return lines


def summary(cell, rows):
    over = [row for row in rows if row.measured_ff is not None and not row.passed]
    missing = [row for row in rows if row.measured_ff is None]
    worst = largest_excess(rows)
    words = [f"{cell}: {len(over)} of {len(rows)} nets over their allowance"]
    if missing:
        words.append(f"{len(missing)} missing ({', '.join(row.net for row in missing)})")
    if worst is not None:
        words.append(f"largest excess {worst.excess_ff:+.3f} fF on {worst.net}")
    return ", ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.wiring",
                                     description="Extracted wiring capacitance of core nets against their allowances.")
    parser.add_argument("netlists", nargs="+", type=Path, metavar="NETLIST")
    args = parser.parse_args(argv)

    status = 0
    for index, path in enumerate(args.netlists):
        if index:
            print()
        try:
            extraction = capacitance.read(path)
            rows = compare(extraction)
        except (capacitance.CapacitanceError, WiringError) as error:
            print(f"wiring check failed: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{extraction.cell} ({path})")
        print("\n".join(table(rows)))
        print(summary(extraction.cell, rows))
        if not all(row.passed for row in rows):
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# held.py  stacked core figures that signoff goals hold
# ---------------------------------------------------------------------------

import os
import sys

from benches.core import loads
from benches.core import stacked_targets as targets
from blocks import cmpbank

# corner: figure printed there
FIGURES = {
    targets.ENERGY_CORNER:  "energy_fJ",
    targets.DELAY_CORNER:   "delay_ns",
}
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    design = {name: value for name, _, value in cmpbank.THRESHOLDS}
    if len(argv) != 1 or argv[0] not in design:
        print(f"usage: python3 -m benches.core.held CORE, with CORE one of {', '.join(design)}", file=sys.stderr)
        return 1
    name = argv[0]
    missing = [key for key in ENVIRONMENT if not os.environ.get(key)]
    if missing:
        print(f"held figures need {', '.join(missing)} from signoff", file=sys.stderr)
        return 1
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in FIGURES:
        print(f"{name}: no figure is held at {corner}, only at {', '.join(FIGURES)}", file=sys.stderr)
        return 1

    try:
        item = targets.Core(name, design[name], loads.trim_ff(name))
    except loads.LoadError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    _, threshold, budget, failure = targets.measure_corner(item, os.environ["SIGNOFF_NETLIST"], corner,
                                                           os.environ["SIGNOFF_DIR"])
    if failure:
        print(f"{name} at {corner}: {failure}", file=sys.stderr)
        return 1
    value = budget.energy_fj if FIGURES[corner] == "energy_fJ" else budget.delay_ns
    print(f"* {name} searched at {threshold:.2f} mV with {item.trim_ff:g} fF of trim stand-in")
    print(f"{name}_{FIGURES[corner]} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

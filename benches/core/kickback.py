# ---------------------------------------------------------------------------
# kickback.py  threshold shift on the converter's sampling network
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.core import loads
from benches.threshold import search

HALF_WINDOW_MV = 150.0
# The pins settle with the core's own reset, about a nanosecond after CLK
# falls, and not in the 40 ps of the network, and the slowly charging tail
# then holds a small standing error through 1 kOhm. That error at the rising
# edge of each bisection step must stay under this fraction of the search
# resolution. The window edges lie far from the threshold and are not held.
SETTLED        = 0.25

PULSE = re.compile(r"^VCLK\s+clk\s+0\s+PULSE\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
READ = re.compile(r"^\s*meas\s+tran\s+\S+\s+find\s+v\(xcore\d+\.r[pn]\)\s+at=(\S+)\s*$",
                  re.IGNORECASE | re.MULTILINE)
PIN = re.compile(r"^PIN\s+(\S+)\s+(\d+)\s+(\S+)\s*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class KickbackError(RuntimeError):
    pass


@dataclass
class Shift:
    label: str
    ideal_mv: float
    network_mv: float
    pin_error_mv: float

    @property
    def shift_mv(self):
        return self.network_mv - self.ideal_mv


# ---------------------------------------------------------------------------
# Core arguments
# ---------------------------------------------------------------------------

def core_spec(text):
    """NETLIST:THRESHOLD, the threshold in mV."""
    netlist, _, value = text.rpartition(":")
    if not netlist:
        raise KickbackError(f"core {text!r} needs a threshold, as NETLIST:THRESHOLD")
    try:
        threshold_mv = float(value)
    except ValueError:
        raise KickbackError(f"core {text!r}: the threshold must be a number of mV") from None
    if not math.isfinite(threshold_mv):
        raise KickbackError(f"core {text!r}: the threshold must be a number of mV")
    return Path(netlist), threshold_mv


def window(threshold_mv, half_window_mv=HALF_WINDOW_MV):
    """Search window about a threshold, off centre so that no step lands on it."""
    if not half_window_mv > 0:
        raise KickbackError(f"half window {half_window_mv} mV must be positive")
    return threshold_mv - half_window_mv - 0.5, threshold_mv + half_window_mv - 0.5


# ---------------------------------------------------------------------------
# Deck and log checks
# ---------------------------------------------------------------------------

def seconds(word):
    match = NUMBER.match(word)
    if not match:
        raise KickbackError(f"cannot read {word!r} as a time")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def floating(text):
    """Read instants (s) of a search deck, each inside the phase in which the pins float.

    The switch opens and closes where CLK crosses mid-supply. A core whose
    tail is driven by CLK itself starts to draw before the switch opens, so
    part of its first kick still drains through the series resistor.
    """
    match = PULSE.search(text)
    if not match:
        raise KickbackError("the search deck holds no VCLK PULSE card")
    words = match.group(1).split()
    if len(words) != 7:
        raise KickbackError(f"VCLK PULSE({match.group(1)}) does not have seven values")
    _, _, delay, rise, fall, width, period = (seconds(word) for word in words)
    if not period > rise + width + fall:
        raise KickbackError(f"VCLK PULSE({match.group(1)}) has no low phase")

    reads = [seconds(value) for value in READ.findall(text)]
    if not reads:
        raise KickbackError("the search deck reads no decision")
    opens, closes = rise / 2, rise + width + fall / 2
    for read in reads:
        phase = math.fmod(read - delay, period)
        if read < delay or not opens < phase < closes:
            raise KickbackError(
                f"the decision is read at {read * 1e9:.4f} ns, outside the floating phase "
                f"{opens * 1e9:.4f} to {closes * 1e9:.4f} ns of its clock cycle")
    return reads


def pin_errors(text, cores, steps, log_path):
    """Worst pin error (mV, signed) of each core over the bisection steps of a network search."""
    found = {i: [] for i in range(len(cores))}
    for line in text.splitlines():
        if not line.startswith("PIN"):
            continue
        match = PIN.match(line)
        if not match:
            raise KickbackError(f"cannot parse pin line {line!r} in {log_path}")
        tag, index, value = match.groups()
        index = int(index)
        try:
            value = float(value)
        except ValueError:
            raise KickbackError(f"cannot parse pin line {line!r} in {log_path}") from None
        if not math.isfinite(value):
            raise KickbackError(f"cannot parse pin line {line!r} in {log_path}")
        if index >= len(cores):
            raise KickbackError(f"pin line names core {index}, which is not in the deck")
        if tag.isdigit():
            found[index].append(value)

    worst = {}
    for i, core in enumerate(cores):
        if len(found[i]) != steps:
            raise KickbackError(f"{core.label}: {len(found[i])} of {steps} pin errors found in {log_path}")
        worst[core.label] = max(found[i], key=abs)
    return worst


def check_settled(worst, resolution_mv):
    limit = SETTLED * resolution_mv
    for label, error_mv in worst.items():
        if not abs(error_mv) < limit:
            raise KickbackError(f"{label}: the pins lie {error_mv:+.4f} mV off the applied input at the "
                                f"rising edge, not settled within {limit:g} mV")


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure(specs, run_dir, corner="tt", trim_ff=loads.SWEEP_TRIM_FF, wiring=None,
            half_window_mv=HALF_WINDOW_MV, resolution_mv=search.RESOLUTION_MV, network=search.SAMPLING,
            jobs=2, ngspice="ngspice"):
    """Threshold of every core from ideal sources and through the sampling network.

    specs are (netlist, threshold mV) pairs. The two searches run side by
    side, each in its own folder under run_dir.
    """
    if not specs:
        raise KickbackError("no core to measure")
    if jobs not in (1, 2):
        raise KickbackError(f"{jobs} jobs asked for, the two searches take 1 or 2")
    run_dir = Path(run_dir)
    cores = []
    for netlist, threshold_mv in specs:
        path, cell = loads.loaded(netlist, run_dir / "loaded", trim_ff, wiring)
        cores.append(search.Core(Path(netlist).stem, path, window(threshold_mv, half_window_mv), cell))

    def one(drive):
        folder = run_dir / ("ideal" if drive is None else "network")
        return search.search(cores, folder, corner, resolution_mv=resolution_mv, ngspice=ngspice, network=drive)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ideal, through = pool.map(one, (None, network))

    floating(through.deck.read_text())
    worst = pin_errors(through.log.read_text(errors="replace"), cores, through.steps, through.log)
    check_settled(worst, resolution_mv)

    shifts = [Shift(core.label, ideal.results[core.label].threshold_mv, through.results[core.label].threshold_mv,
                    worst[core.label]) for core in cores]
    return shifts, ideal.cpu_s + through.cpu_s


def table(shifts):
    rows = [f"{'core':<12} {'ideal mV':>9} {'network mV':>11} {'shift mV':>9} {'pin error mV':>13}"]
    for found in shifts:
        rows.append(f"{found.label:<12} {found.ideal_mv:9.2f} {found.network_mv:11.2f} "
                    f"{found.shift_mv:+9.2f} {found.pin_error_mv:+13.4f}")
    return rows


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.kickback",
                                     description="Threshold shift of cores on the converter's sampling network.")
    parser.add_argument("cores", nargs="+", metavar="NETLIST:THRESHOLD", help="core netlist and its threshold in mV")
    parser.add_argument("--corner", default="tt", choices=sorted(search.CORNERS))
    parser.add_argument("--trim", type=float, required=True, dest="trim_ff", help="trim load on xp and xn, fF")
    parser.add_argument("--trim-only", action="store_true",
                        help="no wiring allowance, for cores without the buffered clock nets")
    parser.add_argument("--half-window", type=float, default=HALF_WINDOW_MV, help="mV either side of the threshold")
    parser.add_argument("--resolution", type=float, default=search.RESOLUTION_MV, help="mV")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--run", type=Path, default=Path("build/core/kickback"))
    args = parser.parse_args(argv)

    try:
        specs = [core_spec(text) for text in args.cores]
        shifts, cpu_s = measure(specs, args.run, args.corner, args.trim_ff, {} if args.trim_only else None,
                                args.half_window, args.resolution, jobs=args.jobs)
    except (KickbackError, search.SearchError, loads.LoadError) as error:
        print(f"kickback bench failed: {error}", file=sys.stderr)
        return 1

    wiring = "no wiring allowance" if args.trim_only else "wiring allowances"
    print("\n".join(table(shifts)))
    print(f"{args.corner}, trim load {args.trim_ff:g} fF, {wiring}, cpu {cpu_s:.1f} s in two ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

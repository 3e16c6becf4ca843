# ---------------------------------------------------------------------------
# search.py  transient threshold search of comparator cores
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches import ngspice as ngspice_run
from benches.ngspice import MODELS

TEMPLATE = Path(__file__).with_name("search.sp")

# ---------------------------------------------------------------------------
# Corners: model section, VDD (V), temperature (C)
# ---------------------------------------------------------------------------

CORNERS = {
    "tt":      ("tt", 1.80,  27),
    "ss_cold": ("ss", 1.62, -40),
    "ss_hot":  ("ss", 1.62, 125),
    "ff_hot":  ("ff", 1.98, 125),
    "fs":      ("fs", 1.80,  27),
    "sf":      ("sf", 1.80,  27),
    "ss_room": ("ss", 1.62,  27),
    "ff_room": ("ff", 1.98,  27),
}

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

VCM = 0.90          # V
PERIOD_NS = 4.0     # 250 MHz
DELAY_NS = 0.5      # reset before the first rising edge
# The decision is read on the regeneration nodes (rp high means OUTP high) just
# before the clock falls, so that a slow output latch that starts from its
# metastable operating point cannot hide or invent a decision.
READ_NS = 0.9       # after the rising edge, 50 ps before the falling edge
LOAD_FF = 5.0
# The print step also caps the time step. At 10 ps a -348 mV threshold came
# out 2.7 mV short, while 2 ps agreed with 1 ps to the search resolution.
TSTEP_PS = 2
# Off centre, so that no step lands on exactly 0 mV, where a symmetric core
# stays metastable and gives no decision.
WINDOW_MV = (-400.5, 399.5)
RESOLUTION_MV = 0.25
# Each step runs one cycle before the one it reads. The first decision after
# the clock has stopped sits up to 6 mV off the running threshold, because Mu
# keeps charging the tail during a long reset.
CYCLES = 2

# ---------------------------------------------------------------------------
# Sampling network of the converter (one per input pin)
# ---------------------------------------------------------------------------

SERIES_OHM     = 1000.0
PIN_FF         = 40.0
SWITCH_ON_OHM  = 1.0
SWITCH_OFF_OHM = 1e12
# The ideal switch must leave the series resistor in charge while it
# conducts and must hold the pin's charge through the decision when open.
ON_LIMIT       = 0.01       # of the series resistance
OFF_LEAST_OHM  = 1e12

LINE = re.compile(r"^(EDGE|STEP)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class SearchError(RuntimeError):
    pass


@dataclass
class Core:
    label: str
    netlist: Path
    window_mv: tuple = WINDOW_MV
    cell: str = ""

    def __post_init__(self):
        self.netlist = Path(self.netlist)
        if not self.label.isidentifier():
            raise SearchError(f"core label {self.label!r} is not a plain name")
        if not self.cell:
            self.cell = subcircuit_name(self.netlist)
        low, high = self.window_mv
        if not low < high:
            raise SearchError(f"{self.label}: window {self.window_mv} mV is empty")


@dataclass(frozen=True)
class Network:
    series_ohm: float = SERIES_OHM
    pin_ff: float = PIN_FF
    on_ohm: float = SWITCH_ON_OHM
    off_ohm: float = SWITCH_OFF_OHM

    def __post_init__(self):
        for name in ("series_ohm", "pin_ff", "on_ohm", "off_ohm"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SearchError(f"sampling network: {name} {value!r} must be a positive number")
        if not self.on_ohm <= ON_LIMIT * self.series_ohm:
            raise SearchError(f"sampling network: switch on resistance {self.on_ohm:g} Ohm exceeds "
                              f"{ON_LIMIT:.0%} of the {self.series_ohm:g} Ohm series resistor")
        if not self.off_ohm >= OFF_LEAST_OHM:
            raise SearchError(f"sampling network: switch off resistance {self.off_ohm:g} Ohm is below "
                              f"{OFF_LEAST_OHM:g} Ohm")


SAMPLING = Network()


@dataclass
class Result:
    label: str
    cell: str
    low_mv: float
    high_mv: float
    decisions: list = field(default_factory=list)

    @property
    def threshold_mv(self):
        return (self.low_mv + self.high_mv) / 2


@dataclass
class Run:
    results: dict
    steps: int
    cycles_per_step: int
    transients: int
    cpu_s: float
    deck: Path
    log: Path

    @property
    def cycles(self):
        return self.transients * self.cycles_per_step

    @property
    def cpu_per_search_s(self):
        return self.cpu_s / len(self.results)


def subcircuit_name(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SearchError(f"cannot read netlist {netlist}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                break
            return words[1]
    raise SearchError(f"netlist {netlist} holds no .subckt line")


def step_count(window_mv, resolution_mv):
    return max(1, math.ceil(math.log2((window_mv[1] - window_mv[0]) / resolution_mv)))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(cores, corner, vdd, steps, cycles, vcm=VCM, load_ff=LOAD_FF, section=None, cards=(), network=None,
         clock_copy=None):
    corner_section, _, temperature = CORNERS[corner]
    section = section or corner_section
    read_ns = DELAY_NS + (cycles - 1) * PERIOD_NS + READ_NS
    includes = sorted({str(core.netlist.resolve()) for core in cores})

    instances = []
    for i, core in enumerate(cores):
        if network is None:
            instances += [f"VINP{i}  inp{i} 0 {vcm}", f"VINN{i}  inn{i} 0 {vcm}"]
        else:
            for side in ("p", "n"):
                instances += [
                    f"VIN{side.upper()}{i}  src{side}{i} 0 {vcm}",
                    f"RS{side.upper()}{i}   src{side}{i} sw{side}{i} {network.series_ohm:g}",
                    f"SS{side.upper()}{i}   sw{side}{i} in{side}{i} 0 clk sampling",
                    f"CS{side.upper()}{i}   in{side}{i} vss {network.pin_ff:g}f",
                ]
        core_clock = "clk"
        if clock_copy is not None:
            core_clock = f"clk{i}"
            instances.append(clock_copy(i, vdd, "clk", core_clock))
        instances += [
            f"XCORE{i} vdd vss {core_clock} inp{i} inn{i} outp{i} outn{i} {core.cell}",
            f"CLP{i}   outp{i} 0 {load_ff}f",
            f"CLN{i}   outn{i} 0 {load_ff}f",
            "",
        ]
    if network is not None:
        # Controlled by 0 - CLK, so that the switch conducts while CLK lies
        # below mid-supply and the pin floats on its capacitor while CLK is high.
        instances.append(f".model sampling sw vt={-vdd / 2:g} vh=0 "
                         f"ron={network.on_ohm:g} roff={network.off_ohm:g}")

    # Pin error against the applied input at the start of the read cycle's
    # rising edge, while the network still conducts.
    edge_ns = DELAY_NS + (cycles - 1) * PERIOD_NS

    def apply(name, tag):
        lines = []
        for i in range(len(cores)):
            lines += [
                f"let vp{i} = {vcm} + {name}{i} / 2",
                f"let vn{i} = {vcm} - {name}{i} / 2",
                f"alter vinp{i} dc = vp{i}",
                f"alter vinn{i} dc = vn{i}",
            ]
        lines.append(f"tran {TSTEP_PS}p {read_ns + 0.05:.4f}n")
        for i in range(len(cores)):
            lines += [
                f"meas tran p{i} find v(xcore{i}.rp) at={read_ns:.4f}n",
                f"meas tran n{i} find v(xcore{i}.rn) at={read_ns:.4f}n",
            ]
            if network is not None:
                lines += [
                    f"meas tran ep{i} find v(inp{i}) at={edge_ns:.4f}n",
                    f"meas tran en{i} find v(inn{i}) at={edge_ns:.4f}n",
                    f"let pin{i} = (ep{i} - en{i} - {name}{i}) * 1000",
                    f"echo PIN {tag} {i} $&pin{i}",
                ]
        return lines

    control = []
    for i, core in enumerate(cores):
        low, high = core.window_mv
        control += [f"let lo{i} = {low / 1000:.9f}", f"let hi{i} = {high / 1000:.9f}"]

    # window edges
    for edge in ("lo", "hi"):
        control += apply(edge, edge)
        for i in range(len(cores)):
            control += [f"let mv{i} = {edge}{i} * 1000", f"echo EDGE {edge} {i} $&mv{i} $&p{i} $&n{i}"]
        control.append("destroy all")

    # bisection
    control += ["let step = 0", f"while step < {steps}"]
    body = [f"let mid{i} = (lo{i} + hi{i}) / 2" for i in range(len(cores))]
    body += apply("mid", "$&step")
    for i in range(len(cores)):
        body += [
            f"let mv{i} = mid{i} * 1000",
            f"echo STEP $&step {i} $&mv{i} $&p{i} $&n{i}",
            f"if p{i} > n{i}",
            f"  let hi{i} = mid{i}",
            "else",
            f"  let lo{i} = mid{i}",
            "end",
        ]
    body += ["destroy all", "let step = step + 1"]
    control += ["  " + line for line in body] + ["end"]

    names = ", ".join(core.cell for core in cores)
    drive = "" if network is None else ", inputs through the sampling network"
    return TEMPLATE.read_text().format(
        title=f"{names} at {corner}, VDD {vdd} V{drive}",
        models=MODELS, section=section, temperature=temperature,
        includes="\n".join([f".include {path}" for path in includes] + list(cards)),
        vdd=vdd, delay=DELAY_NS, period=PERIOD_NS,
        cores="\n".join(instances).rstrip(), control="\n".join(control),
    )


# ---------------------------------------------------------------------------
# Run and parse
# ---------------------------------------------------------------------------

def search(cores, run_dir, corner="tt", vdd=None, vcm=VCM, resolution_mv=RESOLUTION_MV,
           cycles=CYCLES, load_ff=LOAD_FF, ngspice="ngspice", section=None, cards=(), network=None,
           clock_copy=None):
    """Bisection of every core in one run.

    section replaces the corner's model section (tt_mm for tt with mismatch)
    and keeps its supply and temperature. cards are further netlist lines,
    such as .option seed=N. network, a Network, drives every input pin
    through its own copy of the sampling network instead of an ideal source.
    clock_copy(index, vdd, source, output), such as benches.core.clock.copy,
    gives each core its own copy of the clock chain driven by the ideal clock,
    in place of the ideal clock at the core's pin. The decision is still read
    0.9 ns after the ideal clock's rising edge.
    """
    if not cores:
        raise SearchError("no core to search")
    if corner not in CORNERS:
        raise SearchError(f"unknown corner {corner!r}, known: {', '.join(CORNERS)}")
    labels = [core.label for core in cores]
    if len(set(labels)) != len(labels):
        raise SearchError(f"core labels repeat: {labels}")
    by_cell = {}
    for core in cores:
        if by_cell.setdefault(core.cell, core.netlist.resolve()) != core.netlist.resolve():
            raise SearchError(f"cell {core.cell} comes from two netlists")
    if cycles < 1:
        raise SearchError("a step needs at least one clock cycle")
    vdd = CORNERS[corner][1] if vdd is None else vdd
    steps = max(step_count(core.window_mv, resolution_mv) for core in cores)

    text = deck(cores, corner, vdd, steps, cycles, vcm, load_ff, section, cards, network, clock_copy)
    cpu, deck_path, log_path = ngspice_run.run(text, run_dir, "search", SearchError, "threshold search", ngspice)
    results = parse(log_path.read_text(errors="replace"), cores, steps, vdd, log_path)
    return Run(results, steps, cycles, steps + 2, cpu, deck_path, log_path)


def parse(text, cores, steps, vdd, log_path):
    lines = text.splitlines()
    if "DONE" not in (line.strip() for line in lines):
        raise SearchError(f"ngspice did not finish the search, see {log_path}")
    errors = [line for line in lines if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise SearchError(f"ngspice reported: {errors[0].strip()} (see {log_path})")

    edges = {}
    decisions = {i: [] for i in range(len(cores))}
    for line in lines:
        if not line.startswith(("EDGE", "STEP")):
            continue
        match = LINE.match(line)
        if not match:
            raise SearchError(f"cannot parse bench line {line!r} in {log_path}")
        kind, tag, index, v, outp, outn = match.groups()
        index = int(index)
        try:
            v, outp, outn = float(v), float(outp), float(outn)
        except ValueError:
            raise SearchError(f"cannot parse bench line {line!r} in {log_path}") from None
        if index >= len(cores):
            raise SearchError(f"bench line names core {index}, which is not in the deck")
        high = decide(outp, outn, vdd, cores[index], v)
        if kind == "EDGE":
            edges[(index, tag)] = high
        else:
            decisions[index].append((int(tag), v, high))

    results = {}
    for i, core in enumerate(cores):
        if (i, "lo") not in edges or (i, "hi") not in edges:
            raise SearchError(f"{core.label}: window edge decisions missing from {log_path}")
        if len(decisions[i]) != steps:
            raise SearchError(f"{core.label}: {len(decisions[i])} of {steps} search steps found in {log_path}")
        low, high = core.window_mv
        if edges[(i, "lo")] or not edges[(i, "hi")]:
            raise SearchError(
                f"{core.label}: the comparator does not flip inside {low:g} to {high:g} mV "
                f"(OUTP {'high' if edges[(i, 'lo')] else 'low'} at {low:g} mV, "
                f"{'high' if edges[(i, 'hi')] else 'low'} at {high:g} mV)")
        for step, v, decided_high in decisions[i]:
            middle = (low + high) / 2
            if abs(v - middle) > 0.002:
                raise SearchError(f"{core.label}: step {step} applied {v} mV, expected {middle} mV")
            if decided_high:
                high = middle
            else:
                low = middle
        results[core.label] = Result(core.label, core.cell, low, high, decisions[i])
    return results


def decide(outp, outn, vdd, core, v):
    """True when rp lies above rn, False when below.

    Near the threshold the regeneration may still be running when the clock
    falls. The transient has no noise, so the sign of the split already names
    the side it regenerates to; only a split under 0.1 mV counts as undecided.
    """
    margin = 1e-4
    if outp - outn > margin:
        return True
    if outn - outp > margin:
        return False
    raise SearchError(f"{core.label}: no clean decision at {v:.4f} mV "
                      f"(rp {outp:.3f} V, rn {outn:.3f} V)")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.threshold.search",
                                     description="Transient threshold search of comparator cores.")
    parser.add_argument("netlists", nargs="+", type=Path, help="core netlists, one .subckt each")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply in V, the corner's by default")
    parser.add_argument("--vcm", type=float, default=VCM)
    parser.add_argument("--window", type=float, nargs=2, default=WINDOW_MV, metavar=("LOW", "HIGH"),
                        help="search window in mV")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_MV, help="mV")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles per search step")
    parser.add_argument("--network", action="store_true",
                        help="drive each input pin through the sampling network")
    parser.add_argument("--run", type=Path, default=Path("build/threshold/search"))
    args = parser.parse_args(argv)

    try:
        cores = [Core(netlist.stem, netlist, tuple(args.window)) for netlist in args.netlists]
        run = search(cores, args.run, args.corner, args.vdd, args.vcm, args.resolution, args.cycles,
                     network=SAMPLING if args.network else None)
    except SearchError as error:
        print(f"threshold search failed: {error}", file=sys.stderr)
        return 1

    print(f"{'core':<12} {'threshold mV':>13} {'interval mV':>22}")
    for result in run.results.values():
        print(f"{result.label:<12} {result.threshold_mv:13.3f} "
              f"{result.low_mv:10.3f} {result.high_mv:10.3f}")
    print(f"{run.transients} transients of {run.cycles_per_step} cycle(s), {run.cycles} cycles, "
          f"{run.steps} bisection steps")
    print(f"cpu {run.cpu_s:.1f} s in one ngspice run, {run.cpu_per_search_s:.1f} s per search")
    return 0


if __name__ == "__main__":
    sys.exit(main())

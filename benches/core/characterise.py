# ---------------------------------------------------------------------------
# characterise.py  clock-to-output delay and energy of comparator cores
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches import ngspice as ngspice_run
from benches.core import clock
from benches.ngspice import MODELS
from benches.threshold import search
from benches.threshold.search import CORNERS
from blocks import cmpbank

TEMPLATE = Path(__file__).with_name("characterise.sp")

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

VCM = 0.90              # V
PERIOD_NS = 4.0         # 250 MHz
EDGE_NS = 1.0           # ideal clock edge after the start of a cycle
WIDTH_NS = 0.95         # CLK high for a quarter period with its edges
SLOPE_PS = 50
INPUT_NS = 3.0          # inputs move in mid-reset, 1 ns after CLK falls
LOAD_FF = 5.0
OVERDRIVE_MV = 20.0
CYCLES = 8
# The print step also caps the time step. At 10 ps every delay came within
# 1 ps and every energy within 0.5 fJ of a 2 ps run, while a free step of up
# to 50 ps moved delays by up to 32 ps.
STEP_PS = 10

NFET = clock.NFET
PFET = clock.PFET

EDGE_LINE = re.compile(r"^EDGE\s+(\d+)\s+(\d+)\s+(rise|fall)\s+(\S+)\s+(\S+)\s*$")
CHAIN_LINE = re.compile(r"^CHAIN\s+(\d+)\s+(\S+)\s*$")
CHARGE_LINE = re.compile(r"^CHARGE\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
MEASURE_NAME = re.compile(r"\b(tclk|toutp|qcore|qclock)_(\d+)(?:_(\d+))?\b", re.IGNORECASE)
CHAIN_NAME = re.compile(r"\btchain_(\d+)\b", re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Core:
    label: str
    netlist: Path
    threshold_mv: float
    overdrive_mv: float = OVERDRIVE_MV
    held: bool = False
    cell: str = ""

    def __post_init__(self):
        self.netlist = Path(self.netlist)
        if not self.label.isidentifier():
            raise CharacteriseError(f"core label {self.label!r} is not a plain name")
        if not self.overdrive_mv > 0:
            raise CharacteriseError(f"{self.label}: overdrive {self.overdrive_mv} mV must be positive")
        if not self.cell:
            try:
                self.cell = search.subcircuit_name(self.netlist)
            except search.SearchError as error:
                raise CharacteriseError(str(error)) from None

    def differential_mv(self, cycle):
        """Differential input of a cycle, above the threshold in even cycles and below it in odd ones."""
        if self.held or cycle % 2 == 0:
            return self.threshold_mv + self.overdrive_mv
        return self.threshold_mv - self.overdrive_mv


def worst(*values):
    found = [value for value in values if value is not None]
    return max(found) if found else None


@dataclass
class Result:
    label: str
    cell: str
    rising: list = field(default_factory=list)
    falling: list = field(default_factory=list)
    core_fj: float = 0.0
    clock_fj: float = 0.0
    chain_rising: list = field(default_factory=list)    # from the chain copy's input
    chain_falling: list = field(default_factory=list)
    clock_path: list = field(default_factory=list)      # chain copy's input to CLK

    @property
    def rising_ns(self):
        return max(self.rising) if self.rising else None

    @property
    def falling_ns(self):
        return max(self.falling) if self.falling else None

    @property
    def worst_ns(self):
        return worst(self.rising_ns, self.falling_ns)

    @property
    def chain_rising_ns(self):
        return max(self.chain_rising) if self.chain_rising else None

    @property
    def chain_falling_ns(self):
        return max(self.chain_falling) if self.chain_falling else None

    @property
    def chain_worst_ns(self):
        return worst(self.chain_rising_ns, self.chain_falling_ns)

    @property
    def clock_path_ns(self):
        return max(self.clock_path) if self.clock_path else None

    @property
    def energy_fj(self):
        return self.core_fj + self.clock_fj


@dataclass
class Run:
    results: dict
    corner: str
    vdd: float
    cycles: int
    cpu_s: float
    deck: Path
    log: Path

    @property
    def counted(self):
        return self.cycles - 1


def expected_edge(core, cycle):
    """Direction of the OUTP edge in a counted cycle, None for a held core."""
    if core.held:
        return None
    return "rise" if core.differential_mv(cycle) > core.threshold_mv else "fall"


def cycle_window(cycle):
    start = cycle * PERIOD_NS
    return start, start + PERIOD_NS


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def input_source(name, node, first, second, held):
    if held:
        return f"{name} {node} 0 {first:.6f}"
    return (f"{name} {node} 0 PULSE({first:.6f} {second:.6f} {INPUT_NS}n {SLOPE_PS}p {SLOPE_PS}p "
            f"{PERIOD_NS - SLOPE_PS / 1000:.3f}n {2 * PERIOD_NS}n)")


def core_block(i, core, vdd, vcm, load_ff, pitch_um=clock.PITCH_UM):
    even = core.differential_mv(0) / 1000
    odd = core.differential_mv(1) / 1000
    state = "held" if core.held else "alternating"
    return "\n".join([
        f"* {core.label}: {core.threshold_mv:g} mV threshold, {core.overdrive_mv:g} mV overdrive, {state}",
        f"VDD{i}   vdd{i} 0 {vdd}",
        clock.copy(i, vdd, "phi", f"clk{i}", pitch_um),
        input_source(f"VINP{i} ", f"inp{i}", vcm + even / 2, vcm + odd / 2, core.held),
        input_source(f"VINN{i} ", f"inn{i}", vcm - even / 2, vcm - odd / 2, core.held),
        f"XCORE{i} vdd{i} vss clk{i} inp{i} inn{i} outp{i} outn{i} {core.cell}",
        f"CLP{i}   outp{i} 0 {load_ff}f",
        f"CLN{i}   outn{i} 0 {load_ff}f",
    ])


def measures(cores, vdd, cycles):
    half = vdd / 2
    lines = []

    # chain input of every counted cycle
    for cycle in range(1, cycles):
        start, end = cycle_window(cycle)
        lines += [f"meas tran tchain_{cycle} when v(phi)={half:g} rise=1 from={start:g}n to={end:g}n",
                  f"echo CHAIN {cycle} $&tchain_{cycle}"]

    # edges of every counted cycle
    for i, core in enumerate(cores):
        for cycle in range(1, cycles):
            edge = expected_edge(core, cycle)
            if edge is None:
                continue
            start, end = cycle_window(cycle)
            window = f"from={start:g}n to={end:g}n"
            lines += [
                f"meas tran tclk_{i}_{cycle} when v(clk{i})={half:g} rise=1 {window}",
                f"meas tran toutp_{i}_{cycle} when v(outp{i})={half:g} {edge}=1 {window}",
                f"echo EDGE {i} {cycle} {edge} $&tclk_{i}_{cycle} $&toutp_{i}_{cycle}",
            ]

    # supply charge over the counted cycles
    start, end = cycle_window(1)[0], cycle_window(cycles - 1)[1]
    for i in range(len(cores)):
        lines += [
            f"meas tran qcore_{i} integ i(vdd{i}) from={start:g}n to={end:g}n",
            f"meas tran qclock_{i} integ i(vck{i}) from={start:g}n to={end:g}n",
            f"echo CHARGE {i} $&qcore_{i} $&qclock_{i}",
        ]
    return lines


def deck(cores, corner, vdd, cycles=CYCLES, vcm=VCM, load_ff=LOAD_FF, extra=(), pitch_um=clock.PITCH_UM):
    section, _, temperature = CORNERS[corner]
    includes = sorted({str(core.netlist.resolve()) for core in cores})
    names = ", ".join(core.cell for core in cores)
    return TEMPLATE.read_text().format(
        title=f"{names} at {corner}, VDD {vdd} V",
        models=MODELS, section=section, temperature=temperature,
        includes="\n".join(f".include {path}" for path in includes),
        vdd=vdd, edge=EDGE_NS, slope=SLOPE_PS, width=WIDTH_NS, period=PERIOD_NS,
        cores="\n\n".join(core_block(i, core, vdd, vcm, load_ff, pitch_um) for i, core in enumerate(cores)),
        step=STEP_PS, stop=f"{cycles * PERIOD_NS:g}",
        measures="\n".join(measures(cores, vdd, cycles) + list(extra)),
    )


# ---------------------------------------------------------------------------
# Run and parse
# ---------------------------------------------------------------------------

def check_cores(cores, corner, cycles):
    if not cores:
        raise CharacteriseError("no core to characterise")
    if corner not in CORNERS:
        raise CharacteriseError(f"unknown corner {corner!r}, known: {', '.join(CORNERS)}")
    labels = [core.label for core in cores]
    if len(set(labels)) != len(labels):
        raise CharacteriseError(f"core labels repeat: {labels}")
    by_cell = {}
    for core in cores:
        if by_cell.setdefault(core.cell, core.netlist.resolve()) != core.netlist.resolve():
            raise CharacteriseError(f"cell {core.cell} comes from two netlists")
    # one start-up cycle, then at least one falling and one rising OUTP edge
    if cycles < 3:
        raise CharacteriseError(f"{cycles} cycles are too few, at least 3 are needed")


def characterise(cores, run_dir, corner="tt", cycles=CYCLES, vcm=VCM, load_ff=LOAD_FF, ngspice="ngspice",
                 extra=(), pitch_um=clock.PITCH_UM):
    """One run of every core; extra holds further measurement lines for the control block."""
    check_cores(cores, corner, cycles)
    vdd = CORNERS[corner][1]

    try:
        text = deck(cores, corner, vdd, cycles, vcm, load_ff, extra, pitch_um)
    except clock.ClockError as error:
        raise CharacteriseError(str(error)) from None
    cpu, deck_path, log_path = ngspice_run.run(text, run_dir, "characterise", CharacteriseError,
                                               "core characterisation", ngspice)
    results = parse(log_path.read_text(errors="replace"), cores, cycles, vdd, log_path)
    return Run(results, corner, vdd, cycles, cpu, deck_path, log_path)


def number(text, line, log_path):
    try:
        return float(text)
    except ValueError:
        raise CharacteriseError(f"cannot parse bench line {line!r} in {log_path}") from None


def failed_measure(line, cores):
    """A message for an error line that names one of the bench's measurements, else None."""
    match = CHAIN_NAME.search(line)
    if match:
        return f"the clock chain's input did not rise in cycle {match.group(1)}"
    match = MEASURE_NAME.search(line)
    if not match:
        return None
    kind, index, cycle = match.group(1).lower(), int(match.group(2)), match.group(3)
    if index >= len(cores):
        return None
    core = cores[index]
    if kind == "toutp" and cycle is not None:
        edge = expected_edge(core, int(cycle))
        verb = "rise" if edge == "rise" else "fall"
        return f"{core.label}: OUTP did not {verb} in cycle {cycle}"
    if kind == "tclk" and cycle is not None:
        return f"{core.label}: CLK did not rise in cycle {cycle}"
    return f"{core.label}: measurement {match.group(0)} failed"


def parse(text, cores, cycles, vdd, log_path):
    lines = text.splitlines()
    if "DONE" not in (line.strip() for line in lines):
        raise CharacteriseError(f"ngspice did not finish the run, see {log_path}")

    # A measurement that finds no crossing prints an error line, so an edge
    # missing from its cycle is named before any other error.
    errors = [line for line in lines if re.match(r"\s*error", line, re.IGNORECASE)]
    for line in errors:
        message = failed_measure(line, cores)
        if message:
            raise CharacteriseError(f"{message} (see {log_path})")
    if errors:
        raise CharacteriseError(f"ngspice reported: {errors[0].strip()} (see {log_path})")

    edges = {}
    chain = {}
    charges = {}
    for line in lines:
        if line.startswith("CHAIN"):
            match = CHAIN_LINE.match(line)
            if not match:
                raise CharacteriseError(f"cannot parse bench line {line!r} in {log_path}")
            chain[int(match.group(1))] = number(match.group(2), line, log_path)
        elif line.startswith("EDGE"):
            match = EDGE_LINE.match(line)
            if not match:
                raise CharacteriseError(f"cannot parse bench line {line!r} in {log_path}")
            index, cycle, edge, clock, output = match.groups()
            edges[(int(index), int(cycle))] = (edge, number(clock, line, log_path), number(output, line, log_path))
        elif line.startswith("CHARGE"):
            match = CHARGE_LINE.match(line)
            if not match:
                raise CharacteriseError(f"cannot parse bench line {line!r} in {log_path}")
            index, core_q, clock_q = match.groups()
            charges[int(index)] = (number(core_q, line, log_path), number(clock_q, line, log_path))

    counted = cycles - 1
    results = {}
    for i, core in enumerate(cores):
        result = Result(core.label, core.cell)

        # delays
        for cycle in range(1, cycles):
            expected = expected_edge(core, cycle)
            if expected is None:
                continue
            if (i, cycle) not in edges:
                raise CharacteriseError(f"{core.label}: delay measurement of cycle {cycle} missing from {log_path}")
            edge, clock_s, output_s = edges[(i, cycle)]
            if edge != expected:
                raise CharacteriseError(f"{core.label}: cycle {cycle} reports a {edge} edge, expected {expected}")
            start, end = cycle_window(cycle)
            clock_ns, output_ns = clock_s * 1e9, output_s * 1e9
            if not start + EDGE_NS <= clock_ns < start + EDGE_NS + PERIOD_NS / 4:
                raise CharacteriseError(f"{core.label}: CLK rose at {clock_ns:.3f} ns, "
                                        f"outside cycle {cycle} ({start:g} to {end:g} ns)")
            if not clock_ns < output_ns <= end:
                raise CharacteriseError(f"{core.label}: OUTP edge at {output_ns:.3f} ns does not follow "
                                        f"the CLK edge at {clock_ns:.3f} ns inside cycle {cycle}")
            if cycle not in chain:
                raise CharacteriseError(f"chain input time of cycle {cycle} missing from {log_path}")
            chain_ns = chain[cycle] * 1e9
            if not start <= chain_ns < clock_ns:
                raise CharacteriseError(f"{core.label}: the chain input rose at {chain_ns:.3f} ns, not inside "
                                        f"cycle {cycle} before CLK at {clock_ns:.3f} ns")
            delay = output_ns - clock_ns
            (result.rising if edge == "rise" else result.falling).append(delay)
            (result.chain_rising if edge == "rise" else result.chain_falling).append(output_ns - chain_ns)
            result.clock_path.append(clock_ns - chain_ns)

        # energy
        if i not in charges:
            raise CharacteriseError(f"{core.label}: supply charge missing from {log_path}")
        core_q, clock_q = charges[i]
        result.core_fj = -core_q * vdd / counted * 1e15
        result.clock_fj = -clock_q * vdd / counted * 1e15
        for part, value in (("core", result.core_fj), ("clock driver", result.clock_fj)):
            if not value > 0:
                raise CharacteriseError(f"{core.label}: {part} energy is {value:.3g} fJ, not positive")
        results[core.label] = result
    return results


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def core_spec(text, overdrive_mv, held=False):
    """NETLIST:THRESHOLD[:OVERDRIVE], both in mV."""
    parts = text.rsplit(":", 2)
    if len(parts) < 2:
        raise CharacteriseError(f"core {text!r} needs a threshold, as NETLIST:THRESHOLD[:OVERDRIVE]")
    if len(parts) == 3:
        try:
            float(parts[1])
        except ValueError:
            parts = [f"{parts[0]}:{parts[1]}", parts[2]]
    try:
        values = [float(value) for value in parts[1:]]
    except ValueError:
        raise CharacteriseError(f"core {text!r}: threshold and overdrive must be numbers of mV") from None
    netlist = Path(parts[0])
    overdrive = values[1] if len(values) == 2 else overdrive_mv
    return Core(netlist.stem, netlist, values[0], overdrive, held)


def design_cores(directory, overdrive_mv, held=False):
    cores = []
    for name, _, threshold_mv in cmpbank.THRESHOLDS:
        netlist = Path(directory) / "netlist" / f"cmp_{name}.spice"
        cores.append(Core(netlist.stem, netlist, threshold_mv, overdrive_mv, held))
    return cores


def table(run):
    rows = [f"{'core':<12} {'worst ns':>9} {'rising ns':>10} {'falling ns':>11} {'chain ns':>9} {'CLK ns':>7} "
            f"{'energy fJ':>10} {'clock fJ':>9}"]
    for result in run.results.values():
        delays = [result.worst_ns, result.rising_ns, result.falling_ns, result.chain_worst_ns, result.clock_path_ns]
        shown = ["held" if value is None else f"{value:.3f}" for value in delays]
        rows.append(f"{result.label:<12} {shown[0]:>9} {shown[1]:>10} {shown[2]:>11} {shown[3]:>9} {shown[4]:>7} "
                    f"{result.energy_fj:10.1f} {result.clock_fj:9.1f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.characterise",
                                     description="Clock-to-output delay and energy per decision of comparator cores.")
    parser.add_argument("cores", nargs="*", metavar="NETLIST:THRESHOLD[:OVERDRIVE]",
                        help="core netlist with its threshold and overdrive in mV")
    parser.add_argument("--all", type=Path, metavar="BUILD",
                        help="every core of the design threshold table, netlists from BUILD/netlist")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--overdrive", type=float, default=OVERDRIVE_MV, help="mV, where a core gives none")
    parser.add_argument("--held", action="store_true",
                        help="hold every input at threshold plus overdrive, measuring energy alone")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles, the first one discarded")
    parser.add_argument("--pitch-um", type=float, default=clock.PITCH_UM, help="tile pitch of the clock line")
    parser.add_argument("--run", type=Path, default=Path("build/core/characterise"))
    args = parser.parse_args(argv)

    try:
        cores = [core_spec(text, args.overdrive, args.held) for text in args.cores]
        if args.all:
            cores += design_cores(args.all, args.overdrive, args.held)
        run = characterise(cores, args.run, args.corner, args.cycles, pitch_um=args.pitch_um)
    except CharacteriseError as error:
        print(f"core characterisation failed: {error}", file=sys.stderr)
        return 1

    print(f"corner {run.corner}, VDD {run.vdd} V, {run.cycles} cycles of {PERIOD_NS:g} ns, "
          f"{run.counted} counted, clock chain copy with {args.pitch_um:g} um of line")
    print("delays from CLK at the core's pin, chain ns from the chain copy's input, CLK ns from "
          "that input to the pin")
    print("\n".join(table(run)))
    print(f"cpu {run.cpu_s:.1f} s in one ngspice run")
    return 0


if __name__ == "__main__":
    sys.exit(main())

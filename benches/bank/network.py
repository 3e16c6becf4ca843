# ---------------------------------------------------------------------------
# network.py  comparator group on the shared sampling network
# ---------------------------------------------------------------------------

import argparse
import math
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from benches import ngspice as ngspice_run
from benches.core import clock, extracted_sweep, loads
from benches.ngspice import MODELS, PDK_ROOT
from benches.threshold import search as ideal
from benches.threshold.search import CORNERS
from blocks import cmpbank

CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__clkbuf_4"

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

CORNER_LIST = ("tt", "ss_cold", "ff_hot", "fs")
VCM = 0.90              # V
PERIOD_NS = 4.0         # 250 MHz
HIGH_NS = 1.0           # clock high at the bank's pin, 50% to 50%
EDGE_PS = 100           # pulse edges ahead of the clock driver
START_NS = 1.0          # first rising edge at the pin
# The network floats from OPEN_NS before each rising edge at the bank's pin
# until CLOSE_NS after its falling edge, and the input moves just before it
# closes again.
OPEN_NS = 0.3
CLOSE_NS = 0.5
MOVE_NS = 0.4
READ_NS = 0.3           # decision read before the next rising edge
SERIES_OHM = 1000.0
HOLD_FF = 40.0
LOAD_FF = 5.0
LINE_OHM = 31.0         # CLK line of one tile pitch
LINE_FF = 2.884
STEP_PS = 5

PRESET_MV = 300.0       # input of the cycle before each search step
SEARCH_HALF_MV = 600.0  # search window about the design threshold
RESOLUTION_MV = 1.0
OVERDRIVE_MV = 20.0
DELAY_CYCLES = 4        # alternating about the threshold, the first one not timed
DELAY_LIMIT_NS = 1.5
RAMP_STEP_MV = 10.0
RAMP_MARGIN_MV = 50.0   # ramp reaches this far past the outer thresholds
WRONG_BAND_MV = 2.0     # decisions closer than this to the threshold are not judged
# A decision is read only with each output near its rail. Otherwise the
# output latch has not been set and holds what it held before.
HIGH_RAIL = 0.8
LOW_RAIL = 0.2
SEED = 22
# The gain, the threshold on the network over the one from ideal sources, is
# not reported for a core whose ideal threshold lies closer to 0 mV than this.
GAIN_FLOOR_MV = 5.0

GROUPS = ("fine", "coarse")
# Share of the fine group's chain that drives the coarse group's three tiles
CHAIN_SHARE = {"fine": 1.0, "coarse": 3 / 7}


class NetworkError(RuntimeError):
    pass


@dataclass
class Member:
    name: str
    design_mv: float
    netlist: Path
    trim_ff: float
    cell: str = ""


@dataclass
class Search:
    after_high_mv: float = None     # threshold found after +PRESET_MV
    after_low_mv: float = None      # threshold found after -PRESET_MV
    window_mv: tuple = None         # searched window
    failure: str = ""

    @property
    def threshold_mv(self):
        return (self.after_high_mv + self.after_low_mv) / 2

    @property
    def kept_mv(self):
        """Input range over which the core keeps its previous decision."""
        return self.after_low_mv - self.after_high_mv

    def at_edge(self):
        """True when a search ended within two resolution steps of the window's edge."""
        low, high = self.window_mv
        return any(min(value - low, high - value) < 2 * RESOLUTION_MV
                   for value in (self.after_high_mv, self.after_low_mv))


@dataclass
class Cycle:
    input_mv: float
    purpose: str                    # delay, ramp or shuffled
    core: str = ""                  # core whose threshold a delay cycle is about
    decisions: dict = field(default_factory=dict)   # core: True for OUTP high
    delay_ns: float = None          # of the delay cycle's core, None for a missed decision


# ---------------------------------------------------------------------------
# Members
# ---------------------------------------------------------------------------

def members(group, netlist_dir, run_dir):
    """Cores of one group with their trim stand-ins inside bench copies of their netlists."""
    if group not in GROUPS:
        raise NetworkError(f"unknown group {group!r}, known: {', '.join(GROUPS)}")
    found = []
    for name, kind, design_mv in cmpbank.THRESHOLDS:
        if kind != group:
            continue
        netlist = Path(netlist_dir) / f"cmp_{name}.spice"
        if not netlist.is_file():
            raise NetworkError(f"netlist {netlist} is missing")
        try:
            trim = loads.trim_ff(name)
            path, cell = loads.loaded(netlist, Path(run_dir) / "loaded", trim, extracted_sweep.EXTRACTED)
        except loads.LoadError as error:
            raise NetworkError(str(error)) from None
        found.append(Member(name, design_mv, path, trim, cell))
    return found


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def rise_ns(cycle):
    """Rising edge of a cycle's clock at the bank's pin, 50% point."""
    return START_NS + cycle * PERIOD_NS


def read_ns(cycle):
    return rise_ns(cycle + 1) - READ_NS


def input_pwl(values_mv, sign, vcm=VCM):
    """PWL of one input pin's source: each cycle's value, moved while the network floats."""
    points = [(0.0, vcm + sign * values_mv[0] / 2000)]
    for cycle in range(1, len(values_mv)):
        at = rise_ns(cycle - 1) + HIGH_NS + MOVE_NS
        points.append((at, points[-1][1]))
        points.append((at + 0.01, vcm + sign * values_mv[cycle] / 2000))
    return " ".join(f"{t:.4f}n {v:.6f}" for t, v in points)


def switch_pulse():
    """Control of the network switch, high while it conducts."""
    opened = rise_ns(0) - OPEN_NS
    floating = OPEN_NS + HIGH_NS + CLOSE_NS
    return f"PULSE(1 0 {opened - 0.005:.4f}n 10p 10p {floating - 0.01:.4f}n {PERIOD_NS:g}n)"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def circuit(group_members, corner, group, hold_ff=HOLD_FF):
    """Netlist lines of the clock path, the network and the cores of one group."""
    _, vdd, _ = CORNERS[corner]
    share = CHAIN_SHARE[group]
    lines = [
        f"VDD   vdd 0 {vdd}",
        "VSS   vss 0 0",
        f"VCLK  clkin 0 PULSE(0 {vdd} {START_NS - EDGE_PS / 2000:.4f}n {EDGE_PS}p {EDGE_PS}p "
        f"{HIGH_NS - EDGE_PS / 1000:.4f}n {PERIOD_NS:g}n)",
        f"XDRV  clkin vss vss vdd vdd pin {DRIVER}",
        *clock.stage_lines(clock.CHAIN, "CH", "pin", "ck0", "vdd", "vss", share),
        "",
        "* sampling network",
        "VSW   ctl 0 " + switch_pulse(),
        f"RSP   srcp swp {SERIES_OHM:g}",
        f"RSN   srcn swn {SERIES_OHM:g}",
        "SSP   swp inp ctl 0 sampling",
        "SSN   swn inn ctl 0 sampling",
        f"CSP   inp vss {hold_ff:g}f",
        f"CSN   inn vss {hold_ff:g}f",
        ".model sampling sw vt=0.5 vh=0 ron=1 roff=1e12",
        "",
        "* tiles on the CLK line",
    ]
    for k, member in enumerate(group_members, 1):
        lines += [
            f"RL{k}   ck{k - 1} ck{k} {LINE_OHM:g}",
            f"CL{k}   ck{k} vss {LINE_FF:g}f",
            f"X{member.name} vdd vss ck{k} inp inn outp_{member.name} outn_{member.name} {member.cell}",
            f"CLP{k}  outp_{member.name} vss {LOAD_FF:g}f",
            f"CLN{k}  outn_{member.name} vss {LOAD_FF:g}f",
        ]
    return lines


def head(group_members, corner, title):
    section, _, temperature = CORNERS[corner]
    includes = [CELLS] + sorted({member.netlist.resolve() for member in group_members})
    return [
        f"* {title}",
        f".lib {MODELS} {section}",
        f".temp {temperature}",
        *[f".include {path}" for path in includes],
        "",
    ]


def sequence_deck(group_members, corner, group, values_mv, hold_ff=HOLD_FF):
    """Deck that applies one input a cycle and writes the pin, the inputs and every output."""
    vectors = ["v(pin)", "v(inp)", "v(inn)"]
    for member in group_members:
        vectors += [f"v(outp_{member.name})", f"v(outn_{member.name})"]
    stop = rise_ns(len(values_mv))
    return "\n".join([
        *head(group_members, corner, f"{group} group on the shared sampling network at {corner}"),
        *circuit(group_members, corner, group, hold_ff),
        f"VINP  srcp 0 PWL({input_pwl(values_mv, 1)})",
        f"VINN  srcn 0 PWL({input_pwl(values_mv, -1)})",
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_PS}p {stop:.4f}n",
        "linearize " + " ".join(vectors),
        "wrdata waves.txt " + " ".join(vectors),
        "echo DONE",
        ".endc",
        ".end",
    ]) + "\n"


def search_deck(group_members, corner, group, target, hold_ff=HOLD_FF, half_window_mv=SEARCH_HALF_MV):
    """Deck that bisects one core's threshold after each preset, with the whole group in place.

    Every step runs from reset: a preset cycle, then the tried input, read
    before the next rising edge. A core that keeps the preset's decision over
    the whole window ends the search at the window's edge.
    """
    _, vdd, _ = CORNERS[corner]
    low = target.design_mv - half_window_mv - RESOLUTION_MV / 2
    high = target.design_mv + half_window_mv - RESOLUTION_MV / 2
    steps = math.ceil(math.log2((high - low) / RESOLUTION_MV))
    read = read_ns(1)
    move = rise_ns(0) + HIGH_NS + MOVE_NS

    def trial(name):
        return [
            f"let vp = {VCM} + {name} / 2",
            f"let vn = {VCM} - {name} / 2",
            f"alter @vinp[pulse] = [ $&pp $&vp {move:.4f}n 10p 10p 100n 200n ]",
            f"alter @vinn[pulse] = [ $&pn $&vn {move:.4f}n 10p 10p 100n 200n ]",
            f"tran {STEP_PS}p {read + 0.01:.4f}n",
            f"meas tran dp find v(outp_{target.name}) at={read:.4f}n",
            f"meas tran dn find v(outn_{target.name}) at={read:.4f}n",
        ]

    control = []
    for tag, preset in (("high", PRESET_MV), ("low", -PRESET_MV)):
        control += [
            f"let pp = {VCM + preset / 2000:.6f}",
            f"let pn = {VCM - preset / 2000:.6f}",
            f"let lo = {low / 1000:.6f}",
            f"let hi = {high / 1000:.6f}",
        ]
        control += ["let step = 0", f"while step < {steps}"]
        body = ["let mid = (lo + hi) / 2"] + trial("mid") + [
            "let mv = mid * 1000",
            f"echo STEP {tag} $&step $&mv $&dp $&dn",
            f"let high = {1 if preset > 0 else 0}",
            f"if dp > {HIGH_RAIL * vdd:g}",
            f"  if dn < {LOW_RAIL * vdd:g}",
            "    let high = 1",
            "  end",
            "end",
            f"if dn > {HIGH_RAIL * vdd:g}",
            f"  if dp < {LOW_RAIL * vdd:g}",
            "    let high = 0",
            "  end",
            "end",
            "if high > 0.5",
            "  let hi = mid",
            "else",
            "  let lo = mid",
            "end",
            "destroy all",
            "let step = step + 1",
        ]
        control += ["  " + line for line in body] + ["end"]

    return "\n".join([
        *head(group_members, corner, f"{target.name} searched in the {group} group on the shared network "
                                     f"at {corner}"),
        *circuit(group_members, corner, group, hold_ff),
        f"VINP  srcp 0 PULSE({VCM} {VCM} {move:.4f}n 10p 10p 100n 200n)",
        f"VINN  srcn 0 PULSE({VCM} {VCM} {move:.4f}n 10p 10p 100n 200n)",
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        *control,
        "echo DONE",
        ".endc",
        ".end",
    ]) + "\n", steps, (low, high), vdd


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

LINE = re.compile(r"^STEP\s+(high|low)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def finished(text, log_path):
    lines = text.splitlines()
    if "DONE" not in (line.strip() for line in lines):
        raise NetworkError(f"ngspice did not finish, see {log_path}")
    errors = [line.strip() for line in lines if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise NetworkError(f"ngspice reported: {errors[0]} (see {log_path})")
    return lines


def side(outp, outn, vdd):
    """True for OUTP high and False for OUTN high, each near its rail against the other; None otherwise."""
    if outp > HIGH_RAIL * vdd and outn < LOW_RAIL * vdd:
        return True
    if outn > HIGH_RAIL * vdd and outp < LOW_RAIL * vdd:
        return False
    return None


def parse_search(text, steps, window_mv, vdd, label, log_path):
    """Thresholds (mV) found after the high and the low preset."""
    trials = {"high": [], "low": []}
    for line in finished(text, log_path):
        if not line.startswith("STEP"):
            continue
        match = LINE.match(line)
        if not match:
            raise NetworkError(f"cannot parse bench line {line!r} in {log_path}")
        tag, _, mv, outp, outn = match.groups()
        try:
            mv, outp, outn = float(mv), float(outp), float(outn)
        except ValueError:
            raise NetworkError(f"cannot parse bench line {line!r} in {log_path}") from None
        # An undecided output latch still holds the preset's decision
        decided = side(outp, outn, vdd)
        trials[tag].append((mv, tag == "high" if decided is None else decided))

    found = Search(window_mv=tuple(window_mv))
    for tag in ("high", "low"):
        if len(trials[tag]) != steps:
            raise NetworkError(f"{label}: {len(trials[tag])} of {steps} steps after the {tag} preset "
                               f"found in {log_path}")
        lo, hi = window_mv
        for mv, decided in trials[tag]:
            middle = (lo + hi) / 2
            if abs(mv - middle) > 0.002:
                raise NetworkError(f"{label}: a step applied {mv} mV, expected {middle} mV")
            if decided:
                hi = middle
            else:
                lo = middle
        setattr(found, f"after_{tag}_mv", (lo + hi) / 2)
    return found


def crossing(time, wave, level, start, stop):
    """First time (ns) in [start, stop) at which wave crosses level, None without one."""
    inside = numpy.nonzero((time >= start) & (time < stop))[0]
    if len(inside) < 2:
        raise NetworkError(f"no samples between {start:.3f} and {stop:.3f} ns")
    above = wave[inside] > level
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if not len(changes):
        return None
    a, b = inside[changes[0]], inside[changes[0] + 1]
    return time[a] + (level - wave[a]) * (time[b] - time[a]) / (wave[b] - wave[a])


def read_waves(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetworkError(f"cannot read waves {path}: {error.strerror}") from None
    rows = text.splitlines()
    if len(rows) < 3:
        raise NetworkError(f"waves {path} hold no samples")
    header = rows[0].split()
    wanted = ["time"] + names
    if [word.lower() for word in header] != [word.lower() for word in wanted]:
        raise NetworkError(f"waves {path} hold {header}, not {wanted}")
    try:
        data = numpy.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise NetworkError(f"waves {path} hold a sample that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise NetworkError(f"waves {path} have ragged rows")
    return data[:, 0] * 1e9, {name: data[:, k + 1] for k, name in enumerate(names)}


def judge(cycles, group_members, time, waves, vdd):
    """Decision of every core in every cycle, and the delay of each delay cycle."""
    half = vdd / 2
    for number, cycle in enumerate(cycles):
        at = read_ns(number)
        index = int(numpy.searchsorted(time, at))
        if index >= len(time):
            raise NetworkError(f"the waves end before cycle {number} is read")
        for member in group_members:
            outp = waves[f"v(outp_{member.name})"][index]
            outn = waves[f"v(outn_{member.name})"][index]
            cycle.decisions[member.name] = side(outp, outn, vdd)
        if cycle.purpose != "delay" or not number or cycles[number - 1].core != cycle.core:
            continue
        before = cycles[number - 1].decisions[cycle.core]
        if cycle.decisions[cycle.core] is None or cycle.decisions[cycle.core] == before:
            cycle.delay_ns = None
            continue
        start = rise_ns(number) - EDGE_PS / 2000 - 0.2
        pin = crossing(time, waves["v(pin)"], half, start, rise_ns(number) + HIGH_NS / 2)
        if pin is None:
            raise NetworkError(f"the clock pin does not rise in cycle {number}")
        ends = [crossing(time, waves[f"v({output}_{cycle.core})"], half, pin, read_ns(number))
                for output in ("outp", "outn")]
        if None in ends:
            cycle.delay_ns = None
            continue
        cycle.delay_ns = max(ends) - pin
    return cycles


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

def delay_plan(thresholds):
    cycles = []
    for name, threshold in thresholds.items():
        for k in range(DELAY_CYCLES):
            sign = -1 if k % 2 == 0 else 1
            cycles.append(Cycle(threshold + sign * OVERDRIVE_MV, "delay", name))
    return cycles


def ramp_plan(thresholds, seed=SEED):
    if not thresholds:
        raise NetworkError("a ramp needs at least one threshold")
    low = math.floor((min(thresholds.values()) - RAMP_MARGIN_MV) / RAMP_STEP_MV) * RAMP_STEP_MV
    high = math.ceil((max(thresholds.values()) + RAMP_MARGIN_MV) / RAMP_STEP_MV) * RAMP_STEP_MV
    values = list(numpy.arange(low, high + RAMP_STEP_MV / 2, RAMP_STEP_MV))
    shuffled = list(values)
    random.Random(seed).shuffle(shuffled)
    return [Cycle(float(v), "ramp") for v in values] + [Cycle(float(v), "shuffled") for v in shuffled]


def wrong(cycles, name, threshold_mv):
    """Ramp cycles that the core decides the wrong way, away from its threshold, and those judged."""
    judged = [cycle for cycle in cycles if cycle.purpose in ("ramp", "shuffled")
              and abs(cycle.input_mv - threshold_mv) >= WRONG_BAND_MV]
    return [cycle for cycle in judged if cycle.decisions[name] != (cycle.input_mv > threshold_mv)], len(judged)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def search_one(group_members, corner, group, target, run_dir, hold_ff=HOLD_FF, ngspice="ngspice",
               half_window_mv=SEARCH_HALF_MV):
    text, steps, window, vdd = search_deck(group_members, corner, group, target, hold_ff, half_window_mv)
    folder = Path(run_dir) / "search" / target.name
    try:
        cpu, _, log = ngspice_run.run(text, folder, "search", NetworkError, "network search", ngspice)
        found = parse_search(log.read_text(errors="replace"), steps, window, vdd, target.name, log)
    except NetworkError as error:
        return Search(failure=str(error)), 0.0
    return found, cpu


def run_sequence(group_members, corner, group, cycles, run_dir, hold_ff=HOLD_FF, ngspice="ngspice"):
    _, vdd, _ = CORNERS[corner]
    text = sequence_deck(group_members, corner, group, [cycle.input_mv for cycle in cycles], hold_ff)
    cpu, _, log = ngspice_run.run(text, run_dir, "sequence", NetworkError, "network sequence", ngspice)
    finished(log.read_text(errors="replace"), log)
    names = ["v(pin)", "v(inp)", "v(inn)"]
    for member in group_members:
        names += [f"v(outp_{member.name})", f"v(outn_{member.name})"]
    time, waves = read_waves(Path(run_dir) / "waves.txt", names)
    return judge(cycles, group_members, time, waves, vdd), cpu


@dataclass
class GroupRun:
    group: str
    corner: str
    searches: dict
    cycles: list = field(default_factory=list)
    cpu_s: float = 0.0
    failure: str = ""
    ideal: dict = field(default_factory=dict)     # core: threshold (mV) from ideal sources


def search_ideal(member, corner, run_dir, ngspice="ngspice"):
    """Threshold (mV) of one core of the group, alone on ideal input sources and an ideal clock."""
    window = (member.design_mv - SEARCH_HALF_MV + 0.5, member.design_mv + SEARCH_HALF_MV + 0.5)
    core = ideal.Core(member.name, member.netlist, window, member.cell)
    try:
        run = ideal.search([core], Path(run_dir) / "ideal" / member.name, corner, ngspice=ngspice)
    except ideal.SearchError as error:
        raise NetworkError(f"{member.name} from ideal sources: {error}") from None
    return run.results[member.name].threshold_mv, run.cpu_s


def gain(network_mv, ideal_mv):
    """Threshold on the network over the one from ideal sources; None near 0 mV."""
    if abs(ideal_mv) < GAIN_FLOOR_MV:
        return None
    return network_mv / ideal_mv


def measure(group, corner, netlist_dir, run_dir, jobs=2, hold_ff=HOLD_FF, ngspice="ngspice", with_ideal=False,
            half_window_mv=SEARCH_HALF_MV):
    run_dir = Path(run_dir) / f"{group}_{corner}"
    group_members = members(group, netlist_dir, run_dir)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda member: search_one(group_members, corner, group, member, run_dir,
                                                         hold_ff, ngspice, half_window_mv), group_members))
        alone = []
        if with_ideal:
            alone = list(pool.map(lambda member: search_ideal(member, corner, run_dir, ngspice), group_members))
    result = GroupRun(group, corner, {member.name: search for member, (search, _) in zip(group_members, found)},
                      cpu_s=sum(cpu for _, cpu in found) + sum(cpu for _, cpu in alone),
                      ideal={member.name: mv for member, (mv, _) in zip(group_members, alone)})
    failed = [f"{name}: {search.failure}" for name, search in result.searches.items() if search.failure]
    if failed:
        result.failure = "; ".join(failed)
        return result
    thresholds = {name: search.threshold_mv for name, search in result.searches.items()}
    cycles = delay_plan(thresholds) + ramp_plan(thresholds)
    try:
        result.cycles, cpu = run_sequence(group_members, corner, group, cycles, run_dir / "sequence", hold_ff,
                                          ngspice)
    except NetworkError as error:
        result.failure = str(error)
        return result
    result.cpu_s += cpu
    return result


def delays(result, name):
    """Delays (ns) of a core's timed cycles, None for each missed decision."""
    mine = [cycle for cycle in result.cycles if cycle.purpose == "delay" and cycle.core == name]
    if len(mine) != DELAY_CYCLES:
        raise NetworkError(f"{name}: {len(mine)} of {DELAY_CYCLES} delay cycles in the run")
    return [cycle.delay_ns for cycle in mine[1:]]


def report(result):
    rows = [f"{result.group} group at {result.corner}"]
    if result.failure:
        return rows + [f"  failed: {result.failure}"]
    rows.append(f"  {'core':<5} {'after +300':>10} {'after -300':>10} {'kept mV':>8} {'threshold':>9} "
                f"{'wrong':>9} {'delay ns':>9}" + (f" {'ideal':>9} {'gain':>6}" if result.ideal else ""))
    for name, search in result.searches.items():
        bad, judged = wrong(result.cycles, name, search.threshold_mv)
        timed = delays(result, name)
        missed = sum(value is None for value in timed)
        slowest = None if missed else max(timed)
        text = f"{missed} missed" if missed else f"{slowest:.3f}" + (" over" if slowest > DELAY_LIMIT_NS else "")
        edge = "  window edge" if search.at_edge() else ""
        alone = ""
        if result.ideal:
            if name not in result.ideal:
                raise NetworkError(f"{name}: no threshold from ideal sources")
            ratio = gain(search.threshold_mv, result.ideal[name])
            alone = f" {result.ideal[name]:9.1f} " + (f"{ratio:6.3f}" if ratio is not None else f"{'-':>6}")
        rows.append(f"  {name:<5} {search.after_high_mv:10.1f} {search.after_low_mv:10.1f} "
                    f"{search.kept_mv:8.1f} {search.threshold_mv:9.1f} {len(bad):>4}/{judged:<4} {text:>9}"
                    f"{alone}{edge}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.bank.network",
                                     description="Comparator groups on the shared sampling network.")
    parser.add_argument("netlists", type=Path, help="folder of extracted cmp_<name>.spice netlists")
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--corners", default=",".join(CORNER_LIST))
    parser.add_argument("--hold", type=float, default=HOLD_FF, help="hold capacitor on each pin, fF")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", type=Path, default=Path("build/bank/network"))
    parser.add_argument("--ideal", action="store_true",
                        help="also search each core alone from ideal sources and report the network's gain")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"network bench failed: unknown corner {unknown[0]}", file=sys.stderr)
        return 1
    if not args.hold > 0:
        print(f"network bench failed: hold capacitor {args.hold} fF must be positive", file=sys.stderr)
        return 1
    missed = 0
    for group in args.groups.split(","):
        for corner in corners:
            try:
                result = measure(group, corner, args.netlists, args.run, args.jobs, args.hold,
                                 with_ideal=args.ideal)
            except NetworkError as error:
                print(f"network bench failed: {error}", file=sys.stderr)
                return 1
            print("\n".join(report(result)), flush=True)
            missed += 1 if result.failure else 0
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

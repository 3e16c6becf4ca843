# ---------------------------------------------------------------------------
# clock.py  fine group clock chain and its one-tile copy
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import ngspice as ngspice_run
from benches.ngspice import MODELS
from benches.threshold import search
from benches.threshold.search import CORNERS

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# ---------------------------------------------------------------------------
# Fine group chain
# ---------------------------------------------------------------------------
# The chain drives the CLK pins of all seven fine tiles and their line. In
# idle the bank's clock is low and so is the chain's output, so every stage
# whose output is low in idle has its PMOS off with the supply across it and
# drawn at IDLE_PMOS_L_NM to hold its leakage to a few picoamperes.

TILES = 7

# Taken on the extracted stacked core rather than by the probe's rule: a
# stronger last stage sharpens both clock edges at the core, which widened the
# decision margin at ss_cold from 0.03 to 0.19 ns on one sized core for about
# 4 fJ more at ff_hot (Comparator Core Sizing).
CHAIN = (
    #  NMOS W    L    PMOS W    L       idle output
    (   2520,  150,    1680,  150),   # high
    (   3360,  150,    8400,  200),   # low
)

LINE_FF_PER_UM = 0.0824     # met2, 1.647 fF over the 20 um line case
PITCH_UM = 35.0             # tile and two trim sites

GRID_NM = 5
MIN_W_NM = 420
MIN_L_NM = 150
IDLE_PMOS_L_NM = 200

# ---------------------------------------------------------------------------
# Probe settings
# ---------------------------------------------------------------------------

DELAY_CORNER = "ss_cold"
ENERGY_CORNER = "ff_hot"
IDLE_CORNER = "ff_room"
DELAY_LIMIT_NS = 0.30
VCM = 0.90
PERIOD_NS = 4.0
EDGE_NS = 1.0
WIDTH_NS = 0.95
SLOPE_PS = 50
STEP_PS = 10
CYCLES = 3

# A three-stage chain inverts, so the probe drives it with its input inverted.
# It is measured for comparison but never chosen, because the bank's clock
# and CLK must both be low in idle.
CANDIDATES = {
    #  name          stages, (NMOS W, L, PMOS W, L) in nm
    "two_2u5":      ((1050, 150,  630, 150), (1050, 150, 2520, 200)),
    "two_3u4":      ((1260, 150,  840, 150), (1260, 150, 3360, 200)),
    "two_4u2":      ((1680, 150, 1050, 150), (1680, 150, 4200, 200)),
    "two_5u9":      ((2100, 150, 1470, 150), (2520, 150, 5880, 200)),
    "two_8u4":      ((2520, 150, 1680, 150), (3360, 150, 8400, 200)),
    "three_3u4":    (( 420, 150,  840, 200), (1260, 150,  840, 150), (1260, 150, 3360, 200)),
    "three_5u0":    (( 420, 150,  840, 200), (1680, 150, 1260, 150), (1680, 150, 5040, 200)),
    "three_6u7":    (( 630, 150, 1260, 200), (2100, 150, 1680, 150), (2520, 150, 6720, 200)),
}

TIMING_LINE = re.compile(r"^TIMING\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CHARGE_LINE = re.compile(r"^CHARGE\s+(\S+)\s*$")
LEAK_LINE = re.compile(r"^LEAK\s+(\S+)\s*$")


class ClockError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Chain table
# ---------------------------------------------------------------------------

def check(chain):
    """Refuse a chain table with a missing, garbled or off-grid entry, or an idle-off PMOS too short."""
    if not isinstance(chain, (tuple, list)) or not chain:
        raise ClockError("the clock chain has no stages")
    for number, stage in enumerate(chain, 1):
        if not isinstance(stage, (tuple, list)) or len(stage) != 4:
            raise ClockError(f"clock chain stage {number} is {stage!r}, not NMOS W, L and PMOS W, L in nm")
        for value in stage:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ClockError(f"clock chain stage {number}: {value!r} is not a whole number of nm")
        wn, ln, wp, lp = stage
        for kind, width, length in (("NMOS", wn, ln), ("PMOS", wp, lp)):
            if width < MIN_W_NM or length < MIN_L_NM:
                raise ClockError(f"clock chain stage {number}: {kind} {width}/{length} nm is below "
                                 f"{MIN_W_NM}/{MIN_L_NM} nm")
            if width % GRID_NM or length % GRID_NM:
                raise ClockError(f"clock chain stage {number}: {kind} {width}/{length} nm is off the "
                                 f"{GRID_NM} nm grid")
        if idle_low(chain, number) and lp < IDLE_PMOS_L_NM:
            raise ClockError(f"clock chain stage {number}: its PMOS is off in idle and must be at least "
                             f"{IDLE_PMOS_L_NM} nm long, not {lp} nm")
    return chain


def idle_low(chain, number):
    """True when stage number (from 1) has its output low in idle, with the chain's output low."""
    return (len(chain) - number) % 2 == 0


def inverts(chain):
    return len(chain) % 2 == 1


def um(nm):
    return f"{nm / 1000:g}"


def stage_lines(chain, name, source, output, supply, ground, m):
    """Inverters of the chain from source to output, internal nodes name_1, name_2 and so on."""
    lines = []
    node = source
    for number, (wn, ln, wp, lp) in enumerate(chain, 1):
        drain = output if number == len(chain) else f"{name.lower()}_{number}"
        lines += [
            f"X{name}N{number} {drain} {node} {ground} {ground} {NFET} W={um(wn)} L={um(ln)} nf=1 m={m!r}",
            f"X{name}P{number} {drain} {node} {supply} {supply} {PFET} W={um(wp)} L={um(lp)} nf=1 m={m!r}",
        ]
        node = drain
    return lines


def line_ff(pitch_um, tiles=1):
    if not pitch_um > 0:
        raise ClockError(f"tile pitch {pitch_um} um must be positive")
    return tiles * pitch_um * LINE_FF_PER_UM


def copy(index, vdd, source, output, pitch_um=PITCH_UM, chain=CHAIN, ground="vss"):
    """One tile's share of the chain on its own supply vck<index>, with one pitch of line at its output."""
    check(chain)
    if inverts(chain):
        raise ClockError(f"a chain of {len(chain)} stages inverts, so CLK would be high in idle")
    supply = f"vck{index}"
    return "\n".join([
        f"VCK{index}   {supply} 0 {vdd}",
        *stage_lines(chain, f"CH{index}", source, output, supply, ground, 1 / TILES),
        f"CLINE{index} {output} 0 {line_ff(pitch_um):.6g}f",
    ])


# ---------------------------------------------------------------------------
# Sizing probe
# ---------------------------------------------------------------------------

@dataclass
class Candidate:
    name: str
    chain: tuple
    delay_ns: float = None          # chain input to CLK rising, ss_cold
    fall_ns: float = None           # chain input to CLK falling, ss_cold
    energy_fj: float = None         # per tile per cycle, ff_hot
    leakage_pa: float = None        # whole chain in idle, ff_room
    failure: str = ""
    cpu_s: float = 0.0

    @property
    def stages(self):
        return len(self.chain)


def probe_deck(chain, netlist, cell, corner, pitch_um, cycles=CYCLES):
    section, vdd, temperature = CORNERS[corner]
    half = vdd / 2
    idle, active = (vdd, 0) if inverts(chain) else (0, vdd)
    into, out = ("fall", "rise") if inverts(chain) else ("rise", "fall")
    tiles = [f"XT{k} vdd vss clk cm cm outp{k} outn{k} {cell}" for k in range(1, TILES + 1)]
    start, stop = PERIOD_NS, cycles * PERIOD_NS
    measures = []
    for cycle in range(1, cycles):
        window = f"from={cycle * PERIOD_NS:g}n to={(cycle + 1) * PERIOD_NS:g}n"
        measures += [
            f"meas tran tin_{cycle} when v(in)={half:g} {into}=1 {window}",
            f"meas tran tclk_{cycle} when v(clk)={half:g} rise=1 {window}",
            f"meas tran tback_{cycle} when v(in)={half:g} {out}=1 {window}",
            f"meas tran tdown_{cycle} when v(clk)={half:g} fall=1 {window}",
            f"echo TIMING {cycle} $&tin_{cycle} $&tclk_{cycle} $&tback_{cycle} $&tdown_{cycle}",
        ]
    measures += [f"meas tran qchain integ i(vck) from={start:g}n to={stop:g}n", "echo CHARGE $&qchain"]
    return "\n".join([
        f"* fine clock chain probe  {len(chain)} stages at {corner}, VDD {vdd} V",
        f".lib {MODELS} {section}",
        f".temp {temperature}",
        f".include {Path(netlist).resolve()}",
        "",
        "VSS  vss 0 0",
        f"VDD  vdd 0 {vdd}",
        f"VCK  vck 0 {vdd}",
        f"VCM  cm 0 {VCM}",
        f"VIN  in 0 PULSE({idle} {active} {EDGE_NS}n {SLOPE_PS}p {SLOPE_PS}p {WIDTH_NS}n {PERIOD_NS}n)",
        *stage_lines(chain, "CH", "in", "clk", "vck", "vss", 1),
        f"CLINE clk 0 {line_ff(pitch_um, TILES):.6g}f",
        *tiles,
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop:g}n",
        *measures,
        "echo DONE",
        ".endc",
        ".end",
    ]) + "\n"


def idle_deck(chain, netlist, cell, pitch_um):
    section, vdd, temperature = CORNERS[IDLE_CORNER]
    idle = vdd if inverts(chain) else 0
    tiles = [f"XT{k} vdd vss clk cm cm outp{k} outn{k} {cell}" for k in range(1, TILES + 1)]
    return "\n".join([
        f"* fine clock chain probe  {len(chain)} stages idle at {IDLE_CORNER}, VDD {vdd} V",
        f".lib {MODELS} {section}",
        f".temp {temperature}",
        f".include {Path(netlist).resolve()}",
        "",
        "VSS  vss 0 0",
        f"VDD  vdd 0 {vdd}",
        f"VCK  vck 0 {vdd}",
        f"VCM  cm 0 {VCM}",
        f"VIN  in 0 {idle}",
        *stage_lines(chain, "CH", "in", "clk", "vck", "vss", 1),
        f"CLINE clk 0 {line_ff(pitch_um, TILES):.6g}f",
        *tiles,
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "op",
        "let leak = i(vck)",
        "echo LEAK $&leak",
        "echo DONE",
        ".endc",
        ".end",
    ]) + "\n"


def value(text, line, log_path):
    try:
        return float(text)
    except ValueError:
        raise ClockError(f"cannot parse probe line {line!r} in {log_path}") from None


def finished(text, log_path):
    lines = text.splitlines()
    if "DONE" not in (line.strip() for line in lines):
        raise ClockError(f"ngspice did not finish the probe, see {log_path}")
    errors = [line.strip() for line in lines if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise ClockError(f"ngspice reported: {errors[0]} (see {log_path})")
    return lines


def parse_timing(text, cycles, log_path):
    """Worst delays (ns) from the chain input to CLK rising and falling, and supply charge (C)."""
    rising, falling, charge = {}, {}, None
    for line in finished(text, log_path):
        if line.startswith("TIMING"):
            match = TIMING_LINE.match(line)
            if not match:
                raise ClockError(f"cannot parse probe line {line!r} in {log_path}")
            cycle = int(match.group(1))
            into, clk, back, down = (value(word, line, log_path) * 1e9 for word in match.groups()[1:])
            if not into < clk or not back < down:
                raise ClockError(f"cycle {cycle}: CLK does not follow the chain input ({line!r})")
            rising[cycle], falling[cycle] = clk - into, down - back
        elif line.startswith("CHARGE"):
            match = CHARGE_LINE.match(line)
            if not match:
                raise ClockError(f"cannot parse probe line {line!r} in {log_path}")
            charge = value(match.group(1), line, log_path)
    missing = [cycle for cycle in range(1, cycles) if cycle not in rising]
    if missing:
        raise ClockError(f"timing of cycles {missing} missing from {log_path}")
    if charge is None:
        raise ClockError(f"supply charge missing from {log_path}")
    return max(rising.values()), max(falling.values()), charge


def parse_idle(text, log_path):
    for line in finished(text, log_path):
        if line.startswith("LEAK"):
            match = LEAK_LINE.match(line)
            if not match:
                raise ClockError(f"cannot parse probe line {line!r} in {log_path}")
            return value(match.group(1), line, log_path)
    raise ClockError(f"idle current missing from {log_path}")


def measure(candidate, netlist, cell, pitch_um, run_dir, cycles=CYCLES, ngspice="ngspice"):
    """Delay at ss_cold, energy per tile at ff_hot and idle leakage of one candidate chain."""
    run_dir = Path(run_dir) / candidate.name
    try:
        check(candidate.chain)
        for corner in (DELAY_CORNER, ENERGY_CORNER):
            text = probe_deck(candidate.chain, netlist, cell, corner, pitch_um, cycles)
            cpu, _, log = ngspice_run.run(text, run_dir / corner, "clock", ClockError, "clock chain probe", ngspice)
            candidate.cpu_s += cpu
            rise, fall, charge = parse_timing(log.read_text(errors="replace"), cycles, log)
            if corner == DELAY_CORNER:
                candidate.delay_ns, candidate.fall_ns = rise, fall
            else:
                vdd = CORNERS[corner][1]
                candidate.energy_fj = -charge * vdd / (cycles - 1) / TILES * 1e15
                if not candidate.energy_fj > 0:
                    raise ClockError(f"chain energy is {candidate.energy_fj:.3g} fJ, not positive")
        text = idle_deck(candidate.chain, netlist, cell, pitch_um)
        cpu, _, log = ngspice_run.run(text, run_dir / IDLE_CORNER, "idle", ClockError, "clock chain probe", ngspice)
        candidate.cpu_s += cpu
        candidate.leakage_pa = -parse_idle(log.read_text(errors="replace"), log) * 1e12
    except ClockError as error:
        candidate.failure = str(error)
    return candidate


def meets(candidate, limit_ns=DELAY_LIMIT_NS):
    return (not candidate.failure and not inverts(candidate.chain) and candidate.delay_ns is not None
            and candidate.delay_ns <= limit_ns and candidate.energy_fj is not None)


def choose(candidates, limit_ns=DELAY_LIMIT_NS):
    """The non-inverting candidate of least energy per tile that meets the delay limit."""
    timely = [candidate for candidate in candidates if meets(candidate, limit_ns)]
    if not timely:
        raise ClockError(f"no non-inverting chain meets {limit_ns} ns at {DELAY_CORNER}")
    return min(timely, key=lambda candidate: candidate.energy_fj)


def table(candidates):
    rows = [f"{'chain':<11} {'stages':>6} {'last P um':>9} {'rise ns':>8} {'fall ns':>8} "
            f"{'fJ/tile':>8} {'idle pA':>8}"]
    for candidate in candidates:
        head = f"{candidate.name:<11} {candidate.stages:>6} {candidate.chain[-1][2] / 1000:9.2f}"
        if candidate.failure:
            rows.append(f"{head} failed: {candidate.failure}")
            continue
        note = "  inverts" if inverts(candidate.chain) else ""
        rows.append(f"{head} {candidate.delay_ns:8.3f} {candidate.fall_ns:8.3f} {candidate.energy_fj:8.1f} "
                    f"{candidate.leakage_pa:8.1f}{note}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.clock",
                                     description="Sizing probe of the fine group clock chain.")
    parser.add_argument("--netlist", type=Path, required=True, help="core netlist whose CLK pin is the load")
    parser.add_argument("--pitch-um", type=float, default=PITCH_UM)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles, the first one discarded")
    parser.add_argument("--run", type=Path, default=Path("build/core/clock"))
    args = parser.parse_args(argv)

    try:
        cell = search.subcircuit_name(args.netlist)
        line_ff(args.pitch_um)
        if args.cycles < 2:
            raise ClockError(f"{args.cycles} cycles are too few, at least 2 are needed")
    except (ClockError, search.SearchError) as error:
        print(f"clock probe failed: {error}", file=sys.stderr)
        return 1

    candidates = [Candidate(name, chain) for name, chain in CANDIDATES.items()]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda candidate: measure(candidate, args.netlist, cell, args.pitch_um, args.run, args.cycles),
                      candidates))

    print(f"{TILES} tiles of {cell}, {args.pitch_um:g} um pitch, {line_ff(args.pitch_um):.3f} fF of line a tile")
    print(f"delay at {DELAY_CORNER} (chain input to CLK at 50%), energy per tile per cycle at {ENERGY_CORNER}, "
          f"idle leakage of the chain at {IDLE_CORNER}")
    print("\n".join(table(candidates)))
    print(f"cpu {sum(candidate.cpu_s for candidate in candidates):.1f} s in {3 * len(candidates)} ngspice runs")
    try:
        chosen = choose(candidates)
    except ClockError as error:
        print(f"clock probe failed: {error}", file=sys.stderr)
        return 1
    print(f"chosen {chosen.name}: {chosen.delay_ns:.3f} ns, {chosen.energy_fj:.1f} fJ a tile")
    return 1 if any(candidate.failure for candidate in candidates) else 0


if __name__ == "__main__":
    sys.exit(main())

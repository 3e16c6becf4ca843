# ---------------------------------------------------------------------------
# memory.py  small decisions right after large opposite ones
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import ngspice as ngspice_run
from benches.core import clock, loads
from benches.ngspice import MODELS
from benches.threshold import search
from benches.threshold.search import CORNERS

PERIOD_NS = 4.0
EDGE_NS = 1.0           # chain input rises this long after each cycle starts
WIDTH_NS = 0.95
SLOPE_PS = 50
VCM = 0.90
LOAD_FF = 5.0
# Each small input follows a large one of the other sign, so a core that
# keeps its last decision gets every small input wrong. The first cycle
# only sets a state.
LARGE_MV = 400.0
SMALL_MV = 0.5


def sequence(small_mv=SMALL_MV, large_mv=LARGE_MV):
    return (-large_mv, small_mv, large_mv, -small_mv, -large_mv, small_mv, large_mv, -small_mv)


SEQUENCE_MV = sequence()
READ_NS = 3.6           # into each cycle, after the decision and before the inputs move
HALF_WINDOW_MV = 40.0

READ = re.compile(r"^out(\d+)\s*=\s*(\S+)", re.MULTILINE)


class ProbeError(RuntimeError):
    pass


@dataclass
class Result:
    corner: str
    threshold_mv: float
    inputs: tuple           # mV about the threshold
    decided: tuple          # True where OUTP is high

    @property
    def expected(self):
        return tuple(value > 0 for value in self.inputs)

    @property
    def wrong(self):
        """Cycles whose decision does not follow the input."""
        return [k for k, (got, want) in enumerate(zip(self.decided, self.expected)) if got != want]


def pwl(values, vcm, sign):
    points = [f"0 {vcm + sign * values[0] / 2000:.6f}"]
    for k, value in enumerate(values):
        level = vcm + sign * value / 2000
        start, end = k * PERIOD_NS + 0.1, (k + 1) * PERIOD_NS
        points += [f"{start:.2f}n {level:.6f}", f"{end:.2f}n {level:.6f}"]
    return "PWL(" + " ".join(points) + ")"


def deck(netlist, cell, corner, threshold_mv, sequence=SEQUENCE_MV, pitch_um=clock.PITCH_UM):
    if corner not in CORNERS:
        raise ProbeError(f"unknown corner {corner!r}")
    section, vdd, temperature = CORNERS[corner]
    values = [threshold_mv + value for value in sequence]
    reads = "\n".join(f"meas tran out{k} find v(outp) at={k * PERIOD_NS + READ_NS:.2f}n"
                      for k in range(len(values)))
    return "\n".join([
        f"* memory probe  {cell} at {corner}, VDD {vdd} V",
        f".lib {MODELS} {section}",
        f".temp {temperature}",
        f".include {Path(netlist).resolve()}",
        "VSS   vss 0 0",
        f"VDD   vdd 0 {vdd}",
        f"VPHI  phi 0 PULSE(0 {vdd} {EDGE_NS}n {SLOPE_PS}p {SLOPE_PS}p {WIDTH_NS}n {PERIOD_NS}n)",
        clock.copy(0, vdd, "phi", "clk", pitch_um),
        f"VINP  inp 0 {pwl(values, VCM, 1)}",
        f"VINN  inn 0 {pwl(values, VCM, -1)}",
        f"XCORE vdd vss clk inp inn outp outn {cell}",
        f"CLP   outp 0 {LOAD_FF}f",
        f"CLN   outn 0 {LOAD_FF}f",
        ".options klu",
        ".control",
        "set num_threads=1",
        f"tran 5p {len(values) * PERIOD_NS:.1f}n",
        reads,
        "echo DONE",
        ".endc",
        ".end",
        "",
    ])


def parse(text, count, vdd, log_path):
    if "DONE" not in (line.strip() for line in text.splitlines()):
        raise ProbeError(f"ngspice did not finish the memory probe, see {log_path}")
    found = {}
    for index, value in READ.findall(text):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise ProbeError(f"cannot parse read {index} ({value!r}) in {log_path}") from None
    if sorted(found) != list(range(count)):
        raise ProbeError(f"{len(found)} of {count} decisions read from {log_path}")
    # an output between the rails has not decided, which is no decision at all
    middle = [k for k, value in found.items() if 0.1 * vdd < value < 0.9 * vdd]
    if middle:
        raise ProbeError(f"OUTP sits between the rails in cycle {middle[0]} ({found[middle[0]]:.3f} V), "
                          f"see {log_path}")
    return tuple(found[k] > vdd / 2 for k in range(count))


def probe(netlist, run_dir, corner, trim_ff, sequence=SEQUENCE_MV):
    """Decisions about the core's own threshold, found by a search at the same corner."""
    run_dir = Path(run_dir)
    path, cell = loads.loaded(netlist, run_dir / "loaded", trim_ff, {"xp": 0.0, "xn": 0.0})
    try:
        found = search.search([search.Core("core", path, (-HALF_WINDOW_MV - 0.5, HALF_WINDOW_MV - 0.5), cell)],
                              run_dir / "search", corner)
    except search.SearchError as error:
        raise ProbeError(str(error)) from None
    threshold = found.results["core"].threshold_mv
    text = deck(path, cell, corner, threshold, sequence)
    _, _, log = ngspice_run.run(text, run_dir / "memory", "memory", ProbeError, "memory probe")
    decided = parse(log.read_text(errors="replace"), len(sequence), CORNERS[corner][1], log)
    return Result(corner, threshold, tuple(sequence), decided)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.memory",
                                     description="Decisions 0.5 mV either side of a core's threshold, "
                                                 "each right after a 400 mV input of the other sign.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--trim", type=float, default=3.4, help="fF of trim stand-in on xp and xn")
    parser.add_argument("--small", type=float, default=SMALL_MV, help="mV of the small inputs")
    parser.add_argument("--run", type=Path, default=Path("build/core/memory"))
    args = parser.parse_args(argv)
    status = 0
    for corner in args.corners.split(","):
        try:
            result = probe(args.netlist, args.run / corner, corner, args.trim, sequence(args.small))
        except (ProbeError, loads.LoadError) as error:
            print(f"{corner}: memory probe failed: {error}", file=sys.stderr)
            status = 1
            continue
        marks = " ".join(f"{value:+g}:{'H' if got else 'L'}" for value, got in zip(result.inputs, result.decided))
        verdict = "every decision follows its input" if not result.wrong else \
            f"cycles {', '.join(map(str, result.wrong))} keep the last decision"
        print(f"{corner}: threshold {result.threshold_mv:.2f} mV; {marks}; {verdict}")
        status = status or (1 if result.wrong else 0)
    return status


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# extracted_budget.py  energy and delay budget of an extracted core
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import characterise, clock, loads
from benches.core.budget import over
from benches.threshold import search

# ---------------------------------------------------------------------------
# Budget of the plan (energy at ff_hot in fJ, delay at ss_cold in ns)
# ---------------------------------------------------------------------------
# Each pull-up that draws from VDD is given to the group of the net it
# charges. The clock group is the bench's copy of the group clock chain,
# whose supply is apart from the core's.

NET_GROUPS = {
    "integration":  ("xp", "xn"),
    "regeneration": ("rn", "rp"),
    "output":       ("s", "r", "sp1", "sp2", "a", "b", "OUTP", "OUTN"),
}
ENERGY_BUDGET_FJ = {
    "integration":   55.0,
    "regeneration":  20.0,
    "output":        35.0,
    "clock":         50.0,
}
ENERGY_TARGET_FJ = 160.0
DELAY_BUDGET_NS = {
    "clock":         0.30,      # chain copy and its line
    "core":          0.65,      # CLK to the decision
    "output latch":  0.30,      # decision to OUTP
}
DELAY_TARGET_NS = 1.25
# The supplies' charge and the groups' may differ by the charge through
# coupling to VDD and the wells, which must stay small.
AGREEMENT = 0.10
# First node of the output stage to rise with a decision, for each sense
DECISION_NODES = (("s", "r"), ("a", "b"))

AMMETER = re.compile(r"^AMM\s+(vam\d+)\s+(\S+)\s*$")
STAGE = re.compile(r"^STAGE\s+(\d+)((?:\s+\S+){4})\s*$")


class BudgetError(RuntimeError):
    pass


@dataclass
class Budget:
    label: str
    corner: str
    energy_fj: float
    groups: dict = field(default_factory=dict)      # group: fJ
    rest_fj: float = 0.0
    stages: dict = field(default_factory=dict)      # stage: ns, of the slowest cycle
    delay_ns: float = None                          # chain input to OUTP, slowest cycle
    decision_margin_ns: float = None                # CLK fall less decision, least over cycles


# ---------------------------------------------------------------------------
# Instrumented netlist
# ---------------------------------------------------------------------------

def nets_of(lines, head, end):
    found = set()
    for line in lines[head + 1:end]:
        words = line.split()
        if words and words[0][0] in "XxCcMm":
            found.update(word for word in words[1:5] if "=" not in word)
    return found


def decision_nodes(nets):
    """The output stage's first rising node for a high and for a low decision."""
    for pair in DECISION_NODES:
        if set(pair) <= nets:
            return pair
    raise BudgetError(f"the core has no output latch nodes {' or '.join('/'.join(p) for p in DECISION_NODES)}")


def instrument(netlist, directory, trim_ff):
    """Bench copy with the trim stand-in and a zero-volt ammeter in the VDD lead of every pull-up.

    Returns the path, the cell, the ammeter of each pull-up with its group,
    and the two decision nodes.
    """
    wiring = {net: 0.0 for net in ("xp", "xn")}
    path, cell = loads.loaded(netlist, directory, trim_ff, wiring, suffix="_budget")
    lines = path.read_text().splitlines()
    head = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    ports = lines[head].split()[2:]
    if "VDD" not in ports:
        raise BudgetError(f"{netlist}: the subcircuit has no VDD port")
    group_of = {net: group for group, nets in NET_GROUPS.items() for net in nets}

    owner = {}
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if head < index < end and words and words[0][0] in "Xx" and len(words) > 5 and "VDD" in (words[1], words[3]):
            if "pfet" not in words[5]:
                raise BudgetError(f"{netlist}: {words[0]} ({words[5]}) has a source or drain on VDD")
            other = words[3] if words[1] == "VDD" else words[1]
            if other == "VDD":
                out.append(line)
                continue
            if other not in group_of:
                raise BudgetError(f"{netlist}: {words[0]} charges {other}, which is in no node group")
            ammeter = f"vam{len(owner)}"
            words[1 if words[1] == "VDD" else 3] = f"lead{len(owner)}"
            out.append(f"{ammeter} VDD lead{len(owner)} 0")
            owner[ammeter] = group_of[other]
            line = " ".join(words)
        out.append(line)
    missing = [group for group in NET_GROUPS if group not in owner.values()]
    if missing:
        raise BudgetError(f"{netlist}: no pull-up charges the {', '.join(missing)} nodes")
    path.write_text("\n".join(out) + "\n")
    return path, cell, owner, decision_nodes(nets_of(lines, head, end))


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def extra_measures(core, owner, nodes, vdd, cycles):
    half = vdd / 2
    start, end = characterise.cycle_window(1)[0], characterise.cycle_window(cycles - 1)[1]
    lines = []
    for ammeter in owner:
        lines += [f"meas tran q_{ammeter} integ i(v.xcore0.{ammeter}) from={start:g}n to={end:g}n",
                  f"echo AMM {ammeter} $&q_{ammeter}"]
    for cycle in range(1, cycles):
        edge = characterise.expected_edge(core, cycle)
        low, high = characterise.cycle_window(cycle)
        window = f"from={low:g}n to={high:g}n"
        decision = nodes[0] if edge == "rise" else nodes[1]
        lines += [
            f"meas tran txp_{cycle} when v(xcore0.xp)={half:g} fall=1 {window}",
            f"meas tran txn_{cycle} when v(xcore0.xn)={half:g} fall=1 {window}",
            f"meas tran tdec_{cycle} when v(xcore0.{decision})={half:g} rise=1 {window}",
            f"meas tran tfall_{cycle} when v(clk0)={half:g} fall=1 {window}",
            f"echo STAGE {cycle} $&txp_{cycle} $&txn_{cycle} $&tdec_{cycle} $&tfall_{cycle}",
        ]
    return lines


def parse(text, owner, cycles, vdd, log_path):
    """Group energies (fJ per decision) and crossings (ns) of each counted cycle."""
    charge = {}
    crossings = {}
    for line in text.splitlines():
        if line.startswith("AMM"):
            match = AMMETER.match(line)
            if not match:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}")
            try:
                charge[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}") from None
        elif line.startswith("STAGE"):
            match = STAGE.match(line)
            if not match:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}")
            try:
                crossings[int(match.group(1))] = [float(word) * 1e9 for word in match.group(2).split()]
            except ValueError:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}") from None
    groups = {group: 0.0 for group in NET_GROUPS}
    for ammeter, group in owner.items():
        if ammeter not in charge:
            raise BudgetError(f"charge of {ammeter} missing from {log_path}")
        groups[group] += charge[ammeter] * vdd / (cycles - 1) * 1e15
    missing = [cycle for cycle in range(1, cycles) if cycle not in crossings]
    if missing:
        raise BudgetError(f"stage crossings of cycle {missing[0]} missing from {log_path}")
    return groups, crossings


def stage_times(chain_ns, clock_ns, xp_ns, xn_ns, decision_ns, output_ns):
    """Stages of one cycle, which sum to the delay from the chain's input to OUTP."""
    points = [chain_ns, clock_ns, min(xp_ns, xn_ns), decision_ns, output_ns]
    if any(later < earlier for earlier, later in zip(points, points[1:])):
        raise BudgetError(f"stage crossings out of order: chain {chain_ns:.3f}, CLK {clock_ns:.3f}, integration "
                          f"{points[2]:.3f}, decision {decision_ns:.3f}, OUTP {output_ns:.3f} ns")
    return {"clock": clock_ns - chain_ns, "integration": points[2] - clock_ns,
            "regeneration": decision_ns - points[2], "output latch": output_ns - decision_ns}


def assemble(result, groups, crossings, edges, corner):
    """Budget from characterise's result, the group energies and each cycle's crossings."""
    energy = result.energy_fj
    groups = dict(groups, clock=result.clock_fj)
    rest = energy - sum(groups.values())
    if abs(rest) > AGREEMENT * energy:
        raise BudgetError(f"{result.label}: node groups draw {sum(groups.values()):.1f} fJ, the supplies "
                          f"{energy:.1f} fJ, more than {AGREEMENT:.0%} apart")
    found = Budget(result.label, corner, energy, groups, rest)
    delays, margins = {}, []
    for cycle, (chain, clock_rise, output) in edges.items():
        xp, xn, decision, clock_fall = crossings[cycle]
        stages = stage_times(chain, clock_rise, xp, xn, decision, output)
        delays[cycle] = (output - chain, stages)
        margins.append(clock_fall - decision)
    if not delays:
        raise BudgetError(f"{result.label}: no cycle with a decision")
    worst = max(delays, key=lambda cycle: delays[cycle][0])
    found.delay_ns, found.stages = delays[worst]
    found.decision_margin_ns = min(margins)
    return found


def edges_of(text, log_path):
    """Chain input, CLK and OUTP times (ns) of each counted cycle from characterise's lines."""
    clock_output, chain = {}, {}
    for line in text.splitlines():
        match = characterise.EDGE_LINE.match(line)
        if match and match.group(1) == "0":
            clock_output[int(match.group(2))] = (float(match.group(4)) * 1e9, float(match.group(5)) * 1e9)
        match = characterise.CHAIN_LINE.match(line)
        if match:
            chain[int(match.group(1))] = float(match.group(2)) * 1e9
    if set(chain) != set(clock_output) or not chain:
        raise BudgetError(f"chain and output edges do not pair up in {log_path}")
    return {cycle: (chain[cycle],) + clock_output[cycle] for cycle in clock_output}


def measure(netlist, threshold_mv, run_dir, corner, trim_ff, cycles=characterise.CYCLES, label=None,
            pitch_um=clock.PITCH_UM):
    """Energy by group and delay by stage of one extracted core about its threshold."""
    if corner not in search.CORNERS:
        raise BudgetError(f"unknown corner {corner!r}")
    run_dir = Path(run_dir)
    path, cell, owner, nodes = instrument(netlist, run_dir, trim_ff)
    label = label or Path(netlist).stem
    core = characterise.Core(label, path, threshold_mv, cell=cell)
    vdd = search.CORNERS[corner][1]
    extra = extra_measures(core, owner, nodes, vdd, cycles)
    try:
        run = characterise.characterise([core], run_dir, corner, cycles, extra=extra, pitch_um=pitch_um)
    except characterise.CharacteriseError as error:
        raise BudgetError(str(error)) from None
    text = run.log.read_text(errors="replace")
    groups, crossings = parse(text, owner, cycles, vdd, run.log)
    return assemble(run.results[label], groups, crossings, edges_of(text, run.log), corner)


# ---------------------------------------------------------------------------
# Budget table
# ---------------------------------------------------------------------------

def energy_rows(found):
    """(row, budget, measured) of the energy table, with the total last."""
    rows = [(group, ENERGY_BUDGET_FJ[group], found.groups[group]) for group in ENERGY_BUDGET_FJ]
    rows.append(("coupling and wells", None, found.rest_fj))
    rows.append(("core with its clock share", ENERGY_TARGET_FJ, found.energy_fj))
    return rows


def delay_rows(found):
    stages = found.stages
    return [
        ("clock", DELAY_BUDGET_NS["clock"], stages["clock"]),
        ("integration", None, stages["integration"]),
        ("regeneration", None, stages["regeneration"]),
        ("core", DELAY_BUDGET_NS["core"], stages["integration"] + stages["regeneration"]),
        ("output latch", DELAY_BUDGET_NS["output latch"], stages["output latch"]),
        ("total", DELAY_TARGET_NS, found.delay_ns),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.extracted_budget",
                                     description="Energy by node group and delay by stage of an extracted core "
                                                 "against the plan's budget.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--threshold", type=float, default=0.0, help="mV, about which the input alternates")
    parser.add_argument("--corner", default="ff_hot", choices=sorted(search.CORNERS))
    parser.add_argument("--trim", type=float, default=3.4, help="fF of trim stand-in on xp and xn")
    parser.add_argument("--pitch-um", type=float, default=clock.PITCH_UM, help="tile pitch of the clock line")
    parser.add_argument("--run", type=Path, default=Path("build/core/extracted_budget"))
    args = parser.parse_args(argv)
    try:
        found = measure(args.netlist, args.threshold, args.run, args.corner, args.trim, pitch_um=args.pitch_um)
    except (BudgetError, loads.LoadError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print(f"{found.label} at {found.corner}")
    for name, limit, value in energy_rows(found):
        print(f"  {name:<26} {'' if limit is None else f'{limit:6.1f}':>6} {value:8.1f} fJ")
    for name, limit, value in delay_rows(found):
        print(f"  {name:<26} {'' if limit is None else f'{limit:6.2f}':>6} {value:8.3f} ns")
    print(f"  decision {found.decision_margin_ns:.3f} ns before CLK falls")
    return 0


if __name__ == "__main__":
    sys.exit(main())

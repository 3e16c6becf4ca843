# ---------------------------------------------------------------------------
# budget.py  energy by node group and delay by stage of one core
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches.core import characterise, clock, loads
from benches.threshold import cores as kinds
from benches.threshold import search

# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------
# Energy at ff_hot (fJ per decision) by the pull-up devices of each node group.
# The output group carries the 5 fF loads. The clock group is the bench's copy
# of the group clock chain plus the core's own clock buffer, which only the
# older cores have (OWN_CLOCK, both devices or neither).

GROUPS = {
    "integration":  ("MRX1", "MRX2"),
    "regeneration": ("MLP1", "MLP2", "MRL1", "MRL2"),
    "output":       ("MBP1", "MBP2", "MSP1A", "MSP2A", "MOP1", "MOP2"),
    "clock":        ("MCK1P", "MCK2P"),
}

# Output group of each latch kind, GROUPS holding the NOR latch's
OUTPUT = {
    "nor":   GROUPS["output"],
    "nand":  ("MSPA1", "MSPA2", "MSPB1", "MSPB2", "MOP1", "MOP2"),
}

OWN_CLOCK = GROUPS["clock"]

ENERGY_BUDGET_FJ = {
    "integration":  100.0,
    "regeneration":  30.0,
    "output":        15.0,
    "clock":         25.0,
}
ENERGY_TARGET_FJ = 175.0
ENERGY_CORNER = "ff_hot"

# Delay at ss_cold (ns) by stage, split at the 50% crossings of CLK, clki, the
# first integration node to fall, the decision (s or r after the buffers of a
# NOR latch, a or b of a NAND latch) and OUTP. A core without a clki net
# drives its tail from CLK, so its clock buffer stage is zero and the chain
# copy's delay stands apart as clock_path_ns.
STAGES = ("clock buffer", "integration", "regeneration", "output latch")
DELAY_BUDGET_NS = {
    "clock buffer":  0.30,
    "core":          0.70,
    "output latch":  0.25,
}
DELAY_TARGET_NS = 1.2
DELAY_CORNERS = ("ss_cold", "ss_hot")

# The supplies' own charge and the charge of the groups may differ by the
# charge through gates and wells, which must stay small.
AGREEMENT = 0.10

AMMETER = re.compile(r"^AMM\s+(\d+)\s+(\w+)\s+(\S+)\s*$")
STAGE = re.compile(r"^STAGE\s+(\d+)\s+(\d+)((?:\s+\S+){5})\s*$")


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
    delay_ns: float = None
    decision_margin_ns: float = None                # clock fall minus decision, least over cycles
    clock_path_ns: float = None                     # chain copy's input to CLK, slowest cycle

    @property
    def group_sum_fj(self):
        return sum(self.groups.values())


# ---------------------------------------------------------------------------
# Instrumented netlist
# ---------------------------------------------------------------------------

def node_groups(kind):
    """Pull-ups of each node group for a core with the given output latch."""
    if kind not in OUTPUT:
        raise BudgetError(f"no node groups for a {kind!r} output latch, known: {', '.join(OUTPUT)}")
    return dict(GROUPS, output=OUTPUT[kind])


def group_of(device):
    for kind in OUTPUT:
        for group, devices in node_groups(kind).items():
            if device in devices:
                return group
    raise BudgetError(f"{device} is in no node group")


def latch_of(netlist):
    try:
        return kinds.latch(netlist)
    except kinds.KindError as error:
        raise BudgetError(str(error)) from None


def instrument(netlist, directory, trim_ff=loads.SWEEP_TRIM_FF, wiring=None):
    """Loaded bench copy with a zero-volt ammeter in the VDD lead of every pull-up.

    Without a wiring table the core takes the allowances of its own kind.
    """
    try:
        latch = kinds.latch(netlist)
        wiring = kinds.wiring(netlist) if wiring is None else wiring
    except kinds.KindError as error:
        raise BudgetError(str(error)) from None
    path, cell = loads.loaded(netlist, directory, trim_ff, wiring, suffix="_budget")
    lines = path.read_text().splitlines()
    head = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    ports = lines[head].split()[2:]
    supply = next((port for port in ports if port.upper() == "VDD"), None)
    if supply is None:
        raise BudgetError(f"{netlist}: the subcircuit has no VDD port")

    owner = {device: group for group, devices in node_groups(latch.kind).items() for device in devices}
    found = set()
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if index > head and words and words[0][0] in "Xx" and len(words) > 5:
            device = words[0][1:].upper()
            if supply in words[1:4:2]:
                if device not in owner:
                    raise BudgetError(f"{netlist}: {words[0]} draws from VDD but is in no node group")
                lead = f"vdd_{device.lower()}"
                words[1] = lead if words[1] == supply else words[1]
                words[3] = lead if words[3] == supply else words[3]
                out.append(f"VAM_{device} {supply} {lead} 0")
                found.add(device)
                line = " ".join(words)
        out.append(line)
    own = found & set(OWN_CLOCK)
    if own and own != set(OWN_CLOCK):
        raise BudgetError(f"{netlist}: the core's clock buffer has {', '.join(sorted(own))} but lacks "
                          f"{', '.join(sorted(set(OWN_CLOCK) - own))}")
    absent = sorted(set(owner) - found - set(OWN_CLOCK))
    if absent:
        raise BudgetError(f"{netlist}: pull-ups {', '.join(absent)} of the node groups are missing")
    path.write_text("\n".join(out) + "\n")
    return path, cell, sorted(found)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def has_net(netlist, net):
    """True when a device or capacitor line of the netlist connects to net."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read netlist {netlist}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XxMmCc" and net in (word.lower() for word in words[1:5]):
            return True
    return False


def extra_measures(cores, devices, vdd, cycles):
    half = vdd / 2
    start, end = characterise.cycle_window(1)[0], characterise.cycle_window(cycles - 1)[1]
    lines = []
    for i, core in enumerate(cores):
        clki = f"xcore{i}.clki" if has_net(core.netlist, "clki") else f"clk{i}"
        latch = latch_of(core.netlist)
        for device in devices[i]:
            name = f"qam_{i}_{device.lower()}"
            lines += [f"meas tran {name} integ i(v.xcore{i}.vam_{device.lower()}) from={start:g}n to={end:g}n",
                      f"echo AMM {i} {device} $&{name}"]
        for cycle in range(1, cycles):
            edge = characterise.expected_edge(core, cycle)
            if edge is None:
                continue
            low, high = characterise.cycle_window(cycle)
            window = f"from={low:g}n to={high:g}n"
            decision = latch.rise if edge == "rise" else latch.fall
            tag = f"{i}_{cycle}"
            lines += [
                f"meas tran tclki_{tag} when v({clki})={half:g} rise=1 {window}",
                f"meas tran txp_{tag} when v(xcore{i}.xp)={half:g} fall=1 {window}",
                f"meas tran txn_{tag} when v(xcore{i}.xn)={half:g} fall=1 {window}",
                f"meas tran tdec_{tag} when v(xcore{i}.{decision})={half:g} rise=1 {window}",
                f"meas tran tfall_{tag} when v(clk{i})={half:g} fall=1 {window}",
                f"echo STAGE {i} {cycle} $&tclki_{tag} $&txp_{tag} $&txn_{tag} $&tdec_{tag} $&tfall_{tag}",
            ]
    return lines


def stage_times(clock_ns, clki_ns, xp_ns, xn_ns, decision_ns, output_ns):
    """Stage delays of one cycle, which sum to the clock-to-output delay."""
    integrated = min(xp_ns, xn_ns)
    points = [clock_ns, clki_ns, integrated, decision_ns, output_ns]
    if any(later < earlier for earlier, later in zip(points, points[1:])):
        raise BudgetError(f"stage crossings out of order: CLK {clock_ns:.3f}, clki {clki_ns:.3f}, "
                          f"integration {integrated:.3f}, decision {decision_ns:.3f}, OUTP {output_ns:.3f} ns")
    return dict(zip(STAGES, (b - a for a, b in zip(points, points[1:]))))


def parse(text, cores, devices, cycles, vdd, log_path):
    """Group energies and stage delays from a run that characterise has already parsed."""
    charge = {}
    crossings = {}
    edges = {}
    for line in text.splitlines():
        if line.startswith("EDGE"):
            match = characterise.EDGE_LINE.match(line)
            if match:
                index, cycle, _, clock, output = match.groups()
                edges[(int(index), int(cycle))] = (float(clock) * 1e9, float(output) * 1e9)
        elif line.startswith("AMM"):
            match = AMMETER.match(line)
            if not match:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}")
            try:
                charge[(int(match.group(1)), match.group(2))] = float(match.group(3))
            except ValueError:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}") from None
        elif line.startswith("STAGE"):
            match = STAGE.match(line)
            if not match:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}")
            try:
                values = [float(word) * 1e9 for word in match.group(3).split()]
            except ValueError:
                raise BudgetError(f"cannot parse bench line {line!r} in {log_path}") from None
            crossings[(int(match.group(1)), int(match.group(2)))] = values

    counted = cycles - 1
    found = {}
    for i, core in enumerate(cores):
        groups = {group: 0.0 for group in GROUPS}
        for device in devices[i]:
            if (i, device) not in charge:
                raise BudgetError(f"{core.label}: charge of {device} missing from {log_path}")
            # the ammeter carries the pull-up current from its + terminal at VDD
            groups[group_of(device)] += charge[(i, device)] * vdd / counted * 1e15
        cycles_found = {}
        for cycle in range(1, cycles):
            if characterise.expected_edge(core, cycle) is None:
                continue
            if (i, cycle) not in crossings or (i, cycle) not in edges:
                raise BudgetError(f"{core.label}: stage crossings of cycle {cycle} missing from {log_path}")
            cycles_found[cycle] = edges[(i, cycle)] + tuple(crossings[(i, cycle)])
        found[i] = (groups, cycles_found)
    return found


def budget(netlist, threshold_mv, run_dir, corner, trim_ff=loads.SWEEP_TRIM_FF, wiring=None,
           overdrive_mv=characterise.OVERDRIVE_MV, cycles=characterise.CYCLES, label=None,
           ngspice="ngspice", pitch_um=clock.PITCH_UM):
    """Energy by group and delay by stage of one core with its load allowances."""
    run_dir = Path(run_dir)
    path, cell, devices = instrument(netlist, run_dir, trim_ff, wiring)
    label = label or Path(netlist).stem
    core = characterise.Core(label, path, threshold_mv, overdrive_mv, cell=cell)
    vdd = search.CORNERS[corner][1] if corner in search.CORNERS else None
    if vdd is None:
        raise BudgetError(f"unknown corner {corner!r}")
    extra = extra_measures([core], [devices], vdd, cycles)
    try:
        run = characterise.characterise([core], run_dir, corner, cycles, extra=extra, ngspice=ngspice,
                                        pitch_um=pitch_um)
    except characterise.CharacteriseError as error:
        raise BudgetError(str(error)) from None
    text = run.log.read_text(errors="replace")
    groups, crossings = parse(text, [core], [devices], cycles, vdd, run.log)[0]
    return assemble(run.results[label], corner, groups, crossings, run.log)


def assemble(result, corner, groups, crossings, log_path):
    """Budget of one core from its characterisation result, group energies and crossings."""
    energy = result.energy_fj
    groups = dict(groups)
    groups["clock"] = groups.get("clock", 0.0) + result.clock_fj
    rest = energy - sum(groups.values())
    if abs(rest) > AGREEMENT * energy:
        raise BudgetError(f"{result.label}: node groups draw {sum(groups.values()):.1f} fJ, the supplies "
                          f"{energy:.1f} fJ, more than {AGREEMENT:.0%} apart (see {log_path})")
    found = Budget(result.label, corner, energy, groups, rest)

    delays = {}
    margins = []
    for cycle in sorted(crossings):
        clock, output, clki, xp, xn, decision, clock_fall = crossings[cycle]
        stages = stage_times(clock, clki, xp, xn, decision, output)
        delays[cycle] = (output - clock, stages)
        margins.append(clock_fall - decision)
    if not delays:
        raise BudgetError(f"{result.label}: no cycle with a decision, no stage delays")
    worst = max(delays, key=lambda cycle: delays[cycle][0])
    found.delay_ns, found.stages = delays[worst]
    found.decision_margin_ns = min(margins)
    found.clock_path_ns = result.clock_path_ns
    return found


# ---------------------------------------------------------------------------
# Budget table
# ---------------------------------------------------------------------------

def energy_rows(found):
    """(row, budget, measured) of the energy table, with the total last."""
    rows = [(group, ENERGY_BUDGET_FJ[group], found.groups[group]) for group in GROUPS]
    rows.append(("gates and wells", None, found.rest_fj))
    rows.append(("total", ENERGY_TARGET_FJ, found.energy_fj))
    return rows


def delay_rows(found):
    stages = found.stages
    return [
        ("clock buffer", DELAY_BUDGET_NS["clock buffer"], stages["clock buffer"]),
        ("integration", None, stages["integration"]),
        ("regeneration", None, stages["regeneration"]),
        ("core", DELAY_BUDGET_NS["core"], stages["integration"] + stages["regeneration"]),
        ("output latch", DELAY_BUDGET_NS["output latch"], stages["output latch"]),
        ("total", DELAY_TARGET_NS, found.delay_ns),
    ]


def over(rows):
    """Rows whose measured figure lies above their budget."""
    return [name for name, limit, value in rows if limit is not None and value > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.budget",
                                     description="Energy by node group and delay by stage of one core.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--threshold", type=float, default=0.0, help="mV, about which the input alternates")
    parser.add_argument("--corner", default=ENERGY_CORNER, choices=sorted(search.CORNERS))
    parser.add_argument("--trim", type=float, default=loads.SWEEP_TRIM_FF, help="fF of trim load on each integration node")
    parser.add_argument("--pitch-um", type=float, default=clock.PITCH_UM, help="tile pitch of the clock line")
    parser.add_argument("--run", type=Path, default=Path("build/core/budget"))
    args = parser.parse_args(argv)
    try:
        found = budget(args.netlist, args.threshold, args.run, args.corner, args.trim, pitch_um=args.pitch_um)
    except (BudgetError, loads.LoadError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print(f"{found.label} at {found.corner}")
    for name, limit, value in energy_rows(found):
        print(f"  {name:<16} {'' if limit is None else f'{limit:6.1f}':>6} {value:8.1f} fJ")
    for name, limit, value in delay_rows(found):
        print(f"  {name:<16} {'' if limit is None else f'{limit:6.2f}':>6} {value:8.3f} ns")
    print(f"  decision {found.decision_margin_ns:.3f} ns before CLK falls")
    if found.clock_path_ns is not None:
        print(f"  chain copy input to CLK {found.clock_path_ns:.3f} ns, not in the rows above")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# cores.py  core netlists and core kinds for the benches
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from benches.core import loads
from benches.ngspice import logical_lines
from blocks import cmpbank
from oriel.compiler import core, stacked
from oriel.netlist import spice

GENERATOR = "benches.threshold.cores"


def schematic(name, unbalance, form=cmpbank.FORM):
    """Schematic netlist text of one core in the compact floorplan."""
    return spice.subcircuit(core.core(name, cmpbank.SIZES, unbalance, form).circuit(), GENERATOR)


def stacked_schematic(name, unbalance, form=cmpbank.FORM):
    """Schematic netlist text of one core in the tail form of the stacked floorplan."""
    placement = stacked.StackedCore(name, cmpbank.STACKED_SIZES, cmpbank.LATCH, unbalance, form)
    return spice.subcircuit(placement.circuit(), GENERATOR)


def write(directory, name, text):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.spice"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Core kinds
# ---------------------------------------------------------------------------
# The compact cores buffer CLK into clki and end in buffers and a NOR latch.
# The stacked cores drive the tail and resets from CLK and end in either that
# NOR latch or a NAND latch on rn and rp. The benches tell them apart by their
# net names, which an extraction keeps.

CLOCK_NETS = loads.CLOCK_NETS


@dataclass(frozen=True)
class Latch:
    kind: str
    high: str           # high while OUTP is high
    low: str
    rise: str           # first net past rn and rp to rise when OUTP rises
    fall: str           # the same when OUTP falls
    nets: tuple         # internal nets of the output stage


LATCHES = (
    #      kind    high  low   rise  fall  nets
    Latch("nor",  "q",  "qb", "s",  "r",  ("s", "r", "q", "qb", "sp1", "sp2")),
    Latch("nand", "a",  "b",  "a",  "b",  ("a", "b", "na", "nb")),
)


class KindError(ValueError):
    pass


def nets(netlist):
    """Lower-case nets of the devices and capacitors in a netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise KindError(f"cannot read netlist {netlist}: {error.strerror}") from None
    lines = logical_lines(text)
    found = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind in "xm":
            found.update(word.lower() for word in words[1:5] if "=" not in word)
        elif kind == "c":
            found.update(word.lower() for word in words[1:3])
    return found


def latch(netlist):
    """Output latch of a core, from the latch nets that its netlist holds."""
    present = nets(netlist)
    matches = [found for found in LATCHES if {found.high, found.low} <= present]
    if len(matches) != 1:
        known = ", ".join(f"{found.high} and {found.low}" for found in LATCHES)
        held = "both" if matches else "neither"
        raise KindError(f"{netlist}: the core holds {held} of the latch pairs {known}, so its output "
                        f"latch is not known")
    return matches[0]


def has_clock_buffer(netlist):
    return bool(nets(netlist) & set(CLOCK_NETS))


def has_drain_switches(netlist):
    """True for the drain form, whose pair drains dp and dn replace the tail node."""
    present = nets(netlist)
    return {"dp", "dn"} <= present and "tail" not in present


def wiring(netlist, table=None):
    """Allowance table for a core's own kind.

    Nets of the other latch, of the clock buffer on a core without one, and
    the tail node on a core of the drain form, are left out. Every net of the
    core's own kind stays, so that a bench copy still refuses a core that
    lacks one of them.
    """
    table = {**loads.WIRING_FF, **loads.NAND_WIRING_FF} if table is None else table
    own = latch(netlist)
    other = {net for found in LATCHES if found is not own for net in found.nets} - set(own.nets)
    if not has_clock_buffer(netlist):
        other |= set(CLOCK_NETS)
    if has_drain_switches(netlist):
        other.add("tail")
    return {net: value for net, value in table.items() if net not in other}

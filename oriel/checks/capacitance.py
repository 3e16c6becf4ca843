# ---------------------------------------------------------------------------
# capacitance.py  wiring capacitance of extracted netlists
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

# ---------------------------------------------------------------------------
# Net classes
# ---------------------------------------------------------------------------
# Signoff merges the substrate into VSS. A cell that nothing taps keeps its
# substrate as untied_substrate, tied to node 0, so both count as ground.

GROUND = ("vss", "untied_substrate", "0")
SUPPLY = "vdd"

ZERO = Decimal(0)
FEMTO = Decimal("1e15")
SCALES = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "": Decimal(1), "m": Decimal("1e-3"), "mil": Decimal("25.4e-6"), "u": Decimal("1e-6"),
    "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15"), "a": Decimal("1e-18"),
}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$", re.IGNORECASE)


class CapacitanceError(RuntimeError):
    pass


@dataclass
class Net:
    name: str
    ground: Decimal = ZERO                              # fF
    supply: Decimal = ZERO                              # fF
    coupling: dict = field(default_factory=dict)        # other net: fF

    @property
    def ground_ff(self):
        return float(self.ground)

    @property
    def supply_ff(self):
        return float(self.supply)

    @property
    def other_ff(self):
        return float(sum(self.coupling.values(), ZERO))

    @property
    def total_ff(self):
        return float(self.ground + self.supply + sum(self.coupling.values(), ZERO))

    @property
    def partner(self):
        """Other net with the largest coupling, as (name, fF), or None."""
        if not self.coupling:
            return None
        name = max(sorted(self.coupling, key=str.lower), key=lambda other: self.coupling[other])
        return name, float(self.coupling[name])


@dataclass
class Extraction:
    path: Path
    cell: str
    ports: list
    nets: dict                                          # lower-case name: Net
    wiring: Decimal = ZERO                              # fF, every capacitor
    capacitors: int = 0

    @property
    def wiring_ff(self):
        return float(self.wiring)

    def net(self, name):
        try:
            return self.nets[name.lower()]
        except KeyError:
            raise CapacitanceError(f"{self.path}: no net {name!r} in {self.cell}") from None

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def femtofarads(text):
    """SPICE value in farads, with an optional scale suffix, as exact fF."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"value {text!r} is not a number")
    value = Decimal(match.group(1)) * SCALES[(match.group(2) or "").lower()] * FEMTO
    if value < 0:
        raise ValueError(f"value {text!r} is negative")
    return value


def statements(text, path):
    """Logical lines with their first line numbers, continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CapacitanceError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1].extend(stripped[1:].split())
            continue
        joined.append((number, stripped.split()))
    return joined


def terminals(words):
    """Nets of a device or source line: the words ahead of its model or value."""
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    kind = words[0][0].lower()
    if kind == "x":
        return positional[:-1]
    if kind == "m":
        return positional[:4]
    if kind in "rldvi":
        return positional[:2]
    return []


def read(path):
    """Wiring capacitance of each net of a flat extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CapacitanceError(f"cannot read netlist {path}: {error.strerror}") from None

    cell, ports, nets = None, [], {}
    opened = closed = False
    wiring, count = ZERO, 0

    def touch(name):
        return nets.setdefault(name.lower(), Net(name))

    for number, words in statements(text, path):
        where = f"{path}:{number}"
        head = words[0].lower()

        # subcircuit cards
        if head == ".subckt":
            if opened and not closed:
                raise CapacitanceError(f"{where}: .subckt inside subcircuit {cell}")
            if opened:
                raise CapacitanceError(f"{where}: a second subcircuit, the netlist must hold one flat cell")
            if len(words) < 2:
                raise CapacitanceError(f"{where}: .subckt with no name")
            cell, ports, opened = words[1], words[2:], True
            for port in ports:
                touch(port)
            continue
        if head == ".ends":
            if not opened or closed:
                raise CapacitanceError(f"{where}: .ends with no open subcircuit")
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise CapacitanceError(f"{where}: .ends {words[1]} closes subcircuit {cell}")
            closed = True
            continue
        inside = opened and not closed

        # capacitors
        if head.startswith("c"):
            if not inside:
                raise CapacitanceError(f"{where}: capacitor {words[0]} outside the subcircuit")
            if len(words) != 4:
                raise CapacitanceError(f"{where}: capacitor {words[0]} is not 'name net net value'")
            _, first, second, value = words
            try:
                value = femtofarads(value)
            except ValueError as error:
                raise CapacitanceError(f"{where}: capacitor {words[0]}: {error}") from None
            if first.lower() == second.lower():
                raise CapacitanceError(f"{where}: capacitor {words[0]} has net {first} on both ends")
            for one, other in ((touch(first), touch(second)), (touch(second), touch(first))):
                if other.name.lower() in GROUND:
                    one.ground += value
                elif other.name.lower() == SUPPLY:
                    one.supply += value
                else:
                    one.coupling[other.name] = one.coupling.get(other.name, ZERO) + value
            wiring += value
            count += 1
            continue

        # nets of other elements
        if inside and not head.startswith("."):
            for name in terminals(words):
                if name != "0":
                    touch(name)

    if not opened:
        raise CapacitanceError(f"{path}: no subcircuit")
    if not closed:
        raise CapacitanceError(f"{path}: subcircuit {cell} is not closed by .ends")
    return Extraction(path, cell, ports, nets, wiring, count)

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def ordered(extraction):
    """Nets in port order, then the internal nets by name."""
    ports = [extraction.net(port) for port in extraction.ports]
    named = {net.name.lower() for net in ports}
    inner = [net for key, net in sorted(extraction.nets.items()) if key not in named]
    return ports + inner


def table(extraction, names=None):
    nets = ordered(extraction) if not names else [extraction.net(name) for name in names]
    width = max([len("net")] + [len(net.name) for net in nets])
    rows = [f"{'net':<{width}}  {'to VSS fF':>10} {'to VDD fF':>10} {'to others fF':>13} {'total fF':>10}"
            f"  largest other"]
    for net in nets:
        partner = net.partner
        shown = "-" if partner is None else f"{partner[0]} {partner[1]:.3f} fF"
        rows.append(f"{net.name:<{width}}  {net.ground_ff:10.3f} {net.supply_ff:10.3f} {net.other_ff:13.3f} "
                    f"{net.total_ff:10.3f}  {shown}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oriel.checks.capacitance",
                                     description="Wiring capacitance of each net of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--nets", nargs="+", metavar="NET", help="only these nets, in this order")
    args = parser.parse_args(argv)

    try:
        extraction = read(args.netlist)
        rows = table(extraction, args.nets)
    except CapacitanceError as error:
        print(f"capacitance check failed: {error}", file=sys.stderr)
        return 1

    print(f"{extraction.cell}: {extraction.capacitors} capacitors in {extraction.path}")
    print("\n".join(rows))
    print(f"wiring capacitance of {extraction.cell}: {extraction.wiring_ff:.5f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

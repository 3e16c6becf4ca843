# ---------------------------------------------------------------------------
# loads.py  wiring and trim load allowances of the core benches
# ---------------------------------------------------------------------------

import re
from pathlib import Path

# ---------------------------------------------------------------------------
# Allowance table (fF to ground on each internal net of one core)
# ---------------------------------------------------------------------------
# The compact tile must extract to these figures or less. The trim load is
# the constant load that both trim arrays put on each integration node at
# mid-scale; it comes from the trim-sensitivity probe (benches.core.trim).

WIRING_FF = {
    #  net      fF
    "xp":      1.5,
    "xn":      1.5,
    "rp":      1.5,
    "rn":      1.5,
    "clki":    3.0,
    "clkb":    1.0,
    "tail":    1.0,
    "s":       1.0,
    "r":       1.0,
    "q":       1.0,
    "qb":      1.0,
    "sp1":     1.0,
    "sp2":     1.0,
}

TRIM_FF = 9.0
TRIM_NETS = ("xp", "xn")

INTEGRATION = ("xp", "xn")
REGENERATION = ("rp", "rn")


class LoadError(RuntimeError):
    pass


def allowances(trim_ff=TRIM_FF, wiring=None):
    """Capacitance (fF) on each internal net: wiring plus, on xp and xn, the trim load."""
    wiring = WIRING_FF if wiring is None else wiring
    if trim_ff < 0:
        raise LoadError(f"trim load {trim_ff} fF is negative")
    loads = {}
    for net, value in wiring.items():
        if not value >= 0:
            raise LoadError(f"wiring allowance of {net} is {value} fF, not a capacitance")
        loads[net] = value
    for net in TRIM_NETS:
        loads[net] = loads.get(net, 0.0) + trim_ff
    return loads


def loaded(netlist, directory, trim_ff=TRIM_FF, wiring=None, suffix="_loaded"):
    """Bench copy of a core netlist with the allowances inside its subcircuit.

    The copy's subcircuit is renamed with suffix, so that the view and its
    loaded copy can share a deck. Every net of the table must be in the core.
    """
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise LoadError(f"cannot read netlist {netlist}: {error.strerror}") from None
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    ends = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise LoadError(f"{netlist} must hold exactly one .subckt and its .ends")
    head, end = heads[0], ends[0]
    words = lines[head].split()
    if len(words) < 3:
        raise LoadError(f"{netlist}: .subckt line has no ports")
    cell = words[1]
    ports = {word.lower() for word in words[2:]}

    nets = set()
    for line in lines[head + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        for word in words[1:]:
            if "=" in word:
                break
            nets.add(word.lower())
    loads = allowances(trim_ff, wiring)
    missing = [net for net in loads if net.lower() not in nets]
    if missing:
        raise LoadError(f"{netlist}: nets {', '.join(missing)} of the allowance table are not in {cell}")
    clashing = [net for net in loads if net.lower() in ports]
    if clashing:
        raise LoadError(f"{netlist}: allowance nets {', '.join(clashing)} are ports of {cell}")

    name = cell + suffix
    added = ["* load allowances of benches.core.loads"]
    added += [f"CALLOW_{net} {net} VSS {value:g}f" for net, value in loads.items() if value > 0]
    body = lines[:head] + [re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", lines[head],
                                  flags=re.IGNORECASE)]
    body += lines[head + 1:end] + added + lines[end:]

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{netlist.stem}{suffix}.spice"
    path.write_text("\n".join(body) + "\n")
    return path, name

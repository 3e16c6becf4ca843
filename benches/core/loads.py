# ---------------------------------------------------------------------------
# loads.py  wiring and trim load allowances of the core benches
# ---------------------------------------------------------------------------

import re
from pathlib import Path

# ---------------------------------------------------------------------------
# Allowance table (fF to ground on each internal net of one core)
# ---------------------------------------------------------------------------
# The compact tile must extract to these figures or less.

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

# Nets of the NAND output latch of the stacked core, which the compact tile
# does not have
NAND_WIRING_FF = {
    #  net      fF
    "a":       1.0,
    "b":       1.0,
    "na":      1.0,
    "nb":      1.0,
}

TRIM_NETS = ("xp", "xn")
# Nets of the compact core's own clock buffer, which the stacked core does not have
CLOCK_NETS = ("clki", "clkb")

# ---------------------------------------------------------------------------
# Trim load (fF on each integration node)
# ---------------------------------------------------------------------------
# Half the constant sum of both trim arrays, which each integration node
# carries at mid-scale, from the trim-sensitivity bench (benches.core.trim
# --extracted) on each extracted stacked core at the range it needs at
# ss_cold. The sizing sweep runs every variant at one load.

SWEEP_TRIM_FF = 9.0

TRIM_FF = {
    #  core   fF      range mV
    "c0":   10.33,  # 179.7
    "c1":    3.58,  #  35.8
    "c2":    9.07,  # 162.5
    "f0":    9.06,  #  85.8
    "f1":    7.51,  #  74.1
    "f2":    5.95,  #  58.0
    "f3":    3.58,  #  35.8
    "f4":    4.96,  #  48.7
    "f5":    7.60,  #  74.5
    "f6":    9.57,  #  88.9
}


def trim_ff(name):
    if name not in TRIM_FF:
        raise LoadError(f"no comparator {name!r} in the trim load table")
    value = TRIM_FF[name]
    if value is None:
        raise LoadError(f"{name}: no trim load is set")
    return value

# ---------------------------------------------------------------------------
# Trim range each core needs at ss_cold (mV either side of its threshold)
# ---------------------------------------------------------------------------
# The range covers the core's largest departure from its design threshold
# over the trim corners, the folding-gain error (9.4 mV on f0 and f6, in
# proportion on the inner fine cores), four offset sigmas and the
# specification's 8 mV trim headroom.

FOLD_ERROR_MV = 9.4
HEADROOM_MV = 8.0
SIGMAS = 4


def fold_error_mv(name):
    """Folding-gain error of a core: none for coarse cores, 9.4 mV on f0 and f6."""
    if name.startswith("c") and name[1:].isdigit():
        return 0.0
    if name.startswith("f") and name[1:].isdigit() and 0 <= int(name[1:]) <= 6:
        return FOLD_ERROR_MV * abs(int(name[1:]) - 3) / 3
    raise LoadError(f"no comparator {name!r} in the bank")


def needed_range_mv(name, departure_mv, sigma_mv):
    """Trim range either side that a core needs, from its corner departure and offset sigma."""
    for label, value in (("corner departure", departure_mv), ("offset sigma", sigma_mv)):
        if not value >= 0:
            raise LoadError(f"{name}: {label} {value} mV must be a magnitude")
    return departure_mv + fold_error_mv(name) + SIGMAS * sigma_mv + HEADROOM_MV

INTEGRATION = ("xp", "xn")
REGENERATION = ("rp", "rn")


class LoadError(RuntimeError):
    pass


def allowances(trim_ff=SWEEP_TRIM_FF, wiring=None):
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


def loaded(netlist, directory, trim_ff=SWEEP_TRIM_FF, wiring=None, suffix="_loaded"):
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

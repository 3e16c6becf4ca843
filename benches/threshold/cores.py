# ---------------------------------------------------------------------------
# cores.py  core netlists for threshold benches and probes
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from blocks import cmpbank
from oriel.compiler import core
from oriel.netlist import spice

GENERATOR = "benches.threshold.cores"
class NetlistEditError(ValueError):
    pass


def schematic(name, unbalance):
    """Schematic netlist text of one core, as oriel.compiler.build writes it."""
    return spice.subcircuit(core.core(name, cmpbank.SIZES, unbalance).circuit(), GENERATOR)


def mu_gate_on_common_mode(text, fingers=1):
    """Drive the gates of Mu and its dummy from (INP + INN) / 2 instead of VDD.

    Probe only. An ideal behavioural source gives the common mode, so the
    inputs carry no extra load.
    """
    edited, count = re.subn(r"^(XMUD? \S+ )VDD( \S+ VSS .* m=)1$", rf"\1vcmu\g<2>{fingers}", text, flags=re.M)
    if count != 2:
        raise NetlistEditError(f"expected Mu and its dummy with gates on VDD, found {count}")
    name = re.search(r"^\.ends (\S+)", edited, flags=re.M)
    if not name:
        raise NetlistEditError("netlist has no .ends line")
    return edited.replace(name.group(0), f"BCM vcmu 0 V=(V(INP)+V(INN))/2\n{name.group(0)}")


def write(directory, name, text):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.spice"
    path.write_text(text)
    return path

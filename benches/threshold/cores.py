# ---------------------------------------------------------------------------
# cores.py  core netlists for threshold benches and probes
# ---------------------------------------------------------------------------

from pathlib import Path

from blocks import cmpbank
from oriel.compiler import core
from oriel.netlist import spice

GENERATOR = "benches.threshold.cores"


def schematic(name, unbalance, form=cmpbank.FORM):
    """Schematic netlist text of one core, as blocks.build writes it."""
    return spice.subcircuit(core.core(name, cmpbank.SIZES, unbalance, form).circuit(), GENERATOR)


def write(directory, name, text):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.spice"
    path.write_text(text)
    return path

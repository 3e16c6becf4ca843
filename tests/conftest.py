# ---------------------------------------------------------------------------
# conftest.py  shared helpers of the unit tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from benches.threshold import cores
from blocks import build, cmpbank
from oriel.netlist import spice

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views" / "netlist"

# Output stage of the stacked floorplan before its NAND latch, which the bank
# table no longer holds
NOR_SIZES = {
    #  role           w      l
    "buffer_n":    ( 420,  200),
    "buffer_p":    ( 420,  200),
    "nor_n_in":    ( 420,  150),
    "nor_n_cross": ( 420,  200),
    "nor_p_in":    ( 420,  150),
    "nor_p_cross": ( 420,  200),
}


@pytest.fixture(scope="session")
def extracted():
    """Path of a core's netlist extracted by signoff from build/gds."""
    def make(cell):
        if shutil.which("signoff") is None:
            pytest.fail("signoff not found on PATH, no extracted netlist can be made")
        if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            pytest.fail(f"build/gds/{cell}.gds is missing, run make build first")
        result = subprocess.run(["signoff", "extract", "signoff/cmpbank.toml", cell], cwd=ROOT,
                                capture_output=True, text=True)
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        if result.returncode != 0 or not netlist.is_file():
            pytest.fail(f"signoff extract {cell} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return netlist
    return make


@pytest.fixture(scope="session")
def core_kinds(tmp_path_factory):
    """0 mV core netlist of each kind, by kind.

    compact is c1 in the compact floorplan, with its own clock buffer and the
    NOR latch. stacked_nor is c1 in the tail form of the stacked floorplan
    with the NOR latch. stacked_nand is the committed view of c1, in the drain
    form. The cells are named apart, so that one deck can hold all three.
    """
    folder = tmp_path_factory.mktemp("kinds")
    nor = build.stacked_core("cmp_nor", dict(cmpbank.STACKED_SIZES, **NOR_SIZES), "nor")
    return {
        "compact": cores.write(folder, "cmp_compact", cores.schematic("cmp_compact", None)),
        "stacked_nor": cores.write(folder, "cmp_nor", spice.subcircuit(nor.circuit(), "tests.conftest")),
        "stacked_nand": VIEWS / "cmp_c1.spice",
    }


@pytest.fixture(scope="session")
def tail_c1(tmp_path_factory):
    """c1 in the tail form with the NAND latch, which the bank no longer takes."""
    placement = build.stacked_core("cmp_c1", cmpbank.STACKED_SIZES, clock="tail")
    return cores.write(tmp_path_factory.mktemp("tail"), "cmp_c1",
                       spice.subcircuit(placement.circuit(), "tests.conftest"))

# ---------------------------------------------------------------------------
# conftest.py  shared helpers of the unit tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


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

# ---------------------------------------------------------------------------
# test_core_memory.py  decisions that do not follow the last one
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.threshold import cores
from benches.threshold import search

PERIOD_NS = 4.0
START_NS = 1.5
# Each small input follows a large one of the other sign, so a core that keeps
# its last decision gets every small input wrong.
SEQUENCE_MV = [20.0, -1.0, -20.0, 1.0, 20.0, -0.5, -20.0, 0.5]


def deck(netlist, cell, inputs):
    plus, minus = [], []
    for index, value in enumerate(inputs):
        start, end = index * PERIOD_NS + 0.1, (index + 1) * PERIOD_NS
        plus += [f"{start:.2f}n {0.9 + value / 2000:.6f}", f"{end:.2f}n {0.9 + value / 2000:.6f}"]
        minus += [f"{start:.2f}n {0.9 - value / 2000:.6f}", f"{end:.2f}n {0.9 - value / 2000:.6f}"]
    reads = "\n".join(f"meas tran out{index} find v(outp) at={index * PERIOD_NS + START_NS + 2.0:.2f}n"
                      for index in range(len(inputs)))
    return f"""* memory probe of {cell}
.lib {search.MODELS} tt
.include {netlist}
.options klu
VDD  vdd 0 1.8
VSS  vss 0 0
VCLK clk 0 PULSE(0 1.8 {START_NS}n 50p 50p 0.95n {PERIOD_NS}n)
VINP inp 0 PWL(0 {0.9 + inputs[0] / 2000:.6f} {' '.join(plus)})
VINN inn 0 PWL(0 {0.9 - inputs[0] / 2000:.6f} {' '.join(minus)})
XCORE vdd vss clk inp inn outp outn {cell}
CLP outp 0 5f
CLN outn 0 5f
.control
set num_threads=1
tran 2p {len(inputs) * PERIOD_NS:.1f}n
{reads}
echo DONE
.endc
.end
"""


def decisions(netlist, cell, inputs, run):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH, the memory probe cannot run")
    run.mkdir(parents=True, exist_ok=True)
    (run / "memory.sp").write_text(deck(netlist, cell, inputs))
    result = subprocess.run(["ngspice", "-b", "memory.sp"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or "DONE" not in result.stdout:
        pytest.fail(f"ngspice failed on the memory probe:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    found = dict(re.findall(r"^out(\d+)\s*=\s*(\S+)", result.stdout, re.M))
    if len(found) != len(inputs):
        pytest.fail(f"{len(found)} of {len(inputs)} decisions read from ngspice")
    return [float(found[str(index)]) > 0.9 for index in range(len(inputs))]


def follows_input(netlist, cell, run):
    """Decisions about the core's own threshold, found by a search from a fresh start."""
    found = search.search([search.Core("core", netlist, (-60.5, 59.5))], run / "search")
    centre = found.results["core"].threshold_mv
    decided = decisions(netlist, cell, [centre + value for value in SEQUENCE_MV], run / "memory")
    return decided, [value > 0 for value in SEQUENCE_MV], centre


def test_schematic_c1_follows_its_input(tmp_path):
    netlist = cores.write(tmp_path, "cmp_c1", cores.schematic("cmp_c1", None))
    decided, expected, centre = follows_input(netlist, "cmp_c1", tmp_path)
    assert decided == expected, f"threshold {centre:.2f} mV"


def test_each_small_input_opposes_the_large_one_before_it():
    pairs = list(zip(SEQUENCE_MV[0::2], SEQUENCE_MV[1::2]))
    assert all((large > 0) != (small > 0) and abs(small) < abs(large) for large, small in pairs)


# ---------------------------------------------------------------------------
# Extracted core
# ---------------------------------------------------------------------------

def test_extracted_c1_follows_its_input(tmp_path, extracted):
    decided, expected, centre = follows_input(extracted("cmp_c1"), "cmp_c1", tmp_path)
    assert decided == expected, f"threshold {centre:.2f} mV"

# ---------------------------------------------------------------------------
# ngspice.py  one-thread ngspice run of a bench deck
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def logical_lines(text):
    """Lines of a SPICE text with each '+' continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def run(text, run_dir, name, error, purpose, ngspice="ngspice"):
    """Write the deck NAME.sp into run_dir, run it and return (cpu seconds, deck, log).

    Every way the run can fail raises error, an exception class of the bench.
    """
    executable = shutil.which(ngspice)
    if executable is None:
        raise error(f"{ngspice} not found on PATH, the {purpose} cannot run")
    if not MODELS.is_file():
        raise error(f"model library {MODELS} is missing")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(text)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")

    # wait4 gives this child's own CPU time, also when runs go side by side
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen([executable, "-b", deck_path.name], cwd=run_dir, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)

    if code < 0:
        raise error(f"ngspice was killed by signal {-code}, see {log_path}")
    if code != 0:
        raise error(f"ngspice stopped with status {code}, see {log_path}")
    return usage.ru_utime + usage.ru_stime, deck_path, log_path

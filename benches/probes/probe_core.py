# ---------------------------------------------------------------------------
# probe_core.py  cmp_c1 copy with internal nodes as ports
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
NETLIST = ROOT / "build" / "probes" / "netlist"
RUNS = ROOT / "build" / "probes" / "runs"

INTERNAL = ["xp", "xn", "rn", "rp", "clki", "tail"]
PARAMETERS = ["gm", "gds", "gmbs", "id", "vgs", "vds", "vbs", "vth", "vdsat"]
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


def devices(text):
    """Instance name, terminals and model of every transistor in a core netlist."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5] in MODELS:
            found.append((fields[0].lower(), fields[1:5], fields[5]))
    return found


def probe_copy(cell):
    """The cell with its internal nodes brought out, renamed <cell>_probe."""
    text = (NETLIST / f"{cell}.spice").read_text()
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    if header is None:
        raise SystemExit(f"no .subckt {cell} in {NETLIST / (cell + '.spice')}")
    ports = header.group(1).split()
    text = text.replace(header.group(0), f".subckt {cell}_probe {' '.join(ports + INTERNAL)}")
    text = text.replace(f".ends {cell}", f".ends {cell}_probe")
    return text


def save_list(cell, instance="xcore"):
    """A .save card for the operating-point values of every transistor."""
    text = (NETLIST / f"{cell}.spice").read_text()
    lines = [".save time " + " ".join(f"v({instance}.{node})" for node in INTERNAL[:5])]
    for name, _, model in devices(text):
        vectors = [f"@m.{instance}.{name}.m{model}[{parameter}]" for parameter in PARAMETERS]
        lines.append(".save " + " ".join(vectors))
    return "\n".join(lines) + "\n"


def ngspice(deck):
    """Run one deck in batch mode from this folder, returning its log text."""
    log = RUNS / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=HERE, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise SystemExit(f"{deck} failed with status {status}, see {log}")
    errors = [line for line in text.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise SystemExit(f"{deck}: {errors[0].strip()} (see {log})")
    return text


def results(text, deck, expected):
    """The `result key value ...` lines echoed by a deck, as dictionaries."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["result"]:
            if len(fields) % 2 == 0:
                raise SystemExit(f"{deck}: result line not understood: {line}")
            rows.append({key: value for key, value in zip(fields[1::2], fields[2::2])})
    if len(rows) != expected:
        raise SystemExit(f"{deck}: {len(rows)} results, expected {expected}")
    return rows


def main(cell="cmp_c1"):
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / f"{cell}_probe.spice").write_text(probe_copy(cell))
    (RUNS / f"{cell}_saves.inc").write_text(save_list(cell))
    print(f"wrote {RUNS / (cell + '_probe.spice')} and {cell}_saves.inc")


if __name__ == "__main__":
    main(*sys.argv[1:])

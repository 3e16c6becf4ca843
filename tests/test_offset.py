# ---------------------------------------------------------------------------
# test_offset.py  fixed-seed offset Monte Carlo of comparator cores
# ---------------------------------------------------------------------------

import re
import stat
import statistics
import sys
from pathlib import Path

import pytest

from benches.core import offset

ROOT = Path(__file__).resolve().parents[1]
VIEW_TRIM = ROOT / "views" / "netlist" / "cmp_c1.spice"
SEEDS = ROOT / "tests" / "cases" / "offset_seeds.txt"


def netlist(directory, cell):
    path = directory / f"{cell}.spice"
    path.write_text(f".subckt {cell} VDD VSS CLK INP INN OUTP OUTN\n.ends {cell}\n")
    return path


def seed_file(directory, text):
    path = directory / "seeds.txt"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    {11: -2.0, 12: 3.0, 13: 0.5},
    {13: 0.5, 12: 3.0, 11: -2.0},
], ids=["least_first", "least_last"])
def test_summary_follows_the_values(values):
    figures = offset.summary(values)
    assert figures.count == 3
    assert figures.least_mv == -2.0 and figures.least_seed == 11
    assert figures.greatest_mv == 3.0 and figures.greatest_seed == 12
    assert figures.mean_mv == pytest.approx(0.5)
    assert figures.sigma_mv == pytest.approx(2.5)


def test_summary_of_two_values():
    figures = offset.summary({1: 1.0, 2: -1.0})
    assert figures.count == 2 and figures.sigma_mv == pytest.approx(2 ** 0.5)
    assert (figures.least_seed, figures.greatest_seed) == (2, 1)


@pytest.mark.parametrize("values", [{}, {7: 1.5}], ids=["none", "one"])
def test_summary_refuses_fewer_than_two(values):
    with pytest.raises(offset.OffsetError, match="at least 2"):
        offset.summary(values)


def test_summary_refuses_a_missing_value():
    with pytest.raises(offset.OffsetError, match="seed 2: offset nan is not a finite number"):
        offset.summary({1: 0.5, 2: float("nan")})


def test_histogram_bins_are_two_millivolts():
    assert offset.histogram([-0.1, 0.0, 1.9, 2.0, 3.9, 7.0]) == [
        (-2.0, 1), (0.0, 2), (2.0, 2), (4.0, 0), (6.0, 1)]


# ---------------------------------------------------------------------------
# Seed file
# ---------------------------------------------------------------------------

def test_committed_seeds_read():
    seeds = offset.read_seeds(SEEDS)
    assert len(seeds) >= 40 and len(set(seeds)) == len(seeds)


def test_seed_limits(tmp_path):
    low, high = offset.SEED_RANGE
    assert offset.read_seeds(seed_file(tmp_path, f"# header\n{low}\n{high}\n")) == [low, high]
    for seed in (low - 1, high + 1):
        with pytest.raises(offset.OffsetError, match=f"line 2: seed {seed} is outside"):
            offset.read_seeds(seed_file(tmp_path, f"5\n{seed}\n"))


@pytest.mark.parametrize("text, message", [
    ("1\n2\n12x\n", r"line 3: '12x' is not an integer seed"),
    ("1\n2.0\n3\n", r"line 2: '2.0' is not an integer seed"),
    ("1\n5 6\n", r"line 2: '5 6' is not an integer seed"),
    ("4\n9\n4\n", r"line 3: seed 4 repeats line 1"),
    ("", r"holds 0 seed\(s\)"),
    ("# header only\n", r"holds 0 seed\(s\)"),
    ("# header\n17\n", r"holds 1 seed\(s\)"),
], ids=["letters", "decimal", "two_on_a_line", "repeated", "empty", "header_only", "one_seed"])
def test_bad_seed_file_fails(tmp_path, text, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.read_seeds(seed_file(tmp_path, text))


def test_missing_seed_file_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="seed file .*nokit.txt is missing"):
        offset.read_seeds(tmp_path / "nokit.txt")


@pytest.mark.parametrize("text, message", [
    ("cmp_c1.spice", "is not NETLIST:THRESHOLD_MV"),
    (":250", "is not NETLIST:THRESHOLD_MV"),
    ("cmp_c1.spice:mv", "threshold 'mv' is not a number"),
    ("cmp_c1.spice:nan", "is not a number"),
])
def test_bad_core_argument_fails(text, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.parse_core(text)


def test_core_argument_reads():
    core = offset.parse_core("views/netlist/cmp_c2.spice:250")
    assert (core.label, core.netlist, core.design_mv) == ("cmp_c2", Path("views/netlist/cmp_c2.spice"), 250.0)


# ---------------------------------------------------------------------------
# Fake ngspice
# ---------------------------------------------------------------------------

def install(directory, name, text):
    path = directory / name
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def printing(directory, text):
    return install(directory, "fake-ngspice", f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\n")


# Bisects every core of the deck against a threshold set by the seed of the
# deck, as the real control block does, and prints the same lines.
BISECTING = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
thresholds = {thresholds}
found = re.search(r"seed=(\\d+)", deck)
seed = int(found.group(1)) if found else 0
if found:
    print(f"Seed value for random number generator is set to {{seed}}")
steps = int(re.search(r"while step < (\\d+)", deck).group(1))
edges = {{(edge, int(i)): float(v) * 1000 for edge, i, v in re.findall(r"^let (lo|hi)(\\d+) = (-?[\\d.]+)$", deck, re.M)}}
cores = sorted({{i for _, i in edges}})

def line(kind, tag, i, mv):
    high = mv > thresholds[seed][i]
    print(f"{{kind}} {{tag}} {{i}} {{mv:.6f}} {{1.8 if high else 0.0}} {{0.0 if high else 1.8}}")
    return high

for edge in ("lo", "hi"):
    for i in cores:
        line("EDGE", edge, i, edges[(edge, i)])
low = {{i: edges[("lo", i)] for i in cores}}
high = {{i: edges[("hi", i)] for i in cores}}
for step in range(steps):
    for i in cores:
        middle = (low[i] + high[i]) / 2
        if line("STEP", step, i, middle):
            high[i] = middle
        else:
            low[i] = middle
print("DONE")
"""


def bisecting(directory, thresholds, name="fake-ngspice"):
    return install(directory, name, BISECTING.format(python=sys.executable, thresholds=thresholds))


def test_garbled_log_fails(tmp_path):
    executable = printing(tmp_path, "Seed value for random number generator is set to 5\n"
                                    "EDGE lo 0 -150.5 0.0 1.8\nEDGE hi 0 149.5 1.8 x\nDONE")
    cores = [offset.Core("c1", netlist(tmp_path, "cmp_x"), 0.0)]
    with pytest.raises(offset.OffsetError, match="seed 5: cannot parse bench line 'EDGE hi 0 149.5 1.8 x'"):
        offset.sample(cores, 5, tmp_path / "run", ngspice=executable)


def test_unseeded_run_fails(tmp_path):
    executable = bisecting(tmp_path, {5: [0.0]})
    cores = [offset.Core("c1", netlist(tmp_path, "cmp_x"), 0.0)]
    install(tmp_path, "quiet", f"#!/bin/sh\n{executable} \"$@\" | grep -v '^Seed value'\n")
    with pytest.raises(offset.OffsetError, match=r"seed 5: ngspice logged seed\(s\) none instead"):
        offset.sample(cores, 5, tmp_path / "run", ngspice=str(tmp_path / "quiet"))


def test_sample_deck_carries_the_seed_and_mismatch_models(tmp_path):
    cores = [offset.Core("c1", netlist(tmp_path, "cmp_x"), 0.0), offset.Core("c2", netlist(tmp_path, "cmp_y"), 250.0)]
    executable = bisecting(tmp_path, {0: [0.2, 250.3], 9: [-4.0, 261.0]})
    run = offset.sample(cores, 9, tmp_path / "seed", resolution_mv=2.0, ngspice=executable)
    deck = run.deck.read_text()
    assert re.search(r"^\.lib \S+sky130\.lib\.spice tt_mm$", deck, flags=re.M)
    assert ".temp 27" in deck and re.search(r"^VDD\s+vdd 0 1\.8$", deck, flags=re.M)
    assert deck.count(".option seedinfo seed=9") == 1
    assert run.results["c1"].threshold_mv == pytest.approx(-4.0, abs=1.0)
    assert run.results["c2"].threshold_mv == pytest.approx(261.0, abs=1.0)

    plain = offset.reference(cores, tmp_path / "reference", resolution_mv=2.0, ngspice=executable).deck.read_text()
    assert re.search(r"^\.lib \S+sky130\.lib\.spice tt$", plain, flags=re.M) and "seed" not in plain


def test_main_reports_offsets(tmp_path, monkeypatch, capsys):
    thresholds = {0: [0.1, 250.4], 3: [-2.9, 255.4], 5: [4.1, 241.4], 8: [1.1, 250.4]}
    bisecting(tmp_path, thresholds, name="ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    arguments = [f"{netlist(tmp_path, 'cmp_x')}:0", f"{netlist(tmp_path, 'cmp_y')}:250",
                 "--seeds", str(seed_file(tmp_path, "# fixed\n3\n5\n8\n")), "--jobs", "2",
                 "--resolution", "0.25", "--run", str(tmp_path / "run")]
    assert offset.main(arguments) == 0
    text = capsys.readouterr().out
    assert text.startswith((tmp_path / "run" / "summary.txt").read_text())
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == [
        "netlist", "reference", "seed_3", "seed_5", "seed_8", "summary.txt"]

    def row(name):
        return re.search(rf"^{name}\s+(\S+)\s+(\S+)$", text, flags=re.M).groups()

    assert row("count") == ("3", "3")
    c1 = statistics.fmean([-3.0, 4.0, 1.0])
    assert abs(float(row("mean mV")[0]) - c1) < 0.2
    assert abs(float(row("sigma mV")[1]) - statistics.stdev([5.0, -9.0, 0.0])) < 0.2
    assert abs(float(row("least mV")[0]) + 3.0) < 0.2 and abs(float(row("greatest mV")[1]) - 5.0) < 0.2
    assert re.findall(r"^  at seed\s+(\S+)\s+(\S+)$", text, flags=re.M) == [("3", "5"), ("5", "3")]
    assert re.search(r"^cpu \S+ s in 4 ngspice runs, \S+ s per run, largest \S+ s$", text, flags=re.M)


def test_core_outside_its_window_fails_naming_the_seed(tmp_path, monkeypatch, capsys):
    bisecting(tmp_path, {0: [0.1], 3: [-2.9], 13: [151.0]}, name="ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    run = tmp_path / "run"
    run.mkdir()
    (run / "summary.txt").write_text("stale\n")
    arguments = [f"{netlist(tmp_path, 'cmp_x')}:0", "--seeds", str(seed_file(tmp_path, "3\n13\n")),
                 "--jobs", "1", "--resolution", "2", "--run", str(run)]
    assert offset.main(arguments) == 1
    error = capsys.readouterr().err
    assert "seed 13: cmp_x: the comparator does not flip inside -150.5 to 149.5 mV" in error
    assert not (run / "summary.txt").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    arguments = [f"{netlist(tmp_path, 'cmp_x')}:0", "--seeds", str(SEEDS), "--run", str(tmp_path / "run")]
    assert offset.main(arguments) == 1
    assert "ngspice not found on PATH" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Real ngspice: two seeds on c1 of each floorplan, the first one twice
# ---------------------------------------------------------------------------

def bench_lines(run):
    return [line for line in run.log.read_text().splitlines() if line.startswith(("EDGE", "STEP"))]


# Seeds 3 and 7 put the compact c1 6.25 mV apart, well inside +/-20 mV.
@pytest.mark.parametrize("kind", [
    pytest.param("stacked_nand", marks=pytest.mark.xfail(
        strict=True, reason="seeds 3 and 7 put the view of c1 (stacked, NAND latch, input device 3.5/0.35 um) "
                            "only 3.75 mV apart at 2 mV resolution, 5.125 against 1.375 mV")),
    "compact",
])
def test_seeds_fix_the_mismatch_draw(tmp_path, core_kinds, kind):
    cores = [offset.Core("core", core_kinds[kind], 0.0)]
    runs = [offset.sample(cores, seed, tmp_path / f"run_{i}", half_window_mv=20.0, resolution_mv=2.0)
            for i, seed in enumerate((3, 7, 3))]
    first, other, again = (run.results["core"] for run in runs)
    print(f"{kind} seed 3 {first.low_mv:.2f} to {first.high_mv:.2f} mV, again {again.low_mv:.2f} to "
          f"{again.high_mv:.2f} mV, seed 7 {other.low_mv:.2f} to {other.high_mv:.2f} mV, "
          f"cpu {sum(run.cpu_s for run in runs):.1f} s")
    assert (first.low_mv, first.high_mv) == (again.low_mv, again.high_mv)
    assert bench_lines(runs[0]) == bench_lines(runs[2])
    assert abs(first.threshold_mv - other.threshold_mv) > 4.0


# ---------------------------------------------------------------------------
# Per-finger mismatch copy
# ---------------------------------------------------------------------------

def test_per_finger_copy_sets_mult_beside_m(tmp_path):
    source = tmp_path / "cmp_x.spice"
    source.write_text(".subckt cmp_x a b\n"
                      "XM1 a b a a sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 m=4\n"
                      "XM2 a b a a sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 m=1 mult=1\n"
                      ".ends cmp_x\n")
    copy = offset.per_finger(source, tmp_path / "copy")
    lines = copy.read_text().splitlines()
    assert lines[1].endswith("m=4 mult=4")
    assert lines[2].endswith("m=1 mult=1") and lines[2].count("mult") == 1
    assert source.read_text().count("mult") == 1


def test_per_finger_copy_refuses_a_device_with_two_multipliers(tmp_path):
    source = tmp_path / "cmp_x.spice"
    source.write_text(".subckt cmp_x a b\nXM1 a b a a nfet W=1 L=0.3 m=4 m=2\n.ends cmp_x\n")
    with pytest.raises(offset.OffsetError, match="twice"):
        offset.per_finger(source, tmp_path / "copy")


def test_per_finger_copy_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="cannot read"):
        offset.per_finger(tmp_path / "absent.spice", tmp_path / "copy")


def test_per_finger_copy_never_overwrites_its_source(tmp_path):
    source = tmp_path / "cmp_x.spice"
    source.write_text(".subckt cmp_x a b\n.ends cmp_x\n")
    with pytest.raises(offset.OffsetError, match="overwrite"):
        offset.per_finger(source, tmp_path)


def test_listing_seeds_that_do_not_flip_needs_one_core(tmp_path):
    cores = [offset.Core("a", tmp_path / "a.spice", 0.0), offset.Core("b", tmp_path / "b.spice", 0.0)]
    with pytest.raises(offset.OffsetError, match="one core"):
        offset.monte_carlo(cores, [1, 2], tmp_path, keep_undecided=True)


def test_undecided_seeds_leave_the_figures_and_are_listed():
    study = offset.Study([offset.Core("c2", "cmp_c2.spice", 250.0)], [1, 2, 3], {"c2": 250.0},
                         {"c2": {1: 251.0, 3: 247.0}}, {"reference": 1.0, "seed_1": 1.0, "seed_3": 1.0},
                         {2: "seed 2: cmp_c2: the comparator does not flip"})
    assert study.offsets("c2") == {1: 1.0, 3: -3.0}
    text = offset.report(study, "seeds.txt", 150.0, 0.25)
    assert "no flip" in text and "         2" in text


# ---------------------------------------------------------------------------
# Trim stand-in for extracted netlists
# ---------------------------------------------------------------------------

def test_trim_stand_in_lands_on_both_integration_nodes(tmp_path):
    core = offset.Core("c1", VIEW_TRIM, 0.0)
    found = offset.with_trim(core, 3.4, tmp_path)
    text = found.netlist.read_text()
    assert "CALLOW_xp xp VSS 3.4f" in text and "CALLOW_xn xn VSS 3.4f" in text
    assert (found.label, found.design_mv) == ("c1", 0.0)


def test_trim_stand_in_on_a_core_without_xp_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(VIEW_TRIM.read_text().replace(" xp ", " xq "))
    with pytest.raises(offset.OffsetError, match="xp"):
        offset.with_trim(offset.Core("bare", path, 0.0), 3.4, tmp_path / "out")

# ---------------------------------------------------------------------------
# test_threshold_drivers.py  fit data driver
# ---------------------------------------------------------------------------

import re
import shutil
import stat
import subprocess
import tomllib

import pytest

from benches.threshold import fitdata
from benches.threshold import search
from blocks import cmpbank


def test_fit_data_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "points.csv"
    assert fitdata.main(["--out", str(out), "--run", str(tmp_path / "run")]) == 1
    assert not out.exists()
    assert "ngspice not found" in capsys.readouterr().err


def test_fit_data_rows_carry_each_searched_size_and_corner(tmp_path):
    sizes = [("p", 2, 1000, 300), ("n", 8, 1000, 300)]
    results = {}
    for corner, shift in (("tt", 0.0), ("ss_cold", 10.0)):
        results[(corner, "mu_p_2x1000_300")] = search.Result("a", "cell", -45.1 + shift, -44.9 + shift)
        results[(corner, "mu_n_8x1000_300")] = search.Result("b", "cell", 249.5 - shift, 249.7 - shift)
    path = tmp_path / "points.csv"
    fitdata.write_csv(path, "command", sizes, ["tt", "ss_cold"], results)
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ",".join(fitdata.COLUMNS)
    pair_w, pair_l, pair_fingers = cmpbank.SIZES["input"]
    pair = f"{pair_w * pair_fingers},{pair_l}"
    assert rows[1:] == [f"tt,p,2,1000,300,{pair},-45.000,-45.100,-44.900",
                        f"tt,n,8,1000,300,{pair},249.600,249.500,249.700",
                        f"ss_cold,p,2,1000,300,{pair},-35.000,-35.100,-34.900",
                        f"ss_cold,n,8,1000,300,{pair},239.600,239.500,239.700"]


# ---------------------------------------------------------------------------
# Extracted mode
# ---------------------------------------------------------------------------

SMALL = [("p", 4, 1500, 500), ("n", 4, 1500, 500)]


def fake_signoff(directory, body):
    path = directory / "fake-signoff"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_extracted_fit_data_fails_without_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "points.csv"
    assert fitdata.main(["--extracted", "--out", str(out), "--run", str(tmp_path / "run")]) == 1
    assert not out.exists()
    assert "signoff not found" in capsys.readouterr().err


def test_config_names_every_cell_with_its_views(tmp_path):
    config = fitdata.write_config(tmp_path, ["mu_p_4x1500_500", "mu_n_4x1500_500"])
    text = tomllib.loads(config.read_text())
    assert (text["kind"], text["kit"]) == ("analog", "sky130")
    assert text["library"]["cells"] == ["mu_p_4x1500_500", "mu_n_4x1500_500"]
    assert text["library"]["layout"] == f"{tmp_path.resolve().as_posix()}/gds/{{cell}}.gds"
    assert text["library"]["schematic"] == f"{tmp_path.resolve().as_posix()}/netlist/{{cell}}.spice"
    assert "include" not in text


def test_config_is_valid_for_signoff(tmp_path):
    config = fitdata.write_config(tmp_path, ["mu_p_4x1500_500"])
    result = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_failing_extraction_fails(tmp_path):
    executable = fake_signoff(tmp_path, "echo 'FAIL  mu_p_4x1500_500: the layout does not match'; exit 1")
    with pytest.raises(fitdata.ExtractError, match="status 1: FAIL  mu_p_4x1500_500"):
        fitdata.extracted_cores(tmp_path / "run", SMALL, signoff=executable)


def test_extraction_that_writes_no_netlist_fails(tmp_path):
    executable = fake_signoff(tmp_path, "exit 0")
    with pytest.raises(fitdata.ExtractError, match="wrote no .*mu_p_4x1500_500.spice"):
        fitdata.extracted_cores(tmp_path / "run", SMALL, signoff=executable)


def test_stale_netlist_does_not_stand_in(tmp_path):
    stale = tmp_path / "run" / "extracted"
    stale.mkdir(parents=True)
    for side, fingers, wu, lu in SMALL:
        name = fitdata.label(side, fingers, wu, lu)
        (stale / f"{name}.spice").write_text(f".subckt {name} VDD VSS\n.ends\n")
    executable = fake_signoff(tmp_path, "exit 0")
    with pytest.raises(fitdata.ExtractError, match="wrote no"):
        fitdata.extracted_cores(tmp_path / "run", SMALL, signoff=executable)


def test_extracted_netlist_of_another_cell_fails(tmp_path):
    # the fake writes every netlist named by its cell but holding cmp_c1
    body = ('to=""; prev=""; for a in "$@"; do [ "$prev" = "--to" ] && to="$a"; prev="$a"; done\n'
            'mkdir -p "$to"\n'
            'for cell in mu_p_4x1500_500 mu_n_4x1500_500; do\n'
            '  printf ".subckt cmp_c1 VDD\\n.ends\\n" > "$to/$cell.spice"\n'
            'done')
    executable = fake_signoff(tmp_path, body)
    with pytest.raises(fitdata.ExtractError, match="does not hold the subcircuit mu_p_4x1500_500"):
        fitdata.extracted_cores(tmp_path / "run", SMALL, signoff=executable)


def test_nothing_to_extract_fails(tmp_path):
    with pytest.raises(fitdata.ExtractError, match="no core"):
        fitdata.extract(tmp_path, {})


def test_extracted_header_says_how_the_points_were_made(tmp_path):
    results = {(corner, fitdata.label(*size)): search.Result("a", "cell", -45.1, -44.9)
               for corner in ("tt",) for size in SMALL[:1]}
    path = tmp_path / "points.csv"
    fitdata.write_csv(path, "command", SMALL[:1], ["tt"], results, extracted=True, commit="abc1234")
    comments = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert comments[0].endswith("at commit abc1234")
    assert any("extracted by signoff extract" in line for line in comments)
    assert any("no wiring allowance" in line for line in comments)
    assert not any("load allowances" in line for line in comments)


# ---------------------------------------------------------------------------
# Runs moved after an undecided step
# ---------------------------------------------------------------------------

def fit_core(tmp_path, name="mu_p_4x420_350"):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(f".subckt {name} VDD VSS CLK INP INN OUTP OUTN\n.ends {name}\n")
    return search.Core(name, netlist, fitdata.WINDOW_MV["p"], name)


def scripted(outcomes):
    """Stand-in for search.search that raises or returns in turn, noting each window it was given."""
    windows = []

    def run(cores, folder, corner):
        windows.append(cores[0].window_mv)
        outcome = outcomes[len(windows) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return run, windows


def test_undecided_step_moves_the_run(tmp_path):
    undecided = search.SearchError("mu_p_4x420_350: no clean decision at -61.4766 mV (rp 0.725 V, rn 0.725 V)")
    run, windows = scripted([undecided, "found"])
    result, shift = fitdata.searched([fit_core(tmp_path)], tmp_path / "tt_0", "tt", run)
    low, high = fitdata.WINDOW_MV["p"]
    assert (result, shift) == ("found", fitdata.RETRY_SHIFT_MV)
    assert windows == [(low, high), (low + fitdata.RETRY_SHIFT_MV, high + fitdata.RETRY_SHIFT_MV)]


def test_run_decided_on_its_last_move_is_kept(tmp_path):
    undecided = search.SearchError("no clean decision at 1.0 mV")
    run, windows = scripted([undecided] * fitdata.RETRIES + ["found"])
    result, shift = fitdata.searched([fit_core(tmp_path)], tmp_path / "tt_0", "tt", run)
    assert result == "found" and shift == pytest.approx(fitdata.RETRIES * fitdata.RETRY_SHIFT_MV)
    assert len(windows) == fitdata.RETRIES + 1


def test_run_that_stays_undecided_fails(tmp_path):
    undecided = search.SearchError("no clean decision at 1.0 mV")
    run, windows = scripted([undecided] * (fitdata.RETRIES + 1))
    with pytest.raises(search.SearchError, match="no clean decision"):
        fitdata.searched([fit_core(tmp_path)], tmp_path / "tt_0", "tt", run)
    assert len(windows) == fitdata.RETRIES + 1


def test_search_names_an_undecided_step_as_the_driver_expects(tmp_path):
    # the driver moves a run on this wording of search.decide
    with pytest.raises(search.SearchError, match="no clean decision"):
        search.decide(0.72540, 0.72541, 1.8, fit_core(tmp_path), -61.4766)


def test_other_search_failure_is_not_retried(tmp_path):
    run, windows = scripted([search.SearchError("mu_p_4x420_350 does not flip in its window")])
    with pytest.raises(search.SearchError, match="does not flip"):
        fitdata.searched([fit_core(tmp_path)], tmp_path / "tt_0", "tt", run)
    assert len(windows) == 1


def test_moved_runs_are_named_in_the_header(tmp_path):
    results = {("ss_cold", fitdata.label(*SMALL[0])): search.Result("a", "cell", -61.6, -61.4)}
    path = tmp_path / "points.csv"
    fitdata.write_csv(path, "command", SMALL[:1], ["ss_cold"], results, extracted=True,
                      moved=[("ss_cold", ["mu_p_4x630_350", "mu_p_4x840_350"], 0.13)])
    comments = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert "# ss_cold search of mu_p_4x630_350, mu_p_4x840_350 moved 0.13 mV after an undecided step" in comments


def test_drain_form_fit_data_needs_extracted_cores(tmp_path, capsys):
    with pytest.raises(SystemExit):
        fitdata.main(["--clock", "drain", "--out", str(tmp_path / "points.csv"), "--run", str(tmp_path / "run")])
    assert "fitted on extracted cores only" in capsys.readouterr().err
    assert not (tmp_path / "points.csv").exists()


def test_drain_form_fit_cores_carry_half_the_dummy_as_capacitors():
    placement = fitdata.fit_placement("mu_p_4x420_500", "p", 4, 420, 500, clock="drain")
    assert placement.clock == "drain" and placement.unbalance.caps == cmpbank.drain_caps(4) == 2
    assert placement.devices["MUC"].gate == "INN"
    tail = fitdata.fit_placement("mu_p_4x420_500", "p", 4, 420, 500)
    assert tail.clock == "tail" and tail.unbalance.caps == 0


def test_drain_form_fit_data_name_their_form(tmp_path):
    results = {("tt", fitdata.label(*size)): search.Result("a", "cell", -45.1, -44.9) for size in SMALL[:1]}
    path = tmp_path / "points.csv"
    fitdata.write_csv(path, "command", SMALL[:1], ["tt"], results, extracted=True, clock="drain")
    assert "# drain form: a clock switch at each drain of the pair" in path.read_text()
    fitdata.write_csv(path, "command", SMALL[:1], ["tt"], results, extracted=True)
    assert "drain form" not in path.read_text()


# ---------------------------------------------------------------------------
# Extraction of the drain form's capacitor fingers
# ---------------------------------------------------------------------------

AREA = re.compile(r"\bas=(\S+)")
DRAIN_AREA = re.compile(r"\bad=(\S+)")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="tool: signoff extract gives one capacitor finger, whose source and drain share a net, "
                          "the whole diffusion of that net a second time (design review R14-1)")
def test_extraction_gives_each_capacitor_finger_its_own_diffusion(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff not found on PATH, no core can be extracted")
    name = fitdata.label("p", 4, 420, 500)
    placement = fitdata.fit_placement(name, "p", 4, 420, 500, clock="drain")
    netlist = fitdata.extract(tmp_path, {name: placement}, jobs=1)[name]
    fingers = [line for line in netlist.read_text().splitlines() if re.match(r"X\S+ dn INN dn ", line)]
    assert len(fingers) == 2
    for line in fingers:
        source, drain = float(AREA.search(line).group(1)), float(DRAIN_AREA.search(line).group(1))
        assert source <= 2 * drain, line

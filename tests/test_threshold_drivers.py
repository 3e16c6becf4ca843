# ---------------------------------------------------------------------------
# test_threshold_drivers.py  fit data and supply probe drivers
# ---------------------------------------------------------------------------

from benches.threshold import fitdata
from benches.threshold import search
from benches.threshold import supply


def test_fit_data_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "points.csv"
    assert fitdata.main(["--out", str(out), "--run", str(tmp_path / "run")]) == 1
    assert not out.exists()
    assert "ngspice not found" in capsys.readouterr().err


def test_supply_probe_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert supply.main(["--run", str(tmp_path / "run")]) == 1
    assert "ngspice not found" in capsys.readouterr().err


def test_fit_data_rows_carry_each_searched_size(tmp_path):
    sizes = [("p", 420, 300), ("n", 420, 1300)]
    results = {
        "mu_p_420_300": search.Result("mu_p_420_300", "cell", -429.1, -428.9),
        "mu_n_420_1300": search.Result("mu_n_420_1300", "cell", 52.5, 52.7),
    }
    path = tmp_path / "points.csv"
    fitdata.write_csv(path, "command", sizes, results)
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ",".join(fitdata.COLUMNS)
    assert rows[1:] == ["p,420,300,4000,300,-429.000,-429.100,-428.900",
                        "n,420,1300,4000,300,52.600,52.500,52.700"]

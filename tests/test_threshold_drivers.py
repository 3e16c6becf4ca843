# ---------------------------------------------------------------------------
# test_threshold_drivers.py  fit data driver
# ---------------------------------------------------------------------------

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

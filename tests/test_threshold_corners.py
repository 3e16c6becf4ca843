# ---------------------------------------------------------------------------
# test_threshold_corners.py  corner spread of searched thresholds
# ---------------------------------------------------------------------------

import pytest

from benches.threshold import corners


@pytest.mark.parametrize("values", [[-247.1, -136.9, -285.6], [-285.6, -136.9, -247.1]])
def test_spread_is_largest_minus_smallest_in_any_order(values):
    assert corners.spread(values) == pytest.approx(148.7)


def test_spread_of_nothing_fails():
    with pytest.raises(ValueError, match="no threshold"):
        corners.spread([])


def test_unknown_comparator_fails(tmp_path, capsys):
    assert corners.main(["c9", "--run", str(tmp_path)]) == 1
    assert "no comparator c9" in capsys.readouterr().err


def test_failed_search_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert corners.main(["c1", "--corners", "tt", "--run", str(tmp_path)]) == 1
    assert "ngspice not found" in capsys.readouterr().err


def test_missing_given_netlist_fails(tmp_path, capsys):
    assert corners.main(["c1", "--netlists", str(tmp_path / "none"), "--run", str(tmp_path)]) == 1
    assert "cmp_c1.spice is missing" in capsys.readouterr().err

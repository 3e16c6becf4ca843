# ---------------------------------------------------------------------------
# test_held.py  stacked core figures held by signoff goals
# ---------------------------------------------------------------------------

import pytest

from benches.core import held

ENVIRONMENT = {"SIGNOFF_CORNER": "ff_hot", "SIGNOFF_NETLIST": "cmp_c1.spice", "SIGNOFF_DIR": "run"}


@pytest.fixture
def environment(monkeypatch, tmp_path):
    for key, value in ENVIRONMENT.items():
        monkeypatch.setenv(key, str(tmp_path / value) if key != "SIGNOFF_CORNER" else value)
    return monkeypatch


@pytest.mark.parametrize("argv", [[], ["c9"], ["c1", "f3"]])
def test_core_name_is_needed(argv, environment, capsys):
    assert held.main(argv) == 1
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("key", sorted(ENVIRONMENT))
def test_missing_signoff_setting_fails(key, environment, capsys):
    environment.delenv(key)
    assert held.main(["c1"]) == 1
    assert key in capsys.readouterr().err


def test_corner_without_a_held_figure_fails(environment, capsys):
    environment.setenv("SIGNOFF_CORNER", "tt")
    assert held.main(["c1"]) == 1
    assert "no figure is held at tt" in capsys.readouterr().err


def test_missing_netlist_fails(environment, capsys):
    assert held.main(["c1"]) == 1
    assert "cmp_c1.spice" in capsys.readouterr().err

# ---------------------------------------------------------------------------
# test_threshold_form.py  figures of the threshold form study
# ---------------------------------------------------------------------------

import stat

import pytest

from benches.threshold import form

SUPPLIES = {1.71: 197.22, 1.80: 201.48, 1.89: 205.15}


@pytest.mark.parametrize("order", [["tt", "ss_cold", "ff_hot"], ["ff_hot", "tt", "ss_cold"]])
def test_spread_of_a_core_is_largest_minus_smallest_in_any_order(order):
    values = {"tt": 201.48, "ss_cold": 160.12, "ff_hot": 244.89}
    item = form.Figures("split", "c2", 250.0, {corner: values[corner] for corner in order})
    assert item.spread_mv == pytest.approx(84.77)


def test_spread_of_a_core_with_no_corner_fails():
    with pytest.raises(ValueError, match="no threshold"):
        form.Figures("split", "c2", 250.0).spread_mv


@pytest.mark.parametrize("items", [list(SUPPLIES.items()), list(SUPPLIES.items())[::-1]])
def test_sensitivity_is_the_slope_in_any_order(items):
    # least-squares slope of three evenly spaced points is (last - first) / span
    assert form.sensitivity(dict(items)) == pytest.approx((205.15 - 197.22) / 180.0)


def test_sensitivity_keeps_its_sign():
    falling = {vdd: -value for vdd, value in SUPPLIES.items()}
    assert form.sensitivity(falling) == pytest.approx(-(205.15 - 197.22) / 180.0)


@pytest.mark.parametrize("supplies, message", [({1.80: 201.48}, "two supplies"), ({}, "two supplies")])
def test_sensitivity_needs_two_supplies(supplies, message):
    with pytest.raises(form.StudyError, match=message):
        form.sensitivity(supplies)


def test_every_trim_corner_is_needed():
    with pytest.raises(form.StudyError, match="sf is missing"):
        form.check_corners(["tt", "ss_cold", "ss_hot", "ff_hot", "fs"])


def test_unknown_corner_fails():
    with pytest.raises(form.StudyError, match="unknown corner 'nokit_tt'"):
        form.check_corners(form.TRIM_CORNERS + ["nokit_tt"])


def test_repeated_corner_fails():
    with pytest.raises(form.StudyError, match="repeat"):
        form.check_corners(form.TRIM_CORNERS + ["tt"])


def test_unknown_comparator_fails(tmp_path, capsys):
    assert form.main(["--cores", "c9", "--run", str(tmp_path)]) == 1
    assert "no comparator c9" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert form.main(["--cores", "f4", "--run", str(tmp_path)]) == 1
    assert "ngspice not found" in capsys.readouterr().err


@pytest.mark.parametrize("output, message", [
    ("", "did not finish"),
    ("EDGE lo 0 -400.5 0.0 1.8\\nEDGE hi 0 399.5 x 0\\nDONE", "cannot parse"),
])
def test_garbled_ngspice_result_fails(tmp_path, monkeypatch, capsys, output, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{output}\\n'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder))
    assert form.main(["--forms", "split", "--cores", "f4", "--run", str(tmp_path / "run"), "--jobs", "1"]) == 1
    assert message in capsys.readouterr().err


def test_views_list_every_study_core(tmp_path):
    config = form.write_views(tmp_path, ["lean", "split"], ["f0", "c1"])
    text = config.read_text()
    for cell in ("lean_f0", "lean_c1", "split_f0", "split_c1"):
        assert f'"{cell}"' in text
        assert (tmp_path / "gds" / f"{cell}.gds").is_file()
        assert (tmp_path / "netlist" / f"{cell}.spice").read_text().startswith(f"* {cell} ")


def test_views_of_an_attempt_without_that_core_fail(tmp_path, capsys):
    assert form.main(["--views", "--forms", "lean_l250", "--cores", "f0", "--run", str(tmp_path)]) == 1
    assert "no Mu size for f0 in lean_l250" in capsys.readouterr().err

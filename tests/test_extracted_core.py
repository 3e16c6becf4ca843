# ---------------------------------------------------------------------------
# test_extracted_core.py  delay and energy of an extracted core
# ---------------------------------------------------------------------------

import pytest

from benches.core import characterise
from benches.threshold import search

# the specification's limits
DELAY_NS = 1.5
ENERGY_FJ = 200.0


def measured(netlist, corner, run):
    found = search.search([search.Core("core", netlist, (-60.5, 59.5))], run / "search", corner)
    threshold_mv = found.results["core"].threshold_mv
    core = characterise.Core("cmp_c1", netlist, threshold_mv)
    return characterise.characterise([core], run / "characterise", corner).results["cmp_c1"]


@pytest.fixture(scope="module")
def at_tt(extracted, tmp_path_factory):
    return measured(extracted("cmp_c1"), "tt", tmp_path_factory.mktemp("extracted_tt"))


@pytest.mark.xfail(strict=True, reason="the extracted cmp_c1 takes 1.74 ns from clock to output at 20 mV and tt")
def test_extracted_c1_delay_at_tt(at_tt):
    assert at_tt.worst_ns <= DELAY_NS


@pytest.mark.xfail(strict=True, reason="the extracted cmp_c1 draws 391 fJ a decision at tt")
def test_extracted_c1_energy_at_tt(at_tt):
    assert at_tt.energy_fj <= ENERGY_FJ


@pytest.mark.xfail(strict=True, raises=characterise.CharacteriseError,
                   reason="the extracted cmp_c1 at ss_cold makes no decision at 20 mV within its cycle")
def test_extracted_c1_decides_at_ss_cold(extracted, tmp_path):
    result = measured(extracted("cmp_c1"), "ss_cold", tmp_path)
    assert result.worst_ns <= DELAY_NS

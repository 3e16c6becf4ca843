# ---------------------------------------------------------------------------
# test_extracted_core.py  delay and energy of an extracted core
# ---------------------------------------------------------------------------

from benches.core import characterise
from benches.threshold import search

# the specification's limits
DELAY_NS = 1.5
ENERGY_FJ = 200.0


def measured(netlist, corner, run, held=False):
    found = search.search([search.Core("core", netlist, (-60.5, 59.5))], run / "search", corner)
    core = characterise.Core("cmp_c1", netlist, found.results["core"].threshold_mv, held=held)
    return characterise.characterise([core], run / "characterise", corner).results["cmp_c1"]


def test_extracted_c1_delay_at_tt(extracted, tmp_path):
    assert measured(extracted("cmp_c1"), "tt", tmp_path).worst_ns <= DELAY_NS


def test_extracted_c1_energy_at_tt(extracted, tmp_path):
    assert measured(extracted("cmp_c1"), "tt", tmp_path, held=True).energy_fj <= ENERGY_FJ


def test_extracted_c1_decides_at_ss_cold(extracted, tmp_path):
    assert measured(extracted("cmp_c1"), "ss_cold", tmp_path).worst_ns <= DELAY_NS

# ---------------------------------------------------------------------------
# test_memory.py  small decisions right after large opposite ones
# ---------------------------------------------------------------------------

import pytest

from benches.core import memory

# ---------------------------------------------------------------------------
# Sequence and deck
# ---------------------------------------------------------------------------

def test_each_small_input_opposes_the_large_one_before_it():
    values = memory.sequence(0.5, 400.0)
    pairs = list(zip(values[0::2], values[1::2]))
    assert len(pairs) == 4
    assert all((large > 0) != (small > 0) and abs(small) == 0.5 and abs(large) == 400.0 for large, small in pairs)


def test_deck_drives_clk_through_the_chain_copy(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core VDD VSS CLK INP INN OUTP OUTN\n.ends core\n")
    text = memory.deck(netlist, "core", "ss_cold", 1.0)
    assert text.startswith("* memory probe  core at ss_cold, VDD 1.62 V")
    assert "VCK0" in text and " clk " in text and "m=0.142857" in text
    assert text.count("meas tran out") == len(memory.SEQUENCE_MV)
    # the first small input sits 0.5 mV above the 1 mV threshold
    assert "0.900750" in text and "0.899250" in text


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(memory.ProbeError, match="unknown corner"):
        memory.deck(tmp_path / "core.spice", "core", "lukewarm", 0.0)


# ---------------------------------------------------------------------------
# Reading the decisions
# ---------------------------------------------------------------------------

def reads(values):
    return "\n".join(f"out{k} = {value}" for k, value in enumerate(values)) + "\nDONE\n"


def test_decisions_are_read_against_half_the_supply():
    assert memory.parse(reads([0.01, 1.79, 1.79, 0.02]), 4, 1.8, "log") == (False, True, True, False)


@pytest.mark.parametrize("value, fails", [(0.17, False), (0.19, True), (1.61, True), (1.63, False)])
def test_an_output_between_the_rails_is_no_decision(value, fails):
    text = reads([0.01, value])
    if fails:
        with pytest.raises(memory.ProbeError, match="between the rails"):
            memory.parse(text, 2, 1.8, "log")
    else:
        memory.parse(text, 2, 1.8, "log")


@pytest.mark.parametrize("text, message", [
    (reads([0.01]), "1 of 2 decisions"),
    ("out0 = 0.01\nout1 = 1.79\n", "did not finish"),
    (reads([0.01]) + "out1 = high\n", "cannot parse"),
])
def test_missing_or_garbled_reads_fail(text, message):
    with pytest.raises(memory.ProbeError, match=message):
        memory.parse(text, 2, 1.8, "log")


@pytest.mark.parametrize("decided, wrong", [((False, True, True, False), []),
                                            ((False, False, True, True), [1, 3]),
                                            ((True, True, True, False), [0])])
def test_wrong_cycles_are_the_ones_that_do_not_follow(decided, wrong):
    result = memory.Result("tt", 0.0, (-400.0, 0.5, 400.0, -0.5), decided)
    assert result.wrong == wrong


# ---------------------------------------------------------------------------
# Extracted core
# ---------------------------------------------------------------------------

def test_extracted_c1_follows_0_5_mv_after_400_mv_at_tt(extracted, tmp_path):
    result = memory.probe(extracted("cmp_c1"), tmp_path, "tt", 3.4)
    assert result.wrong == [], f"threshold {result.threshold_mv:.2f} mV, decided {result.decided}"


@pytest.mark.xfail(strict=True, reason="at ss_cold the extracted stacked c1 keeps the last decision for 0.5 and "
                                       "1 mV inputs after a 400 mV one, and follows from 2 mV (the NAND latch "
                                       "misses a decision that comes late in the evaluation)")
def test_extracted_c1_follows_0_5_mv_after_400_mv_at_ss_cold(extracted, tmp_path):
    result = memory.probe(extracted("cmp_c1"), tmp_path, "ss_cold", 3.4)
    assert result.wrong == [], f"threshold {result.threshold_mv:.2f} mV, decided {result.decided}"

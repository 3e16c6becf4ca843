# ---------------------------------------------------------------------------
# test_ngspice.py  SPICE text helpers of the bench runner
# ---------------------------------------------------------------------------

from benches.ngspice import logical_lines


def test_continuations_join_the_line_before():
    text = "X1 d g s b\n+ sky130_fd_pr__nfet_01v8\n  + w=1 l=0.15\nC1 a 0 1f\n"
    assert logical_lines(text) == ["X1 d g s b  sky130_fd_pr__nfet_01v8  w=1 l=0.15", "C1 a 0 1f"]


def test_a_leading_continuation_stays_a_line():
    assert logical_lines("+ orphan\nR1 a b 1k") == ["+ orphan", "R1 a b 1k"]

# ---------------------------------------------------------------------------
# test_table.py  threshold table check
# ---------------------------------------------------------------------------

import pytest

from blocks import cmpbank
from oriel.compiler.core import Comparator, check_table

# ---------------------------------------------------------------------------
# Well-formed tables
# ---------------------------------------------------------------------------

def test_bank_table_passes():
    table = check_table(cmpbank.THRESHOLDS)
    assert [c.name for c in table] == ["c0", "c1", "c2"] + [f"f{k}" for k in range(7)]
    assert [c.group for c in table] == ["coarse"] * 3 + ["fine"] * 7
    assert [c.threshold_mv for c in table[:3]] == [-250.0, 0.0, 250.0]
    assert table[6].threshold_mv == 0.0


def test_small_table_passes():
    rows = [("c0", "coarse", -250), ["f0", "fine", 28.125]]
    assert check_table(rows) == [Comparator("c0", "coarse", -250.0), Comparator("f0", "fine", 28.125)]


def test_integer_threshold_becomes_float():
    assert isinstance(check_table([("c0", "coarse", 0)])[0].threshold_mv, float)


# ---------------------------------------------------------------------------
# Malformed tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rows, match", [
    ([],                                                  "empty"),
    (None,                                                "empty"),
    ([("c0", "coarse")],                                  "must hold name, group and threshold"),
    ([("c0", "coarse", 0.0, "spare")],                    "must hold name, group and threshold"),
    (["c0 coarse 0.0"],                                   "must hold name, group and threshold"),
    ([("c0", "coarse", 0.0), ("c0", "fine", 1.0)],        "c0 is listed twice"),
    ([("c0", "medium", 0.0)],                             "group 'medium', not coarse or fine"),
    ([("c0", "Coarse", 0.0)],                             "not coarse or fine"),
    ([("c0", "coarse", "250")],                           "not a number"),
    ([("c0", "coarse", float("nan"))],                    "not a number"),
    ([("c0", "coarse", float("inf"))],                    "not a number"),
    ([("c0", "coarse", True)],                            "not a number"),
    ([("c0", "coarse", None)],                            "not a number"),
    ([("", "coarse", 0.0)],                               "bad comparator name"),
    ([("c 0", "coarse", 0.0)],                            "bad comparator name"),
    ([(0, "coarse", 0.0)],                                "bad comparator name"),
], ids=[
    "empty", "none", "two_fields", "four_fields", "string_row", "duplicate_name",
    "unknown_group", "capitalised_group", "string_threshold", "nan", "infinity", "bool",
    "no_threshold", "empty_name", "name_with_space", "numeric_name",
])
def test_malformed_table_is_refused(rows, match):
    with pytest.raises(ValueError, match=match):
        check_table(rows)

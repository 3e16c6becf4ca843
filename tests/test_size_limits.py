# ---------------------------------------------------------------------------
# test_size_limits.py  kit size limits of devices and islands
# ---------------------------------------------------------------------------

import pytest

from oriel.layout.primitives import Finger, Island
from oriel.netlist.circuit import Device

KINDS = ["nfet_01v8", "pfet_01v8"]


def device(kind="nfet_01v8", w=420, l=150):
    return Device("M1", kind, w, l, "d", "g", "s", "b")


def island(kind="nfet_01v8", w=420, l=150):
    return Island(kind, w, l, ["d", "s"], [Finger("M1", "g")])


MAKERS = [pytest.param(device, id="device"), pytest.param(island, id="island")]


@pytest.mark.parametrize("make", MAKERS)
@pytest.mark.parametrize("kind", KINDS)
def test_kit_minimum_is_accepted(make, kind):
    made = make(kind, w=420, l=150)
    assert (made.w, made.l) == (420, 150)


@pytest.mark.parametrize("make", MAKERS)
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("w, l, word", [(415, 150, "width"), (420, 145, "length")])
def test_just_below_kit_minimum_is_refused(make, kind, w, l, word):
    with pytest.raises(ValueError, match=f"{word} .*{kind} minimum"):
        make(kind, w=w, l=l)


@pytest.mark.parametrize("make", MAKERS)
@pytest.mark.parametrize("w, l", [(422, 150), (420, 152), (1001, 300)])
def test_size_off_grid_is_refused(make, w, l):
    with pytest.raises(ValueError, match="5 nm grid"):
        make(w=w, l=l)


@pytest.mark.parametrize("make", MAKERS)
def test_unknown_device_kind_is_refused(make):
    with pytest.raises(ValueError, match="unknown device 'nokit_fet'"):
        make("nokit_fet")

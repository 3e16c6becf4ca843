# ---------------------------------------------------------------------------
# test_shapes.py  boxes, labels and shape collections
# ---------------------------------------------------------------------------

import pytest

from oriel.layout.shapes import Box, Shapes, centred


def test_box_size_and_moves():
    box = Box(0, 0, 420, 150)
    assert (box.width, box.height) == (420, 150)
    assert box.moved(5, -5) == Box(5, -5, 425, 145)
    assert box.grown(10) == Box(-10, -10, 430, 160)
    assert box.grown(10, 0) == Box(-10, 0, 430, 150)


@pytest.mark.parametrize("corners", [(0, 0, 0, 100), (0, 0, 100, 0), (10, 0, 0, 100)])
def test_empty_box_is_refused(corners):
    with pytest.raises(ValueError, match="empty box"):
        Box(*corners)


@pytest.mark.parametrize("corners", [(0, 0, 422, 150), (1, 0, 420, 150), (0, 0, 420, 152)])
def test_box_off_grid_is_refused(corners):
    with pytest.raises(ValueError, match="grid"):
        Box(*corners)


def test_centred_box():
    assert centred(0, 0, 170, 170) == Box(-85, -85, 85, 85)


def test_shapes_refuse_unknown_layer():
    shapes = Shapes()
    with pytest.raises(KeyError):
        shapes.add("nokit_layer", Box(0, 0, 10, 10))
    with pytest.raises(KeyError):
        shapes.label("nokit_layer", "A", 0, 0)


def test_extend_moves_boxes_and_labels():
    inner = Shapes()
    inner.add("met1", Box(0, 0, 100, 100))
    inner.label("met1.label", "A", 50, 50)
    outer = Shapes()
    outer.extend(inner, 200, 300)
    assert outer.on("met1") == [Box(200, 300, 300, 400)]
    assert (outer.labels[0].text, outer.labels[0].x, outer.labels[0].y) == ("A", 250, 350)
    assert outer.bbox() == Box(200, 300, 300, 400)


def test_bbox_of_nothing_is_refused():
    with pytest.raises(ValueError):
        Shapes().bbox()

import pytest

from arete.geometry import Cell, Rect, bbox, grid, um


def test_grid_refuses_off_grid_value():
    with pytest.raises(ValueError, match=r"0\.5025"):
        grid(0.5025)


@pytest.mark.parametrize("value, units", [(0.5, 100), (0.505, 101), (0.42, 84), (100.0, 20000), (-0.005, -1)])
def test_grid_accepts_grid_values(value, units):
    assert grid(value) == units
    assert um(units) == pytest.approx(value)


@pytest.mark.parametrize("coordinates", [(0, 0, 10.0, 10), (0, 0.5, 10, 10), (0, 0, 10, "10")])
def test_rect_refuses_non_integer(coordinates):
    with pytest.raises(TypeError, match="metal1"):
        Rect("metal1", *coordinates)


@pytest.mark.parametrize("coordinates", [(0, 0, 0, 10), (0, 0, 10, 0), (10, 0, 0, 10), (0, 10, 10, 0)])
def test_rect_refuses_empty(coordinates):
    with pytest.raises(ValueError, match="metal1"):
        Rect("metal1", *coordinates)


def test_rect_of_one_grid_step():
    rect = Rect("metal1", 0, 0, 1, 1)
    assert (rect.width, rect.height) == (1, 1)


def test_moved_and_mirrored_keep_size():
    rect = Rect("poly", 3, 5, 13, 25)
    for other in (rect.moved(-7, 4), rect.mirrored_x(), rect.mirrored_y(2)):
        assert (other.width, other.height) == (10, 20)
    assert rect.mirrored_x() == Rect("poly", -13, 5, -3, 25)
    assert rect.mirrored_x(4).mirrored_x(4) == rect
    assert rect.mirrored_y(2).mirrored_y(2) == rect


def test_bbox_of_nothing_fails():
    with pytest.raises(ValueError):
        bbox([])


def test_place_mirrors_and_renames():
    child = Cell("child")
    child.add("metal1", 2, 0, 6, 4)
    child.label("A", child.rects[0])
    child.devices.append({"name": "M1", "kind": "n"})
    parent = Cell("parent").place(child, dx=100, mirror_x=True, prefix="X1_", keep_labels=True)
    assert parent.rects == [Rect("metal1", 94, 0, 98, 4)]
    assert parent.labels[0].text == "A"
    assert parent.labels[0].rect == parent.rects[0]
    assert parent.devices == [{"name": "X1_M1", "kind": "n"}]

import pytest

from levsab import magic


def test_rect_orders_its_corners_and_snaps():
    assert magic.rect(2.0, 3.0, 1.0, 0.5) == (1.0, 0.5, 2.0, 3.0)
    assert magic.rect(0.0, 0.0, 1.0021, 1.0029) == pytest.approx((0.0, 0.0, 1.0, 1.005))


def test_square_about_its_centre():
    assert magic.square(1.0, 2.0, 0.5) == pytest.approx((0.75, 1.75, 1.25, 2.25))


def test_grow_by_a_margin():
    assert magic.grow((0.0, 0.0, 1.0, 2.0), 0.125) == pytest.approx((-0.125, -0.125, 1.125, 2.125))


@pytest.mark.parametrize("boxes", [[(0, 0, 1, 1), (2, -1, 3, 0.5)], [(2, -1, 3, 0.5), (0, 0, 1, 1)]])
def test_union_in_either_order(boxes):
    assert magic.union(boxes) == pytest.approx((0.0, -1.0, 3.0, 1.0))


def test_union_of_nothing_fails():
    with pytest.raises(ValueError):
        magic.union([])

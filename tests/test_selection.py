import pytest

from efidle import selection


@pytest.mark.parametrize("items, least, greatest", [([3, 1, 2], 1, 3), ([1, 3, 2], 1, 3), ([2, 3, 1], 1, 3)])
def test_unequal_values_in_any_order(items, least, greatest):
    assert selection.least(items, lambda item: item) == least
    assert selection.greatest(items, lambda item: item) == greatest


def test_first_of_equals_is_kept():
    items = [("a", 1), ("b", 1), ("c", 0), ("d", 0)]
    assert selection.least(items, lambda item: item[1]) == ("c", 0)
    assert selection.greatest(items, lambda item: item[1]) == ("a", 1)


def test_no_items_give_none():
    assert selection.least([], lambda item: item) is None

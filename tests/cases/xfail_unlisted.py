import pytest


@pytest.mark.xfail(strict=True, reason="at ss the efidle set draws more than the kit's")
def test_reason_without_a_key():
    assert False


@pytest.mark.xfail(strict=True)
def test_no_reason():
    assert False


@pytest.mark.xfail
def test_bare_mark():
    assert False


@pytest.mark.xfail(strict=True, reason=f"block:spare_set:ss {1 + 1}")
def test_reason_not_literal():
    assert False


@pytest.mark.xfail(strict=True, reason="")
def test_empty_reason():
    assert False


def test_imperative():
    pytest.xfail("block:other imperative")


@pytest.mark.parametrize("value", [1, pytest.param(2, marks=pytest.mark.xfail(reason="block:other in a parameter"))])
def test_parameter(value):
    assert value == 1


pytestmark = pytest.mark.xfail

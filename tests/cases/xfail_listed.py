import pytest


@pytest.mark.xfail(strict=True, reason="block:spare_set:ss the efidle set draws more than the kit's at ss")
def test_listed():
    assert False

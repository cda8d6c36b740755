import pytest

from tunvik import model_bench, zf


@pytest.mark.parametrize("codes, spare", [
    (zf.Codes(5, 86, 30, 7), 6),     # main 6 above its floor
    (zf.Codes(6, 86, 34, 2), 2),     # null 2 from the sum clamp
    (zf.Codes(3, 90, 45, 0), 0),     # pre at min(16, 48 - post)
    (zf.Codes(14, 84, 20, 10), 2),   # pre 2 under 16
    (zf.Codes(0, 80, 48, 0), 0),     # every clamp at once
])
def test_clamp_spare_is_the_tightest_clamp(codes, spare):
    assert model_bench.clamp_spare(codes) == spare


def test_clamp_spare_picks_the_worst_in_either_order():
    # main 1 above its floor with null at 5, then null at 1 with main 5 above its floor
    assert model_bench.clamp_spare(zf.Codes(2, 81, 40, 5)) == 1
    assert model_bench.clamp_spare(zf.Codes(2, 85, 40, 1)) == 1
    assert model_bench.clamp_spare(zf.Codes(2, 83, 40, 3)) == 3


def test_cursor_names():
    assert [model_bench.cursor_name(cursor) for cursor in (-1, 0, 1)] == ["m1", "0", "p1"]

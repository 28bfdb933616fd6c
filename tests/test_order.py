# ------------------------------------------------------------------------------
# test_order.py : unit order of the four patterns
# ------------------------------------------------------------------------------

import pytest

from model import order

# levels A B C D as 0 1 2 3, by pattern and quadrant
SQUARE = [
    [0, 1, 2, 3],
    [1, 2, 3, 0],
    [2, 3, 0, 1],
    [3, 0, 1, 2],
]


def test_levels_follow_the_cyclic_square():
    assert [[order.level(p, q) for q in range(4)] for p in range(4)] == SQUARE


def test_each_quadrant_takes_each_level_once():
    for quadrant in range(4):
        assert sorted(order.level(p, quadrant) for p in range(4)) == [0, 1, 2, 3]


@pytest.mark.parametrize("pattern", range(4))
def test_codes_are_thermometric(pattern):
    previous = set()
    for code in range(256):
        now = order.units_on(pattern, code)
        assert len(now) == code
        assert previous <= now
        previous = now


@pytest.mark.parametrize("pattern", range(4))
def test_spare_is_never_on(pattern):
    spare = order.spare(pattern)
    assert spare not in order.units_on(pattern, 255)
    # the spare is row 7, column 7 of the quadrant that holds level D
    quadrant = spare // 64
    assert order.level(pattern, quadrant) == 3
    assert spare % 64 == 63


def test_mid_scale_fills_levels_a_and_b():
    # pattern 1 puts A on quadrant 3 and B on quadrant 0
    on = order.units_on(1, 128)
    assert on == set(range(192, 256)) | set(range(0, 64))


def test_row_column_rule_inside_partial_quadrant():
    # code 75 under pattern 0: quadrant 0 full, then rows 0 and 1 of quadrant 1 minus its last 5 cells
    on = order.units_on(0, 75)
    assert on == set(range(64)) | set(range(64, 64 + 11))


def test_out_of_range_code_fails():
    with pytest.raises(ValueError):
        order.units_on(0, 256)
    with pytest.raises(ValueError):
        order.units_on(4, 0)


def test_written_views_agree(tmp_path):
    order.write_vectors(tmp_path)
    order.write_thresholds(tmp_path)
    lines = (tmp_path / "order.hex").read_text().split()
    assert len(lines) == 1024
    pattern, code, vector = int(lines[300][0], 16), int(lines[300][1:3], 16), int(lines[300][3:], 16)
    assert vector == order.on_vector(pattern, code)
    assert ".param th377 = {(psel==0)*255 + (psel==1)*63 + (psel==2)*127 + (psel==3)*191}" in (tmp_path / "thresholds.spice").read_text()

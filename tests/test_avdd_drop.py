# ------------------------------------------------------------------------------
# test_avdd_drop.py : AVDD strap network solution
# ------------------------------------------------------------------------------

import os
import pathlib

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db
import pytest

from layout import avdd_drop
from layout.avdd_drop import Strap, solve, tap_drops

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "unit_array.gds"
TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / avdd_drop.MAGIC_TECH
SHEET = {"met4": 0.047, "met5": 0.029, "via4": 0.38}


# ------------------------------------------------------------------------------
# Networks with a known answer
# ------------------------------------------------------------------------------

def test_one_strap_fed_at_one_end():
    straps = [Strap("met5", 0, 0, 100, 2), Strap("met4", 99, -1, 100, 3)]
    drop = solve(straps, [(99.5, 1, 0.38)], [(99.5, 1, 512e-6)], [(0, 1)], SHEET)
    assert drop == pytest.approx(512e-6 * (0.029 * 99.5 / 2 + 0.38), rel=1e-6)


def test_strap_fed_at_both_ends():
    # a centre tap sees the two halves in parallel, a quarter of the end-fed drop
    straps = [Strap("met5", 0, 0, 100, 2), Strap("met4", 49.5, -1, 50.5, 3)]
    drop = solve(straps, [(50, 1, 1e-9)], [(50, 1, 1e-3)], [(0, 1), (100, 1)], SHEET)
    assert drop == pytest.approx(1e-3 * 0.029 * 100 / 2 / 4, rel=1e-4)


def test_worst_tap_is_taken_whichever_order():
    straps = [Strap("met5", 0, 0, 100, 2), Strap("met4", 0, -1, 100, 3)]
    vias = [(0.5, 1, 1e-9)]
    taps = [(20, 1, 1e-4), (80, 1, 1e-4)]
    forward = solve(straps, vias, taps, [(0.5, 1)], SHEET)
    backward = solve(straps, vias, taps[::-1], [(0.5, 1)], SHEET)
    expected = 0.047 / 4 * (19.5 * 2e-4 + 60 * 1e-4)
    assert forward == pytest.approx(expected, rel=1e-6)
    assert backward == pytest.approx(expected, rel=1e-6)


def test_each_tap_gets_its_own_drop_in_tap_order():
    straps = [Strap("met5", 0, 0, 100, 2), Strap("met4", 0, -1, 100, 3)]
    vias = [(0.5, 1, 1e-9)]
    taps = [(20, 1, 1e-4), (80, 1, 1e-4)]
    near = 0.047 / 4 * 19.5 * 2e-4
    far = near + 0.047 / 4 * 60 * 1e-4
    assert list(tap_drops(straps, vias, taps, [(0.5, 1)], SHEET)) == pytest.approx([near, far], rel=1e-6)
    assert list(tap_drops(straps, vias, taps[::-1], [(0.5, 1)], SHEET)) == pytest.approx([far, near], rel=1e-6)


def test_tap_off_every_strap_fails():
    with pytest.raises(ValueError, match="no met4 strap"):
        solve([Strap("met5", 0, 0, 100, 2)], [], [(50, 1, 1e-3)], [(0, 1)], SHEET)


def test_network_without_feed_fails():
    straps = [Strap("met5", 0, 0, 100, 2), Strap("met4", 99, -1, 100, 3)]
    with pytest.raises(ValueError, match="no tap or no feed"):
        solve(straps, [(99.5, 1, 0.38)], [(99.5, 1, 1e-3)], [], SHEET)


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def test_kit_sheet_resistances():
    if not TECH.exists():
        pytest.fail(f"{TECH} is missing")
    assert avdd_drop.kit_resistances(str(TECH)) == SHEET


def test_garbled_tech_file_fails(tmp_path):
    path = tmp_path / "garbled.tech"
    path.write_text("tech\nextract\n style x\n resist (allm5)/metal5 29\nend\n")
    with pytest.raises(ValueError, match="met4"):
        avdd_drop.kit_resistances(str(path))


# ------------------------------------------------------------------------------
# Drawn array
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing; make layout writes it")
    layout = db.Layout()
    layout.read(str(GDS))
    return layout


def test_drawn_array_within_1_mv():
    drop = avdd_drop.drop_mv(str(GDS), str(TECH))
    assert 0 < drop < 1


def single_feed_copy(drawn, path, width):
    """The drawn array with its met5 mesh replaced by one feed strap along the
    top edge, fed at its left end, as a weak feed would be drawn."""
    copy = drawn.dup()
    top = copy.top_cell()
    for pair in ((72, 20), (71, 44), (72, 5)):
        top.shapes(copy.find_layer(*pair)).clear()
    straps = db.Region(top.begin_shapes_rec(copy.find_layer(71, 20)))
    edge = max(box.top for box in (polygon.bbox() for polygon in straps.each()))
    left = min(polygon.bbox().left for polygon in straps.each())
    right = max(polygon.bbox().right for polygon in straps.each())
    scale = copy.dbu
    top.shapes(copy.find_layer(72, 20)).insert(db.Box(left, edge - round(width / scale), right, edge))
    for polygon in straps.each():
        box = polygon.bbox()
        x, y = box.center().x, edge - round(0.5 / scale)
        top.shapes(copy.find_layer(71, 44)).insert(db.Box(x - 400, y - 400, x + 400, y + 400))
    top.shapes(copy.find_layer(72, 5)).insert(db.Text("AVDD", left + 500, edge - 500))
    copy.write(str(path))
    return avdd_drop.drop_mv(str(path), str(TECH))


def test_narrowed_feed_strap_fails(drawn, tmp_path):
    wide = single_feed_copy(drawn, tmp_path / "wide.gds", 20.0)
    narrow = single_feed_copy(drawn, tmp_path / "narrow.gds", 1.0)
    assert wide < 1
    assert narrow > 1


def test_layout_without_avdd_label_fails(drawn, tmp_path):
    copy = drawn.dup()
    copy.top_cell().shapes(copy.find_layer(72, 5)).clear()
    path = tmp_path / "unlabelled.gds"
    copy.write(str(path))
    with pytest.raises(ValueError, match="no AVDD label"):
        avdd_drop.drop_mv(str(path), str(TECH))


def test_layout_with_a_unit_missing_fails(drawn, tmp_path):
    copy = drawn.dup()
    unit = copy.cell(avdd_drop.UNIT_CELL).cell_index()
    instance = next(item for item in copy.top_cell().each_inst() if item.cell_index == unit)
    instance.delete()
    path = tmp_path / "short.gds"
    copy.write(str(path))
    with pytest.raises(ValueError, match="255 units"):
        avdd_drop.drop_mv(str(path), str(TECH))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        avdd_drop.drop_mv(str(tmp_path / "absent.gds"), str(TECH))


# ------------------------------------------------------------------------------
# Drop at each unit
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def unit_drops():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing; make layout writes it")
    return avdd_drop.unit_drops(str(GDS), str(TECH))


def test_every_unit_has_a_drop(unit_drops):
    assert sorted(unit_drops) == list(range(256))
    assert all(drop > 0 for drop in unit_drops.values())
    assert 1000 * max(unit_drops.values()) == pytest.approx(avdd_drop.drop_mv(str(GDS), str(TECH)), rel=1e-12)


def test_drop_is_largest_away_from_the_fed_sides(unit_drops):
    # the met5 rows are fed from the bars on the left and right edges
    for quadrant in range(4):
        for row in range(8):
            base = 64 * quadrant + 8 * row
            edge, inner = (base, base + 7) if quadrant % 2 == 0 else (base + 7, base)
            assert unit_drops[inner] > 1.2 * unit_drops[edge], f"quadrant {quadrant} row {row}"


def relabelled(drawn, path, change):
    copy = drawn.dup()
    index = copy.find_layer(70, 5)
    texts = {shape.text_string: shape for shape in copy.top_cell().shapes(index).each() if shape.is_text()}
    change(texts)
    copy.write(str(path))
    return str(path)


def test_drops_follow_the_pin_labels(drawn, unit_drops, tmp_path):
    def swap(texts):
        texts["u000"].text_string, texts["u007"].text_string = "u007", "u000"

    swapped = avdd_drop.unit_drops(relabelled(drawn, tmp_path / "swapped.gds", swap), str(TECH))
    assert swapped[0] == pytest.approx(unit_drops[7], rel=1e-12)
    assert swapped[7] == pytest.approx(unit_drops[0], rel=1e-12)
    assert unit_drops[7] > 1.2 * unit_drops[0]


def test_unit_without_its_label_fails(drawn, tmp_path):
    def remove(texts):
        texts["u123"].delete()

    with pytest.raises(ValueError, match="0 u pin labels"):
        avdd_drop.unit_drops(relabelled(drawn, tmp_path / "unlabelled.gds", remove), str(TECH))


def test_unit_with_a_doubled_label_fails(drawn, tmp_path):
    def double(texts):
        texts["u123"].text_string = "u124"

    with pytest.raises(ValueError, match="each unit once"):
        avdd_drop.unit_drops(relabelled(drawn, tmp_path / "doubled.gds", double), str(TECH))

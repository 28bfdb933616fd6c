# ------------------------------------------------------------------------------
# test_layout.py : unit positions in the drawn array
# ------------------------------------------------------------------------------

import os
import pathlib

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db
import pytest

from model import order

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "unit_array.gds"

LAYERS = {"diff": (65, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20)}
LABEL = (70, 5)
CHAIN = ["met3", "via2", "met2", "via", "met1", "mcon", "li", "licon", "diff"]
CASCODE_WIDTH = 3.0


# ------------------------------------------------------------------------------
# Reading the drawn metal
# ------------------------------------------------------------------------------

def load(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; make layout writes it")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def flat_regions(layout):
    top = layout.top_cell()
    regions = {}
    for name, pair in LAYERS.items():
        index = layout.find_layer(*pair)
        if index is None:
            pytest.fail(f"layer {name} {pair} is missing")
        regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
    return regions


def unit_labels(layout):
    index = layout.find_layer(*LABEL)
    labels = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text() and shape.text_string.startswith("u"):
            name = shape.text_string
            assert name not in labels, f"label {name} appears twice"
            labels[name] = shape.text_pos
    return labels


def cascode_grid(regions):
    """Column and row origins of the cascode diffusions, rows from the top."""
    boxes = [polygon.bbox() for polygon in regions["diff"].each()]
    cascodes = [box for box in boxes if abs(box.width() - CASCODE_WIDTH / 0.001) < 1]
    columns = sorted({box.left for box in cascodes})
    rows = sorted({box.bottom for box in cascodes}, reverse=True)
    return cascodes, columns, rows


def trace(regions, point):
    """The cascode diffusion that the met3 under a label reaches, down the via stack."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = regions["met3"].interacting(probe)
    for name in CHAIN[1:]:
        found = regions[name].interacting(found)
    return [polygon.bbox() for polygon in found.each()]


def positions(layout):
    """For each u label: the (quadrant, row, column) of the unit its metal reaches,
    and whether the label sits in that unit's own slot."""
    regions = flat_regions(layout)
    _, columns, rows = cascode_grid(regions)
    assert len(columns) == 18 and len(rows) == 18, "the array is not 16 x 16 with a dummy ring"
    pitch_x, pitch_y = columns[1] - columns[0], rows[0] - rows[1]
    found = {}
    for name, point in unit_labels(layout).items():
        reached = trace(regions, point)
        assert len(reached) == 1, f"{name} reaches {len(reached)} diffusions"
        box = reached[0]
        slot_x, slot_y = columns.index(box.left) - 1, rows.index(box.bottom) - 1
        assert 0 <= slot_x < 16 and 0 <= slot_y < 16, f"{name} reaches a dummy"
        quadrant = 2 * (slot_y // 8) + slot_x // 8
        own = box.left <= point.x < box.left + pitch_x and box.bottom <= point.y < box.bottom + pitch_y
        found[name] = ((quadrant, slot_y % 8, slot_x % 8), own)
    return found


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    return load(GDS)


def test_every_unit_drives_its_own_pin(drawn):
    found = positions(drawn)
    expected = {f"u{order.unit_name(unit)}": divmod(unit, 64) for unit in range(order.UNITS)}
    assert sorted(found) == sorted(expected)
    for name, ((quadrant, row, column), own) in found.items():
        assert (quadrant, 8 * row + column) == expected[name], f"{name} is drawn at {quadrant} {row} {column}"
        assert own, f"the {name} label is not at its own unit's end of the route"


def test_spare_is_the_bottom_right_unit(drawn):
    found = positions(drawn)
    spare = f"u{order.unit_name(order.spare(0))}"
    assert found[spare][0] == (3, 7, 7)


def test_swapped_routes_fail(drawn, tmp_path):
    # Swapping the pins of two routes is what a crossed pair of u wires looks
    # like from outside the array.
    copy = drawn.dup()
    index = copy.find_layer(*LABEL)
    texts = {shape.text_string: shape for shape in copy.top_cell().shapes(index).each() if shape.is_text()}
    first, second = texts["u012"], texts["u013"]
    first.text_string, second.text_string = "u013", "u012"
    path = tmp_path / "swapped.gds"
    copy.write(str(path))
    found = positions(load(path))
    wrong = [name for name, ((quadrant, row, column), _) in found.items()
             if name != f"u{quadrant}{row}{column}"]
    assert sorted(wrong) == ["u012", "u013"]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        load(tmp_path / "absent.gds")

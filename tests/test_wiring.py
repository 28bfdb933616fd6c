# ------------------------------------------------------------------------------
# test_wiring.py : control nets followed to their units
# ------------------------------------------------------------------------------

import itertools
import os
import pathlib
import re

import pytest

import netlist

UNITS = [f"{q}{r}{c}" for q, r, c in itertools.product(range(4), range(8), range(8))]
LEAVES = {"rs_latch", "switch_pair", "unit_source"}

BENCHES = netlist.SPICE.parent / "benches"
BENCH_FILES = ["decoder_cosim.spice", "decoder_outputs.spice", "dut.spice"]
OUTPUT_CELL = "sky130_fd_sc_hd__buf_4"
SOURCE_PATH = re.compile(r"xdut\.xarray\.xquad(\d)\.xrow(\d)\.xunit(\d)")


@pytest.fixture(scope="module")
def leaves():
    circuits = netlist.read(sorted(netlist.SPICE.glob("*.spice")))
    found = netlist.flatten(circuits, "hohen_steer_core", LEAVES)
    return {cell: [leaf for leaf in found if leaf.cell == cell] for cell in LEAVES}


def only(items, what):
    assert len(items) == 1, f"{what}: {len(items)} found"
    return items[0]


def test_every_unit_has_one_latch_switch_and_source(leaves):
    for cell in LEAVES:
        assert len(leaves[cell]) == 256, cell


@pytest.mark.parametrize("unit", UNITS)
def test_control_reaches_its_own_unit(leaves, unit):
    latch = only([leaf for leaf in leaves["rs_latch"] if leaf.pins["d"] == f"t{unit}"], f"latch of t{unit}")
    switch = only([leaf for leaf in leaves["switch_pair"] if leaf.pins["gp"] == latch.pins["gp"]], f"switch of t{unit}")
    assert switch.pins["gn"] == latch.pins["gn"]
    assert switch.pins["u"] == f"u{unit}"
    assert (switch.pins["outp"], switch.pins["outn"]) == ("outp", "outn")
    only([leaf for leaf in leaves["unit_source"] if leaf.pins["u"] == f"u{unit}"], f"source of u{unit}")


def test_latches_share_the_row_clock_of_their_quadrant_row(leaves):
    clocks = {}
    for leaf in leaves["rs_latch"]:
        row = leaf.pins["d"][1:3]
        clocks.setdefault(row, set()).add(leaf.pins["clk"])
    assert len(clocks) == 32
    assert all(len(nets) == 1 for nets in clocks.values())
    assert len({net for nets in clocks.values() for net in nets}) == 32


def test_flatten_rejects_a_wrong_port_count(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt leaf a b\n.ends\n.subckt top x\nXl x leaf\n.ends\n")
    with pytest.raises(ValueError):
        netlist.flatten(netlist.read([path]), "top", {"leaf"})


# ------------------------------------------------------------------------------
# Decoder outputs through the output cells to their units
# ------------------------------------------------------------------------------

def kit_cells():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = pathlib.Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    assert path.is_file(), f"{path} is missing"
    return path


def bench_leaves(benches):
    """Leaves of the transient benches' circuit, from the decoder instance down."""
    files = [kit_cells(), *sorted(netlist.SPICE.glob("*.spice")), *(benches / name for name in BENCH_FILES)]
    circuits = netlist.read(files)
    found = netlist.flatten(circuits, netlist.TOP, LEAVES | {"decoder_cosim", OUTPUT_CELL})
    return {cell: [leaf for leaf in found if leaf.cell == cell] for cell in LEAVES | {"decoder_cosim", OUTPUT_CELL}}


def unit_reached(leaves, unit):
    """Position of the unit source that the decoder output on<unit> steers."""
    decoder = only(leaves["decoder_cosim"], "decoder")
    control = decoder.pins[f"on{unit}"]
    cell = only([leaf for leaf in leaves[OUTPUT_CELL] if leaf.pins["a"] == control], f"output cell of on{unit}")
    latch = only([leaf for leaf in leaves["rs_latch"] if leaf.pins["d"] == cell.pins["x"]], f"latch of on{unit}")
    switch = only([leaf for leaf in leaves["switch_pair"] if leaf.pins["gp"] == latch.pins["gp"]], f"switch of on{unit}")
    assert switch.pins["gn"] == latch.pins["gn"], f"on{unit}: GN of latch and switch differ"
    source = only([leaf for leaf in leaves["unit_source"] if leaf.pins["u"] == switch.pins["u"]], f"source of on{unit}")
    position = SOURCE_PATH.fullmatch(source.path)
    assert position, f"on{unit}: source at {source.path}"
    return "".join(position.groups())


def misplaced(benches):
    leaves = bench_leaves(benches)
    assert len(leaves[OUTPUT_CELL]) == len(UNITS)
    return {unit: reached for unit in UNITS if (reached := unit_reached(leaves, unit)) != unit}


def test_every_decoder_output_reaches_its_own_unit():
    assert misplaced(BENCHES) == {}


def test_two_output_cells_exchanged_inside_a_quadrant_are_found(tmp_path):
    for name in BENCH_FILES:
        (tmp_path / name).write_text((BENCHES / name).read_text())
    cells = tmp_path / "decoder_outputs.spice"
    text = cells.read_text()
    exchanged = text.replace("VDDD t123 sky130", "VDDD t_swap sky130").replace(
        "VDDD t124 sky130", "VDDD t123 sky130").replace("VDDD t_swap sky130", "VDDD t124 sky130")
    assert exchanged.count("VDDD t123 sky130") == 1 and exchanged != text
    cells.write_text(exchanged)
    assert misplaced(tmp_path) == {"123": "124", "124": "123"}

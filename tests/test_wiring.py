# ------------------------------------------------------------------------------
# test_wiring.py : control nets followed to their units
# ------------------------------------------------------------------------------

import itertools

import pytest

import netlist

UNITS = [f"{q}{r}{c}" for q, r, c in itertools.product(range(4), range(8), range(8))]
LEAVES = {"rs_latch", "switch_pair", "unit_source"}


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

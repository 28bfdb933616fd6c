# ------------------------------------------------------------------------------
# test_headroom.py : least-unit margins of the headroom bench
# ------------------------------------------------------------------------------

import pathlib

import pytest

from measure import headroom
from measure.figures import MeasureError
from model import order

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = "".join((ROOT / "spice" / f"{block}.spice").read_text()
                    for block in ("unit_source", "unit_row", "unit_quadrant", "unit_array"))
PATTERN = 2
CODE = 255

# typical margins in mV, and the device's V_DSAT in V
TYPICAL = {"source": 80.0, "cascode": 90.0, "switch": 120.0}
VDSAT = 0.2


# ------------------------------------------------------------------------------
# Synthetic operating points
# ------------------------------------------------------------------------------

def row_values(devices, low, code):
    """{vector: value} at one code, every margin typical but those in low ((kind, unit): mV)."""
    on = order.units_on(PATTERN, code)
    values = {}
    for unit, paths in sorted(devices.items()):
        side, other = ("p", "n") if unit in on else ("n", "p")
        vectors = {
            "source": lambda param: headroom.array_vector(paths["source"], headroom.SOURCE_MODEL, param),
            "cascode": lambda param: headroom.array_vector(paths["cascode"], headroom.CASCODE_MODEL, param),
            "switch": lambda param, side=side: headroom.switch_vector(unit, side, param),
        }
        for kind, vector in vectors.items():
            margin = low.get((kind, unit), TYPICAL[kind])
            values[vector("vds")] = -(VDSAT + margin / 1e3)
            values[vector("vdsat")] = -VDSAT
            values[vector("id")] = -2e-6
        values[headroom.switch_vector(unit, other, "vds")] = -0.01
        values[headroom.switch_vector(unit, other, "vdsat")] = -VDSAT
        values[headroom.switch_vector(unit, other, "id")] = -1e-12
    values.update({node: 0.5 for node in headroom.BIAS_NODES})
    return values


def write_sweep(path, devices, lows=None, garble=None):
    """wrdata file of a .dc down over the codes of lows {code: low}, as the bench writes it."""
    lows = lows or {CODE: {}}
    rows = [(code, row_values(devices, low, code)) for code, low in sorted(lows.items(), reverse=True)]
    names = ["v-sweep", *rows[0][1]]
    assert names[1].endswith("[vds]")
    text = [" ".join(names)]
    text += [" ".join(f"{value:.9e}" for value in [code, *(values[name] for name in names[1:])]) for code, values in rows]
    if garble:
        text[-1] = garble(text[-1])
    path.write_text("\n".join(text) + "\n")
    return path


@pytest.fixture(scope="module")
def devices():
    return headroom.array_devices(SCHEMATIC)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_every_unit_has_its_own_source_and_cascode(devices):
    assert len(devices) == order.UNITS
    assert len({paths["source"] for paths in devices.values()}) == order.UNITS
    assert devices[83]["cascode"] == "xquad1.xrow2.xunit3.xmcas"


def test_extracted_names_and_swapped_terminals_are_found():
    ports = " ".join(f"u{order.unit_name(unit)}" for unit in range(order.UNITS))
    lines = [f".subckt unit_array AVDD VBP VBC {ports}"]
    for unit in range(order.UNITS):
        name = order.unit_name(unit)
        lines.append(f"X{2 * unit} AVDD VBP mid_{name} AVDD sky130_fd_pr__pfet_01v8 w=1 l=1.6")
        lines.append(f"X{2 * unit + 1} mid_{name} VBC u{name} AVDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1")
    lines += ["X999 AVDD AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1.6", ".ends"]
    found = headroom.array_devices("\n".join(lines))
    assert found[5] == {"source": "x10", "cascode": "x11"}


def test_a_unit_without_its_cascode_fails(devices):
    broken = SCHEMATIC.replace("XMCAS  U    VBC  mid", "XMCAS  U    VBP  mid")
    with pytest.raises(MeasureError, match="0 cascodes"):
        headroom.array_devices(broken)


# ------------------------------------------------------------------------------
# Least unit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["source", "cascode", "switch"])
@pytest.mark.parametrize("first, second", [(40.0, 60.0), (60.0, 40.0)])
def test_the_least_of_two_low_units_is_taken_in_either_order(tmp_path, devices, kind, first, second):
    low = {(kind, 17): first, (kind, 200): second}
    path = write_sweep(tmp_path / "sweep.txt", devices, {CODE: low})
    readings = {CODE: headroom.unit_margins(headroom.read_wrdata(path), devices, PATTERN, CODE)}
    value, unit, code = headroom.least(readings, kind)
    assert value == pytest.approx(40.0, abs=1e-6)
    assert unit == (17 if first < second else 200)
    assert code == CODE


def test_the_least_over_codes_is_taken(tmp_path, devices):
    lows = {255: {("cascode", 3): 70.0}, 128: {}, 0: {("cascode", 9): 55.0}}
    path = write_sweep(tmp_path / "sweep.txt", devices, lows)
    found = headroom.report(_netlist(tmp_path), path, [255, 128, 0], PATTERN, ["source", "cascode"])
    assert found["cascode"][1:] == (9, 0)


def _netlist(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(SCHEMATIC)
    return path


def test_the_report_prints_the_rows_figures(tmp_path, devices, capsys):
    path = write_sweep(tmp_path / "sweep.txt", devices, {CODE: {("source", 100): 44.0}})
    headroom.report(_netlist(tmp_path), path, [CODE], PATTERN, ["source", "cascode"])
    printed = capsys.readouterr().out
    assert "source_margin_mv = 44" in printed
    assert "margin_mv = 44" in printed
    assert f"unit {order.unit_name(100)}" in printed


# ------------------------------------------------------------------------------
# Files that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble", [
    lambda row: row.replace("e-", "x-", 1),
    lambda row: " ".join(row.split()[:-5]),
    lambda row: row.replace(row.split()[1], "nan", 1),
])
def test_a_garbled_operating_point_fails(tmp_path, devices, garble):
    path = write_sweep(tmp_path / "sweep.txt", devices, garble=garble)
    with pytest.raises(MeasureError):
        headroom.unit_margins(headroom.read_wrdata(path), devices, PATTERN, CODE)


def test_a_sweep_without_the_code_fails(tmp_path, devices):
    path = write_sweep(tmp_path / "sweep.txt", devices, {128: {}})
    with pytest.raises(MeasureError, match="code 255 0 times"):
        headroom.unit_margins(headroom.read_wrdata(path), devices, PATTERN, CODE)


def test_a_switch_that_is_not_on_fails(tmp_path, devices):
    path = write_sweep(tmp_path / "sweep.txt", devices)
    with pytest.raises(MeasureError, match="is not on"):
        headroom.unit_margins(headroom.read_wrdata(path), devices, (PATTERN + 1) % order.PATTERNS, CODE)


def test_the_command_fails_on_a_missing_file(tmp_path, devices):
    assert headroom.main(["--pattern", "0", "--netlist", str(_netlist(tmp_path)), str(tmp_path / "none.txt")]) == 1

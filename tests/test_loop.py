# ------------------------------------------------------------------------------
# test_loop.py : loop gain margins and the loop break
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

from measure import loop
from measure.figures import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(1, 10, 181)
sys.path.append(str(ROOT / "benches"))


def bench():
    spec = importlib.util.spec_from_file_location("gate_low_loop", ROOT / "benches" / "gate_low_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_pole(dc_gain, pole_hz, second_hz, third_hz=None):
    s = 1j * FREQUENCY
    gain = dc_gain / ((1 + s / pole_hz) * (1 + s / second_hz))
    if third_hz:
        gain = gain / (1 + s / third_hz)
    return gain


def write(path, injected, returned):
    lines = ["hz inj_re inj_im ret_re ret_im"]
    for f, a, b in zip(FREQUENCY, injected, returned):
        lines.append(f"{f:.9e} {a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# known answer: 1000 / (1 + s/1k) / (1 + s/1M) crosses near 786 kHz at 51.8 degrees
def test_two_pole_loop():
    unity, phase, gain = loop.margins(FREQUENCY, two_pole(1000, 1e3, 1e6))
    assert unity == pytest.approx(786e3, rel=0.01)
    assert phase == pytest.approx(51.8, abs=0.5)
    assert gain == math.inf


# known answer: three equal poles with a DC gain of 4 have 180 degrees at
# sqrt(3) times the pole, where |T| = 4 / 8, a gain margin of 6.02 dB
def test_three_pole_gain_margin():
    _, _, gain = loop.margins(FREQUENCY, two_pole(4, 1e6, 1e6, 1e6))
    assert gain == pytest.approx(20 * math.log10(2), abs=0.1)


def test_a_halved_second_pole_shows_a_smaller_margin():
    _, wide, _ = loop.margins(FREQUENCY, two_pole(1000, 1e3, 1e6))
    _, narrow, _ = loop.margins(FREQUENCY, two_pole(1000, 1e3, 0.5e6))
    assert narrow < wide - 10


def test_unstable_loop_gives_negative_gain_margin():
    _, phase, gain = loop.margins(FREQUENCY, two_pole(100, 1e6, 1e6, 1e6))
    assert gain < 0 and phase < 0


def test_loop_under_unity_fails():
    with pytest.raises(MeasureError, match="no crossover"):
        loop.margins(FREQUENCY, two_pole(0.8, 1e3, 1e6))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="positive feedback"):
        loop.margins(FREQUENCY, -two_pole(1000, 1e3, 1e6))


def test_non_finite_fails():
    gain = two_pole(1000, 1e3, 1e6)
    gain[5] = np.nan
    with pytest.raises(MeasureError):
        loop.margins(FREQUENCY, gain)


# ------------------------------------------------------------------------------
# Loop gain from the broken loop's nodes
# ------------------------------------------------------------------------------

def test_loop_gain_is_minus_return_over_injection(tmp_path):
    gain = two_pole(1000, 1e3, 1e6)
    injected = np.full(FREQUENCY.size, 0.5 + 0.1j)
    path = write(tmp_path / "loop.txt", injected, -gain * injected)
    frequency, read = loop.gain_of(path)
    assert np.allclose(read, gain)
    assert loop.margins(frequency, read)[1] == pytest.approx(loop.margins(FREQUENCY, gain)[1])


def test_swapped_nodes_fail(tmp_path):
    gain = two_pole(1000, 1e3, 1e6)
    injected = np.ones(FREQUENCY.size, dtype=complex)
    path = write(tmp_path / "loop.txt", -gain * injected, injected)
    with pytest.raises(MeasureError):
        loop.margins(*loop.gain_of(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("hz inj_re inj_im ret_re\n1 1 0 1\n2 1 0 1\n3 1 0 1\n")
    with pytest.raises(MeasureError, match="ret_im"):
        loop.gain_of(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        loop.gain_of(path)


# ------------------------------------------------------------------------------
# Loop break in the netlist
# ------------------------------------------------------------------------------

CELL = """.subckt gate_low_gen AVDD AVSS DVSS VBP VBC VLOW VBN
XFB     fvf_x  VBP    AVDD  AVDD  sky130_fd_pr__pfet_01v8  w=60.0  l=1.6
XFM1    fvf_x  VIN    VLOW  DVSS  sky130_fd_pr__nfet_01v8  w=8.0   l=0.15
XFM2    VLOW   fvf_x  DVSS  DVSS  sky130_fd_pr__nfet_01v8  w=10.0  l=0.15
XREPSW1  TOP    VLOW   UR    AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1.0
XREPSW2  TOP    VLOW   UR    AVDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1.0
.ends gate_low_gen"""


def test_inner_break_moves_one_gate_and_keeps_its_load():
    lines = bench().subcircuit("* x\n" + CELL + "\n.end\n", "gate_low_gen")
    name, broken, internal = bench().broken(lines, "XFM2", 2, "fvf_x", True)
    text = "\n".join(broken)
    assert internal and broken[0].split()[-3:] == ["BRK", "DUMMYD", "fvf_x"]
    assert "XFM2  VLOW  BRK  DVSS" in text
    assert "XFM2DUMMY  DUMMYD  fvf_x  DVSS" in text
    assert "XFM1    fvf_x  VIN    VLOW" in text


def test_servo_break_on_a_port_adds_no_drive_port():
    lines = bench().subcircuit(CELL, "gate_low_gen")
    _, broken, internal = bench().broken(lines, r"XREPSW\d*", 2, "VLOW", False)
    text = "\n".join(broken)
    assert not internal and "XREPSW1  TOP  BRK  UR" in text and "XREPSW2  TOP  BRK  UR" in text
    assert not any("DUMMY " in line.split()[0] + " " for line in broken[1:] if line.split())


def test_break_on_a_wrong_node_fails():
    lines = bench().subcircuit(CELL, "gate_low_gen")
    with pytest.raises(MeasureError, match="not on"):
        bench().broken(lines, "XFM2", 2, "VIN", True)


def test_missing_instance_fails():
    lines = bench().subcircuit(CELL, "gate_low_gen")
    with pytest.raises(MeasureError, match="no instance"):
        bench().broken(lines, "XFM3", 2, "fvf_x", True)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        bench().subcircuit(CELL, "bias_gen")


def test_servo_closed_reads_the_loop_gain_at_its_lowest_frequency():
    module = bench()
    assert module.servo_closed(FREQUENCY, two_pole(1.3, 1e3, 1e6))
    assert not module.servo_closed(FREQUENCY, two_pole(0.8, 1e3, 1e6))
    with pytest.raises(MeasureError):
        module.servo_closed(FREQUENCY[40:], two_pole(1.3, 1e3, 1e6)[40:])

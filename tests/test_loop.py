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


# ------------------------------------------------------------------------------
# Servo draws
# ------------------------------------------------------------------------------

OPEN = two_pole(0.5, 1e3, 1e6)
CLOSED = two_pole(1000, 1e3, 1e6)
CLOSED_NARROW = two_pole(1000, 1e3, 0.2e6, 5e6)


def figures(lines):
    """Lines 'name = number' as signoff reads them."""
    found = {}
    for line in lines:
        words = line.split(" = ")
        if len(words) == 2 and words[0].isidentifier():
            found[words[0]] = float(words[1])
    return found


class FakeDraws:
    """Loop gains by seed, with the seeds asked for in order."""

    def __init__(self, gains):
        self.gains = gains
        self.asked = []

    def __call__(self, seed):
        self.asked.append(seed)
        return FREQUENCY, self.gains.get(seed, OPEN)


def test_a_run_without_mismatch_has_one_draw():
    assert bench().draw_seeds(None) == [None]


def test_draws_start_from_the_samples_own_seed():
    module = bench()
    seeds = module.draw_seeds(3)
    assert seeds[0] == 3 and len(seeds) == module.SERVO_DRAWS
    assert seeds == [3 + 100 * draw for draw in range(module.SERVO_DRAWS)]


def test_no_two_samples_share_a_seed():
    module = bench()
    for block in (0, 7):
        own = [block * 10_000 + sample for sample in range(1, 100)]
        every = [seed for sample in own for seed in module.draw_seeds(sample)]
        assert len(every) == len(set(every))
        assert all(block * 10_000 < seed < (block + 1) * 10_000 for seed in every)


def test_a_sample_from_100_up_is_refused():
    module = bench()
    for seed in (100, 101, 10_000, 71_500):
        with pytest.raises(MeasureError, match="another sample"):
            module.draw_seeds(seed)
    with pytest.raises(MeasureError):
        module.draw_seeds(1, draws=101)


def test_draws_stop_at_the_first_that_closes():
    module = bench()
    fake = FakeDraws({202: CLOSED, 302: CLOSED})
    tried = module.servo_draws(module.draw_seeds(2), fake)
    assert fake.asked == [2, 102, 202]
    assert [seed for seed, _, _ in tried] == fake.asked


def test_a_closed_own_draw_adds_none():
    module = bench()
    fake = FakeDraws({5: CLOSED})
    module.servo_draws(module.draw_seeds(5), fake)
    assert fake.asked == [5]


def test_draws_end_at_the_count():
    module = bench()
    fake = FakeDraws({})
    tried = module.servo_draws(module.draw_seeds(1), fake)
    assert len(tried) == len(fake.asked) == module.SERVO_DRAWS


def test_report_of_an_added_draw_names_its_seed_and_margins():
    module = bench()
    tried = module.servo_draws(module.draw_seeds(2), FakeDraws({202: CLOSED_NARROW}))
    found = figures(module.servo_report(tried))
    unity, phase, gain = loop.margins(FREQUENCY, CLOSED_NARROW)
    assert found["servo_closed"] == 0 and found["servo_draws"] == 3 and found["servo_seed"] == 202
    assert found["servo_dc_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert found["servo_phase_margin_deg"] == pytest.approx(phase, abs=1e-4)
    assert found["servo_gain_margin_db"] == pytest.approx(gain, abs=1e-4)
    assert found["servo_unity_mhz"] == pytest.approx(unity / 1e6, rel=1e-5)


def test_report_when_no_draw_closes_prints_no_margin():
    module = bench()
    lines = module.servo_report(module.servo_draws(module.draw_seeds(1), FakeDraws({})))
    found = figures(lines)
    assert found == {"servo_dc_gain_db": pytest.approx(20 * math.log10(0.5), abs=1e-3),
                     "servo_closed": 0, "servo_draws": module.SERVO_DRAWS}
    assert not any("inf" in line.split(" = ")[-1] for line in lines)
    assert f"on its clamp in all {module.SERVO_DRAWS} draws" in lines[-1]


def test_report_without_mismatch_names_no_seed():
    module = bench()
    found = figures(module.servo_report(module.servo_draws([None], FakeDraws({None: CLOSED_NARROW}))))
    assert found["servo_closed"] == 1 and found["servo_draws"] == 1 and "servo_seed" not in found


def test_a_phase_that_never_reaches_180_degrees_gives_no_gain_margin():
    lines = bench().margin_lines("servo", FREQUENCY, CLOSED)
    assert set(figures(lines)) == {"servo_unity_mhz", "servo_phase_margin_deg"}
    assert "no servo gain margin" in lines[-1]


# The servo's draws at ff close with 1 to 7 dB of loop gain at DC, so their
# crossover lies near the dominant pole, and even without XCVIN the phase
# margin stayed above 50 degrees (design note "Gate rail loops"). A synthetic
# draw of that gain with a pair of Q 1 at 1 MHz stands in for a circuit that
# fails the phase row.
def test_a_poorly_damped_closed_draw_falls_under_both_rows():
    s = 1j * FREQUENCY
    resonant = 1.9 / (1 + s / 0.6e6) / (1 + s / 1e6 + (s / 1e6) ** 2)
    module = bench()
    found = figures(module.servo_report(module.servo_draws([7, 107], FakeDraws({107: resonant}))))
    assert found["servo_seed"] == 107
    assert found["servo_phase_margin_deg"] == pytest.approx(33.1, abs=0.5)
    assert found["servo_gain_margin_db"] == pytest.approx(4.7, abs=0.2)


def test_an_added_seed_goes_ahead_of_the_header(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    module = bench()
    lines = module.deck("servo_seed1001", CELL, "cell_broken", ["* cell"], False, 1001).split("\n")
    header = lines.index(".include /run/header.spice")
    assert lines.index(".option seed = 1001") < header
    own = module.deck("servo", CELL, "cell_broken", ["* cell"], False).split("\n")
    assert not any(line.startswith(".option seed") for line in own)

# ------------------------------------------------------------------------------
# test_measure.py : bench figures on signals with known answers
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from measure import figures
from model import order

CODES = np.arange(256)


# ------------------------------------------------------------------------------
# INL and DNL
# ------------------------------------------------------------------------------

def test_ideal_transfer_has_no_error():
    inl, dnl = figures.inl_dnl(0.1 + 2e-3 * CODES)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_bow_gives_known_inl():
    # a parabola through both ends, 0.4 LSB high at mid-scale
    bow = 0.4 * 4 * CODES * (255 - CODES) / 255**2
    inl, _ = figures.inl_dnl(CODES + bow)
    assert np.max(inl) == pytest.approx(0.4, abs=2e-3)


def test_missing_code_step_gives_known_dnl():
    levels = CODES.astype(float)
    levels[128:] += 0.5
    _, dnl = figures.inl_dnl(levels)
    assert dnl[127] == pytest.approx(0.5 - 0.5 / 255, abs=1e-3)


def test_falling_transfer_fails():
    with pytest.raises(figures.MeasureError):
        figures.inl_dnl(-1.0 * CODES)


@pytest.mark.parametrize("levels", [np.arange(255.0), np.r_[np.arange(255.0), np.nan]])
def test_short_or_garbled_transfer_fails(levels):
    with pytest.raises(figures.MeasureError):
        figures.inl_dnl(levels)


# ------------------------------------------------------------------------------
# Level error against lines through zero
# ------------------------------------------------------------------------------

SAMPLED = [0, 63, 64, 65, 127, 128, 129, 191, 192, 193, 255]
UNIT = 2e-6 * 1e3


def levels(codes, outp_units=lambda k: k, outn_units=lambda k: 256 - k):
    return [outp_units(k) * UNIT for k in codes], [outn_units(k) * UNIT for k in codes]


def test_ideal_levels_have_no_error():
    outp, outn = levels(SAMPLED)
    assert figures.level_error_lsb(SAMPLED, outp, outn) == pytest.approx(0, abs=1e-9)


def test_one_unit_missing_above_mid_scale_is_one_lsb():
    outp, outn = levels(SAMPLED, outp_units=lambda k: k - (k == 128))
    assert figures.level_error_lsb(SAMPLED, outp, outn) == pytest.approx(1, abs=1e-9)


def test_half_scale_transfer_fails():
    outp, outn = levels(SAMPLED, outp_units=lambda k: min(k, 128))
    assert figures.level_error_lsb(SAMPLED, outp, outn) > 100


def test_inverted_transfer_fails():
    outp, outn = levels(SAMPLED, outp_units=lambda k: 256 - k, outn_units=lambda k: k)
    assert figures.level_error_lsb(SAMPLED, outp, outn) > 100


def test_unit_left_on_outp_at_code_zero_is_one_lsb():
    outp, outn = levels(SAMPLED, outp_units=lambda k: k + (k == 0), outn_units=lambda k: 256 - k - (k == 0))
    assert figures.level_error_lsb(SAMPLED, outp, outn) == pytest.approx(1, abs=1e-2)


def test_dead_side_fails():
    outp, outn = levels(SAMPLED, outn_units=lambda k: 0)
    assert figures.level_error_lsb(SAMPLED, outp, outn) == math.inf


@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_is_found_in_either_order(order):
    codes = SAMPLED[::order]
    outp, outn = levels(codes, outp_units=lambda k: k + 0.3 * (k == 64) - 0.7 * (k == 192))
    assert figures.level_error_lsb(codes, outp, outn) == pytest.approx(0.7, abs=1e-2)


def test_levels_without_full_scale_fail():
    outp, outn = levels(SAMPLED[:-1])
    with pytest.raises(figures.MeasureError):
        figures.level_error_lsb(SAMPLED[:-1], outp, outn)


def test_full_scale_error_against_ruler():
    # 2 % high full scale on a 1 kOhm ruler carrying 500 uA
    assert figures.full_scale_error_pct(0.51 * 1.02, 0.5, 500e-6) == pytest.approx(2, abs=1e-6)
    assert figures.full_scale_error_pct(0.51 * 0.98, 0.5, 500e-6) == pytest.approx(2, abs=1e-6)
    with pytest.raises(figures.MeasureError):
        figures.full_scale_error_pct(0.51, 0.0, 500e-6)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_exponential_settles_at_known_time():
    time = np.linspace(0, 50e-9, 50001)
    tau, start = 2e-9, 10e-9
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    # to 1 % of the step takes ln(100) tau
    assert figures.settle_time(time, value, start, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_never_settling_is_infinite():
    time = np.linspace(0, 10e-9, 101)
    assert figures.settle_time(time, np.zeros_like(time), 1e-9, 1.0, 0.01) == math.inf


def test_settling_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(figures.MeasureError):
        figures.settle_time(time, np.ones_like(time), 20e-9, 1.0, 0.01)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_sigma_of_known_spread():
    currents = 2e-6 * (1 + 0.03 * np.array([1, -1] * 128))
    assert figures.sigma_pct(currents) == pytest.approx(3 * math.sqrt(256 / 255), rel=1e-9)


@pytest.mark.parametrize("currents", [[], [2e-6], [2e-6, math.nan], [-2e-6, -2e-6]])
def test_sigma_needs_positive_currents(currents):
    with pytest.raises(figures.MeasureError):
        figures.sigma_pct(currents)


# ------------------------------------------------------------------------------
# Readers and command line
# ------------------------------------------------------------------------------

def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


def test_static_command_reads_wrdata(tmp_path, capsys):
    bow = 0.2 * 4 * CODES * (255 - CODES) / 255**2
    path = tmp_path / "static_p0.txt"
    rows = [" code v(outp) v(outn)"] + [f" {k} {(k + bow[k]) * 1e-3:.9e} {(256 - k - bow[k]) * 1e-3:.9e}" for k in CODES]
    path.write_text("\n".join(rows) + "\n")
    assert figures.main(["static", str(path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["inl_max_lsb"] == pytest.approx(0.2, abs=1e-3)


def test_static_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "static_p0.txt"
    path.write_text(" code v(outp) v(outn)\n 0 1e-3 oops\n")
    assert figures.main(["static", str(path)]) == 1
    assert figures.main(["static", str(tmp_path / "absent.txt")]) == 1


def test_settling_window_ends_before_next_step():
    time = np.linspace(0, 40e-9, 4001)
    value = np.where(time < 20e-9, 1.0, 0.0)
    assert figures.settle_time(time, value, 1e-9, 1.0, 0.01, end=20e-9) == 0.0
    assert figures.settle_time(time, value, 1e-9, 1.0, 0.01) == math.inf


def write_static(path, bow_lsb):
    bow = bow_lsb * 4 * CODES * (255 - CODES) / 255**2
    rows = [" code v(outp) v(outn)"] + [f" {k} {(k + bow[k]) * 1e-3:.9e} {(256 - k - bow[k]) * 1e-3:.9e}" for k in CODES]
    path.write_text("\n".join(rows) + "\n")
    return str(path)


@pytest.mark.parametrize("order", [1, -1])
def test_static_command_takes_worst_pattern_in_either_order(tmp_path, capsys, order):
    files = [write_static(tmp_path / "static_p0.txt", 0.05), write_static(tmp_path / "static_p1.txt", 0.3)][::order]
    assert figures.main(["static", *files]) == 0
    assert printed_figures(capsys.readouterr().out)["inl_max_lsb"] == pytest.approx(0.3, abs=2e-3)


# ------------------------------------------------------------------------------
# Sweep against a reference sweep
# ------------------------------------------------------------------------------

def bowed(bow_lsb):
    return CODES + bow_lsb * 4 * CODES * (255 - CODES) / 255**2


def test_equal_sweeps_do_not_differ():
    assert figures.inl_dnl_difference(bowed(0.1), bowed(0.1)) == pytest.approx((0, 0), abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_difference_reads_bow_as_inl(order):
    inl, dnl = figures.inl_dnl_difference(*[bowed(0), bowed(0.03)][::order])
    assert inl == pytest.approx(0.03, abs=1e-3)
    assert dnl < 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_difference_reads_step_as_dnl(order):
    stepped = CODES.astype(float)
    stepped[100:] += 0.02
    _, dnl = figures.inl_dnl_difference(*[CODES.astype(float), stepped][::order])
    assert dnl == pytest.approx(0.02, abs=1e-3)


def test_compare_command_holds_sweeps_within_tolerance(tmp_path, capsys):
    reference = write_static(tmp_path / "reference.txt", 0.05)
    close = write_static(tmp_path / "close.txt", 0.058)
    far = write_static(tmp_path / "far.txt", 0.07)
    assert figures.main(["static-compare", close, reference]) == 0
    assert printed_figures(capsys.readouterr().out)["inl_difference_lsb"] == pytest.approx(0.008, abs=1e-3)
    assert figures.main(["static-compare", far, reference]) == 1
    assert figures.main(["static-compare", reference, far]) == 1


def test_compare_command_fails_on_missing_or_short_sweep(tmp_path):
    reference = write_static(tmp_path / "reference.txt", 0.05)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(pathlib.Path(reference).read_text().split("\n")[:200]) + "\n")
    assert figures.main(["static-compare", str(tmp_path / "absent.txt"), reference]) == 1
    assert figures.main(["static-compare", str(short), reference]) == 1
    assert figures.main(["static-compare", reference, str(short)]) == 1


# ------------------------------------------------------------------------------
# Bias sensitivity and kick
# ------------------------------------------------------------------------------

def test_sensitivity_of_a_pmos_gate_is_negative():
    # 10 % less current 5 mV up and 10 % more 5 mV down: -0.4 uA / (10 mV * 2 uA)
    assert figures.relative_sensitivity(1.8e-6, 2.2e-6, 5e-3) == pytest.approx(-20, rel=1e-9)
    assert figures.relative_sensitivity(2.2e-6, 1.8e-6, 5e-3) == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("up, down, step", [(0.0, 2e-6, 5e-3), (2e-6, 2e-6, 0.0), (-2e-6, 2e-6, 5e-3)])
def test_sensitivity_needs_currents_and_a_step(up, down, step):
    with pytest.raises(figures.MeasureError):
        figures.relative_sensitivity(up, down, step)


def test_kick_of_full_scale():
    # 0.1 mV on a gate at -6 /V, 255 units on: 0.153 LSB
    assert figures.kick_lsb(1e-4, -6.0, 255) == pytest.approx(0.153, rel=1e-9)
    assert figures.kick_lsb(-1e-4, -6.0, 255) == pytest.approx(0.153, rel=1e-9)


# ------------------------------------------------------------------------------
# Unit positions
# ------------------------------------------------------------------------------

def gates_of(pattern, code, low=0.0, high=1.1):
    on = order.units_on(pattern, code)
    gp = [low if unit in on else high for unit in range(256)]
    gn = [high if unit in on else low for unit in range(256)]
    return gp, gn


def test_gate_states_follow_the_lower_gate():
    assert figures.states_from_gates([0.0, 1.1, 0.0, 1.1], [1.1, 0.0, 0.0, 1.1]) == [True, False, None, None]
    # a low level raised above DVSS still reads, by the difference of the two gates
    assert figures.states_from_gates([0.4], [1.0]) == [True]


def test_logic_states():
    assert figures.states_from_logic([0.0, 1.8, 0.9], 1.8) == [False, True, None]
    with pytest.raises(figures.MeasureError):
        figures.states_from_logic([0.0], 0.0)


@pytest.mark.parametrize("pattern", range(4))
def test_order_table_states_have_no_position_error(pattern):
    for code in figures.WHOLE_CODES:
        assert figures.position_errors(pattern, code, figures.states_from_gates(*gates_of(pattern, code))) == 0


def test_one_flipped_unit_and_one_undefined_unit_count():
    states = figures.states_from_gates(*gates_of(0, 65))
    states[64] = False
    states[200] = None
    assert figures.position_errors(0, 65, states) == 2


def test_other_pattern_counts_every_moved_unit():
    # Code 65 under pattern 2 fills quadrant 2 and the first cell of quadrant 3, and
    # under pattern 1 quadrant 3 and the first cell of quadrant 0: 64 + 63 + 1 units differ.
    states = figures.states_from_gates(*gates_of(2, 65))
    assert figures.position_errors(1, 65, states) == 128


def test_short_state_list_fails():
    with pytest.raises(figures.MeasureError):
        figures.position_errors(0, 0, [False] * 255)


# ------------------------------------------------------------------------------
# Capture edge
# ------------------------------------------------------------------------------

def test_excursion_of_a_known_bump():
    time = np.linspace(0, 40e-9, 4001)
    value = 0.3 + 3e-3 * np.exp(-(((time - 21e-9) / 0.5e-9) ** 2)) - 1e-3 * (time > 25e-9)
    assert figures.excursion(time, value, 20e-9) == pytest.approx(3e-3, rel=1e-3)


def test_excursion_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(figures.MeasureError):
        figures.excursion(time, np.zeros_like(time), 5e-9)

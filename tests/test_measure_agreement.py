# ------------------------------------------------------------------------------
# test_measure_agreement.py : model inputs and the step check
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import figures
from model import order

LOAD = 1000.0


def array(seed, sigma=0.03):
    return 2e-6 * (1 + np.random.default_rng(seed).normal(0, sigma, order.UNITS))


def sweep(currents, pattern, load_p=LOAD, load_n=LOAD):
    """Differential levels of ideal sources on linear loads."""
    levels = []
    for code in range(order.CODES):
        on = np.zeros(order.UNITS, dtype=bool)
        on[list(order.units_on(pattern, code))] = True
        levels.append(load_p * currents[on].sum() - load_n * currents[~on].sum())
    return np.array(levels)


# ------------------------------------------------------------------------------
# Step check
# ------------------------------------------------------------------------------

def test_table_order_follows_thresholds():
    assert figures.table_order(0)[:3] == [0, 1, 2]
    assert figures.table_order(2)[0] == 128
    assert len(figures.table_order(3)) == 255
    assert order.spare(1) not in figures.table_order(1)


@pytest.mark.parametrize("pattern", [0, 1, 2, 3])
def test_matching_array_passes(pattern):
    currents = array(1)
    assert figures.step_error_pct(sweep(currents, pattern, 1010, 990), currents, pattern) < 1e-9


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_other_seed_fails(first, second):
    # sweep of one array, currents of another, each way round
    error = figures.step_error_pct(sweep(array(first), 0), array(second), 0)
    assert error > 5


@pytest.mark.parametrize("swap", [(0, 1), (253, 254)])
def test_two_swapped_units_fail(swap):
    # at the first steps and at the last, so that the worst is found either way
    currents = np.full(order.UNITS, 2e-6)
    units = figures.table_order(0)
    currents[units[swap[0]]] = 2.1e-6
    levels = sweep(currents, 0)
    swapped = currents.copy()
    swapped[[units[swap[0]], units[swap[1]]]] = swapped[[units[swap[1]], units[swap[0]]]]
    # 0.1 uA against a mean unit of 2.0004 uA
    assert figures.step_error_pct(levels, swapped, 0) == pytest.approx(4.999, rel=1e-3)


def test_permuted_array_fails():
    currents = array(3)
    shuffled = currents[np.random.default_rng(9).permutation(order.UNITS)]
    assert figures.step_error_pct(sweep(currents, 0), shuffled, 0) > 5


def test_other_pattern_fails():
    currents = array(4)
    assert figures.step_error_pct(sweep(currents, 1), currents, 0) > 5


def test_one_unit_off_by_a_percent():
    currents = np.full(order.UNITS, 2e-6)
    unit = figures.table_order(2)[100]
    read = currents.copy()
    read[unit] *= 1.01
    # each side over its own mean
    assert figures.step_error_pct(sweep(currents, 2), read, 2) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("levels, currents", [
    (np.arange(255.0), np.full(256, 2e-6)),
    (np.arange(256.0), np.full(255, 2e-6)),
    (np.r_[np.arange(255.0), np.nan], np.full(256, 2e-6)),
    (-np.arange(256.0), np.full(256, 2e-6)),
    (np.arange(256.0), np.full(256, -2e-6)),
])
def test_garbled_step_inputs_fail(levels, currents):
    with pytest.raises(figures.MeasureError):
        figures.step_error_pct(levels, currents, 0)


def test_no_such_pattern_fails():
    with pytest.raises(figures.MeasureError):
        figures.step_error_pct(np.arange(256.0), np.full(256, 2e-6), 4)


# ------------------------------------------------------------------------------
# Sweep readings
# ------------------------------------------------------------------------------

def test_sweep_point_reads_one_code():
    columns = {"v-sweep": np.arange(256.0), "i(vu000)": np.arange(256.0) * 2, "v(outp)": np.arange(256.0) + 0.5}
    assert list(figures.sweep_point(columns, ["i(vu000)", "v(outp)"], 128)) == [256.0, 128.5]


@pytest.mark.parametrize("columns", [
    {"v-sweep": np.arange(100.0), "i(vu000)": np.arange(100.0)},
    {"v-sweep": np.r_[np.arange(256.0), 128.0], "i(vu000)": np.arange(257.0)},
    {"v-sweep": np.arange(256.0)},
    {"code": np.arange(256.0), "i(vu000)": np.arange(256.0)},
])
def test_sweep_point_without_the_code_fails(columns):
    with pytest.raises(figures.MeasureError):
        figures.sweep_point(columns, ["i(vu000)"], 128)


def test_drain_voltages_follow_the_side():
    drains = figures.drain_voltages(1, 2, 0.3, 0.2)
    # pattern 1 turns on quadrant 3 first
    assert drains[192] == drains[193] == 0.3
    assert drains[194] == drains[0] == 0.2


def test_load_resistances_of_each_side():
    currents = np.full(order.UNITS, 2e-6)
    load_p, load_n = figures.load_resistances(0, 128, currents, 0.2560, 0.2575)
    assert load_p == pytest.approx(1000.0)
    assert load_n == pytest.approx(0.2575 / 256e-6)


def test_load_without_current_fails():
    with pytest.raises(figures.MeasureError):
        figures.load_resistances(0, 0, np.full(order.UNITS, 2e-6), 0.0, 0.512)


# ------------------------------------------------------------------------------
# Unit bench
# ------------------------------------------------------------------------------

def test_output_impedance_of_a_falling_current():
    assert figures.output_impedance(1000.0, -1e-7) == pytest.approx(1e10)


@pytest.mark.parametrize("v_out, i_unit", [(1000.0, 1e-7), (-1000.0, -1e-7), (1000.0, 0.0), (math.nan, -1e-7)])
def test_output_impedance_of_no_source_fails(v_out, i_unit):
    with pytest.raises(figures.MeasureError):
        figures.output_impedance(v_out, i_unit)


def test_load_from_ac_takes_out_the_unit():
    # 1 kOhm beside 1 MOhm reads 999.001 Ohm
    assert figures.load_from_ac(1 / (1 / 1000 + 1 / 1e6), 1e6) == pytest.approx(1000.0)
    assert figures.load_from_ac(0.5, 1e6, injected=1e-3) == pytest.approx(500.25, rel=1e-4)


@pytest.mark.parametrize("v_out, impedance", [(0.0, 1e9), (2e9, 1e9), (1000.0, -1.0)])
def test_load_from_ac_without_load_fails(v_out, impedance):
    with pytest.raises(figures.MeasureError):
        figures.load_from_ac(v_out, impedance)


def test_supply_sensitivity():
    assert figures.supply_sensitivity(12e-6, 2e-6) == pytest.approx(6.0)
    assert figures.supply_sensitivity(1.2e-8, 2e-6, volts=1e-3) == pytest.approx(6.0)


@pytest.mark.parametrize("change, current", [(-12e-6, 2e-6), (12e-6, 0.0), (math.nan, 2e-6)])
def test_supply_sensitivity_of_no_source_fails(change, current):
    with pytest.raises(figures.MeasureError):
        figures.supply_sensitivity(change, current)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_band_density_of_flat_noise():
    # 5 nV/sqrt(Hz) over 25 MHz
    assert figures.band_density(5e-9 * math.sqrt(25e6 - 2.5e3), 2.5e3, 25e6) == pytest.approx(5e-9)


@pytest.mark.parametrize("total, start, stop", [(0.0, 1e3, 1e6), (1e-5, 1e6, 1e3), (math.inf, 1e3, 1e6)])
def test_band_density_of_no_band_fails(total, start, stop):
    with pytest.raises(figures.MeasureError):
        figures.band_density(total, start, stop)


def thermal(resistance, celsius):
    return math.sqrt(4 * 1.380649e-23 * (celsius + 273.15) * resistance)


def test_load_noise_of_two_resistors_is_4ktr():
    frequency = np.logspace(3, 7, 41)
    # each load as a body and a head in series, both sides
    parts = [np.full(41, thermal(ohms, 25)) for ohms in (700.0, 300.0, 710.0, 290.0)]
    assert figures.load_noise_ratio(frequency, parts, 2000.0, 25) == pytest.approx(1.0, rel=1e-9)
    # a density a factor of sqrt(2) high is twice the power
    assert figures.load_noise_ratio(frequency, [part * math.sqrt(2) for part in parts], 2000.0, 25) == pytest.approx(2.0)
    # the same density read at 100 C against 25 C
    assert figures.load_noise_ratio(frequency, parts, 2000.0, 100) == pytest.approx(298.15 / 373.15)


def test_load_noise_reads_the_asked_frequency():
    frequency = np.logspace(3, 7, 41)
    rolling = thermal(1000.0, 25) / np.sqrt(1 + (frequency / 1e6) ** 2)
    assert figures.load_noise_ratio(frequency, [rolling], 1000.0, 25, at=1e6) == pytest.approx(0.5, rel=1e-3)
    assert figures.load_noise_ratio(frequency, [rolling], 1000.0, 25, at=1e3) == pytest.approx(1.0, rel=1e-5)


@pytest.mark.parametrize("spectra, at", [
    ([], 1e6),
    ([np.zeros(40)], 1e6),
    ([np.full(41, np.nan)], 1e6),
    ([np.full(41, 4e-9)], 1e8),
])
def test_load_noise_garbled_fails(spectra, at):
    with pytest.raises(figures.MeasureError):
        figures.load_noise_ratio(np.logspace(3, 7, 41), spectra, 1000.0, 25, at=at)

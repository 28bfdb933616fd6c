# ------------------------------------------------------------------------------
# test_model.py : behavioural model against known arrays
# ------------------------------------------------------------------------------

import math
import os
import pathlib

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from model import __main__ as command
from model import dac, order, spectrum
from model.dac import ModelError

UNIT = 2e-6
LOAD = 1000.0
IDEAL = math.inf
FULL = 255


def identical(arrays=None):
    shape = (UNIT,) if arrays is None else (arrays, UNIT)
    return np.full(shape[:-1] + (dac.UNITS,), UNIT) if arrays else np.full(dac.UNITS, UNIT)


def one_high(unit, excess):
    sources = identical()
    sources[unit] *= 1 + excess
    return sources


# ------------------------------------------------------------------------------
# Identical units
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern", dac.PATTERNS)
def test_units_are_taken_in_threshold_order(pattern):
    assert [order.threshold(pattern, unit) for unit in dac.BY_THRESHOLD[pattern]] == list(range(256))


@pytest.mark.parametrize("pattern", dac.PATTERNS)
def test_identical_units_have_no_inl(pattern):
    levels = dac.transfer(identical(), pattern, LOAD, IDEAL)
    assert np.abs(dac.inl(levels)).max() < 1e-12
    assert np.abs(dac.dnl(levels)).max() < 1e-12


def test_levels_of_identical_units():
    # OUTN holds 256 units at code 0 and the spare alone at 255
    positive, negative = dac.outputs(identical(), 0, LOAD, IDEAL)
    assert positive[0] == 0
    assert negative[0] == pytest.approx(256 * UNIT * LOAD, rel=1e-12)
    assert positive[FULL] == pytest.approx(255 * UNIT * LOAD, rel=1e-12)
    assert negative[FULL] == pytest.approx(UNIT * LOAD, rel=1e-12)
    levels = dac.transfer(identical(), 0, LOAD, IDEAL)
    assert levels[128] == pytest.approx(0, abs=1e-9 * UNIT * LOAD)
    assert np.diff(levels) == pytest.approx(np.full(255, 2 * UNIT * LOAD), rel=1e-9)


# ------------------------------------------------------------------------------
# One unit high
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, unit", [(0, 5), (2, 75), (3, 200), (1, 130)])
def test_one_high_unit_gives_its_step_profile(pattern, unit):
    excess = 0.1
    step = order.threshold(pattern, unit)
    codes = np.arange(dac.CODES)
    expected = excess * (FULL * (codes > step) - codes) / (FULL + excess)
    levels = dac.transfer(one_high(unit, excess), pattern, LOAD, IDEAL)
    assert dac.inl(levels) == pytest.approx(expected, abs=1e-12)

    steps = np.full(FULL, -excess / (FULL + excess))
    steps[step] = (FULL - 1) * excess / (FULL + excess)
    assert dac.dnl(levels) == pytest.approx(steps, abs=1e-12)


def test_one_low_unit_bows_the_other_way():
    pattern, unit = 1, 40
    high = dac.inl(dac.transfer(one_high(unit, 0.1), pattern, LOAD, IDEAL))
    low = dac.inl(dac.transfer(one_high(unit, -0.1), pattern, LOAD, IDEAL))
    middle = order.threshold(pattern, unit)
    assert high[middle] < 0 < low[middle]
    assert high[middle + 1] > 0 > low[middle + 1]


@pytest.mark.parametrize("pattern", dac.PATTERNS)
def test_spare_moves_no_level_but_the_offset(pattern):
    spare = order.spare(pattern)
    levels = dac.transfer(one_high(spare, 0.5), pattern, LOAD, IDEAL)
    assert np.abs(dac.inl(levels)).max() < 1e-12
    assert levels[0] == pytest.approx(-256.5 * UNIT * LOAD, rel=1e-12)


# ------------------------------------------------------------------------------
# Floorplan and gradients
# ------------------------------------------------------------------------------

def test_positions_follow_the_drawing():
    # quadrant 0 top left, 1 top right, 2 bottom left, 3 bottom right; row 0 on top
    place = dac.positions()
    assert place.shape == (256, 2)
    expected = {0: (0, 15), 7: (7, 15), 56: (0, 8), 63: (7, 8), 64: (8, 15),
                128: (0, 7), 191: (7, 0), 192: (8, 7), 255: (15, 0)}
    for unit, point in expected.items():
        assert tuple(place[unit]) == point, f"unit {unit}"
    assert len({tuple(point) for point in place}) == 256


def test_positions_match_the_drawn_pin_labels():
    import klayout.db as db

    from layout import unit_array

    gds = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "unit_array.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing; make layout writes it")
    layout = db.Layout()
    layout.read(str(gds))
    place = dac.positions()
    seen = 0
    for shape in layout.top_cell().shapes(layout.find_layer(70, 5)).each():
        if shape.is_text() and shape.text_string.startswith("u"):
            quadrant, row, column = (int(digit) for digit in shape.text_string[1:])
            x = math.floor(shape.text_pos.x * layout.dbu / unit_array.PITCH_X) - 1
            y = math.floor(shape.text_pos.y * layout.dbu / unit_array.PITCH_Y) - 1
            assert tuple(place[64 * quadrant + 8 * row + column]) == (x, y), shape.text_string
            seen += 1
    assert seen == 256


def test_linear_gradient_has_zero_mean():
    slope = dac.linear_gradient(1e-3, -2e-3)
    assert slope.mean() == pytest.approx(0, abs=1e-15)
    assert slope[7] - slope[0] == pytest.approx(7e-3, rel=1e-12)
    assert slope[128] - slope[0] == pytest.approx(16e-3, rel=1e-12)


def gradient_inl(slope_x, slope_y, codes):
    """INL of pattern 0 by hand: quadrant sums of (x - 7.5) and (y - 7.5) are
    -256, +256, -256 along x and +256, +256, -256 along y for Q0 to Q2, and the
    spare sits at (15, 0)."""
    done = {64: (-256, 256), 128: (0, 512), 192: (-256, 256)}
    spare = 7.5 * slope_x - 7.5 * slope_y
    result = []
    for code in codes:
        x, y = done[code]
        result.append((code + x * slope_x + y * slope_y) * FULL / (FULL - spare) - code)
    return np.array(result)


@pytest.mark.parametrize("slope_x, slope_y", [(1e-3, 0), (0, 1e-3), (-2e-3, 5e-4)])
def test_linear_gradient_bow_under_pattern_0(slope_x, slope_y):
    sources = UNIT * (1 + dac.linear_gradient(slope_x, slope_y))
    profile = dac.inl(dac.transfer(sources, 0, LOAD, IDEAL))
    codes = [64, 128, 192]
    assert profile[codes] == pytest.approx(gradient_inl(slope_x, slope_y, codes), abs=1e-9)


def test_gradient_along_x_bows_by_a_quarter_lsb():
    # 1e-3 per pitch: the first quadrant is 4 pitches left of centre, 64 units
    profile = dac.inl(dac.transfer(UNIT * (1 + dac.linear_gradient(1e-3, 0)), 0, LOAD, IDEAL))
    assert profile[64] == pytest.approx(-0.2541, abs=1e-4)


def test_drop_lowers_the_current():
    drops = np.zeros(256)
    drops[10] = 1e-3
    slope = dac.drop_gradient(drops, 8.0)
    assert slope[10] == pytest.approx(-8e-3)
    assert np.count_nonzero(slope) == 1
    keyed = dac.drop_gradient({unit: drops[unit] for unit in range(256)}, 8.0)
    assert keyed == pytest.approx(slope)


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("impedance", [50e6, 200e6])
def test_single_ended_bow_of_output_impedance(impedance):
    # each side compresses as units join it, so OUTP bows above its chord
    positive, negative = dac.outputs(identical(), 0, LOAD, impedance)
    bow = FULL ** 2 * LOAD / (4 * impedance)
    assert dac.inl(positive)[128] == pytest.approx(bow, rel=0.03)
    assert dac.inl(-negative)[128] == pytest.approx(-bow, rel=0.03)


def test_output_impedance_cancels_differentially():
    impedance = 50e6
    positive, _ = dac.outputs(identical(), 0, LOAD, impedance)
    single = np.abs(dac.inl(positive)).max()
    differential = np.abs(dac.inl(dac.transfer(identical(), 0, LOAD, impedance))).max()
    assert single > 0.3
    assert differential < single / 100


def test_load_pair_is_outp_then_outn():
    impedance = 100e6
    positive, negative = dac.outputs(identical(), 2, (2 * LOAD, LOAD), impedance)
    assert positive[FULL] == pytest.approx(2 * LOAD * 255 * UNIT / (1 + 255 * 2 * LOAD / impedance), rel=1e-12)
    assert negative[0] == pytest.approx(LOAD * 256 * UNIT / (1 + 256 * LOAD / impedance), rel=1e-12)
    assert dac.inl(positive)[128] == pytest.approx(FULL ** 2 * 2 * LOAD / (4 * impedance), rel=0.03)
    assert dac.inl(-negative)[128] == pytest.approx(-FULL ** 2 * LOAD / (4 * impedance), rel=0.03)
    same = dac.transfer(identical(), 2, (LOAD, LOAD), impedance)
    assert same == pytest.approx(dac.transfer(identical(), 2, LOAD, impedance), rel=1e-12)


def test_sources_from_currents_undo_the_drain_voltage():
    impedance = 100e6
    rng = np.random.default_rng(3)
    sources = UNIT * (1 + rng.normal(0, 0.03, 256))
    pattern, code = 1, 100
    positive, negative = dac.outputs(sources, pattern, LOAD, impedance)
    on = np.array([code > order.threshold(pattern, unit) for unit in range(256)])
    drain = np.where(on, positive[code], negative[code])
    measured = sources - drain / impedance
    assert dac.sources_from_currents(measured, drain, impedance) == pytest.approx(sources, rel=1e-12)
    assert measured[on].sum() * LOAD == pytest.approx(positive[code], rel=1e-12)


# ------------------------------------------------------------------------------
# Best of four
# ------------------------------------------------------------------------------

def test_best_pattern_follows_the_array():
    # A high unit costs least where its threshold is near mid-scale: unit 62
    # steps at 62, 126, 190, 254 and unit 126 at 126, 190, 254, 62.
    excess = 0.2
    first, second = one_high(62, excess), one_high(126, excess)
    assert list(dac.best_pattern(np.stack([first, second]), LOAD, IDEAL)) == [1, 0]
    assert list(dac.best_pattern(np.stack([second, first]), LOAD, IDEAL)) == [0, 1]
    best = dac.best_inl(np.stack([first, second]), LOAD, IDEAL)
    assert best == pytest.approx(np.full(2, excess * 128 / (FULL + excess)), rel=1e-9)
    worst = dac.max_inl(first, LOAD, IDEAL)
    assert worst == pytest.approx(excess * np.array([192, 128, 190, 254]) / (FULL + excess), rel=1e-9)


def test_best_pattern_among_a_subset():
    first = one_high(62, 0.2)
    assert dac.best_pattern(first, LOAD, IDEAL, patterns=(2, 3)) == 2
    assert dac.best_pattern(first, LOAD, IDEAL, patterns=(3, 2)) == 2
    assert dac.best_pattern(first, LOAD, IDEAL, patterns=(3,)) == 3


def test_yield_counts_strictly_under_the_limit():
    assert dac.yield_pct([0.1, 0.49, 0.5, 0.7]) == 50
    assert dac.yield_pct([0.7, 0.5, 0.49, 0.1]) == 50
    assert dac.yield_pct([0.4, 0.6], limit=1.0) == 100


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_identical_units_give_the_ideal_quantised_sine():
    ideal = spectrum.waveforms(np.arange(256.0))
    levels = dac.transfer(identical(), 0, LOAD, IDEAL)
    model = spectrum.waveforms(levels)
    assert spectrum.sfdr_db(model) == pytest.approx(spectrum.sfdr_db(ideal), abs=1e-9)
    assert spectrum.snr_db(model) == pytest.approx(spectrum.snr_db(ideal), abs=1e-9)
    # 6.02 N + 1.76 dB for 8 bits
    assert spectrum.snr_db(ideal) == pytest.approx(49.92, abs=0.5)


def test_sine_spans_full_scale_and_visits_each_code():
    codes = spectrum.sine_codes()
    assert codes.min() == 0 and codes.max() == 255
    assert len(set(codes)) == 256
    assert spectrum.RECORD & (spectrum.RECORD - 1) == 0
    assert all(spectrum.CYCLES % factor for factor in range(2, int(spectrum.CYCLES ** 0.5) + 1))


def test_harmonics_fold_into_the_first_nyquist_band():
    assert spectrum.harmonic_bin(2) == 134
    assert spectrum.harmonic_bin(31) == 4096 - 31 * 67
    assert spectrum.harmonic_bin(62) == 62 * 67 - 4096


def bowed(hd2):
    """Levels k + b (k - 127.5)^2, whose second harmonic is b A / 2 of the
    fundamental at amplitude A = 127.5."""
    codes = np.arange(256.0)
    return codes + 2 * hd2 / 127.5 * (codes - 127.5) ** 2


@pytest.mark.parametrize("hd2", [0.01, 0.003])
def test_quadratic_bow_gives_its_second_harmonic(hd2):
    samples = spectrum.waveforms(bowed(hd2))
    assert spectrum.harmonic_db(samples, 2) == pytest.approx(20 * math.log10(hd2), abs=0.15)
    assert spectrum.sfdr_db(samples) == pytest.approx(-20 * math.log10(hd2), abs=0.15)


def test_noise_of_known_density_sets_the_snr():
    # signal power A^2 / 2 against density^2 * RATE / 2, 30 dB
    amplitude = 127.5 * 4e-3
    density = math.sqrt(amplitude ** 2 / 2 / 1000 / (spectrum.RATE / 2))
    levels = np.arange(256.0) * 4e-3
    samples = spectrum.waveforms(levels, density, np.random.default_rng(5))
    assert spectrum.snr_db(samples) == pytest.approx(30.0, abs=0.3)


def test_noise_is_seeded():
    levels = np.stack([np.stack([np.arange(256.0) * 4e-3] * 4)] * 3)
    first = spectrum.figures(levels, 1e-7, seed=7)
    again = spectrum.figures(levels, 1e-7, seed=7)
    other = spectrum.figures(levels, 1e-7, seed=8)
    assert first["snr_db"] == pytest.approx(again["snr_db"], abs=0)
    assert first["snr_median_db"] != other["snr_median_db"]


def test_best_sfdr_pattern_is_chosen_whichever_order():
    hd2 = [0.01, 0.001, 0.03, 0.003]
    forward = np.stack([bowed(value) for value in hd2])
    backward = forward[::-1]
    result = spectrum.figures(np.stack([forward, backward]), 0.0, seed=1)
    assert list(result["best_pattern"]) == [1, 2]
    assert result["sfdr_median_db"] == pytest.approx(60.0, abs=0.3)


# ------------------------------------------------------------------------------
# Figures over 1000 arrays
# ------------------------------------------------------------------------------

def test_no_mismatch_gives_full_yield():
    result = dac.figures(0.0, 200e6, LOAD, 0.0, None, arrays=20)
    assert result["inl_yield_pct"] == 100
    assert result["single_pattern_yield_pct"] == 100


def test_conventional_yield_near_the_published_count():
    # Section IV of "Linearity Enhancement in Digital-to-Analog Converters Using
    # a Modified Decoding Architecture": 665 of 1000 at 3.5 %. Three binomial
    # sigma is 45 arrays; a sigma off by a factor of 2 moves the count by
    # several hundred.
    result = dac.figures(0.035, IDEAL, LOAD, 0.0, None, arrays=1000, seed=dac.SEED)
    assert abs(result["single_pattern_count"] - 665) < 45
    assert result["inl_yield_pct"] > result["single_pattern_yield_pct"]


def test_figures_repeat_with_the_seed():
    first = dac.figures(0.035, 200e6, LOAD, 5e-9, None, arrays=50, seed=11)
    again = dac.figures(0.035, 200e6, LOAD, 5e-9, None, arrays=50, seed=11)
    assert first == again


def test_errors_are_drawn_at_sigma():
    errors = dac.draw_errors(1000, 0.035, 2)
    assert errors.shape == (1000, 256)
    assert errors.std() == pytest.approx(0.035, rel=0.01)
    assert (dac.draw_errors(3, 0.035, 2) == errors[:3]).all()


def printed(capsys):
    lines = capsys.readouterr().out.strip().split("\n")
    return {name.strip(): float(value) for name, value in (line.split(" = ") for line in lines)}


def test_command_prints_numbers(capsys):
    assert command.main(["--arrays", "40", "--impedance-ohm", "1e8"]) == 0
    figures = printed(capsys)
    for name in ("single_pattern_count", "published_conventional_count", "inl_yield_pct",
                 "published_four_random_orderings_pct", "sfdr_median_db", "snr_median_db", "wall_time_s"):
        assert name in figures


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

BAD_CALLS = {
    "short sources":          lambda: dac.transfer(np.full(255, UNIT), 0, LOAD, IDEAL),
    "NaN source":             lambda: dac.transfer(one_high(3, math.nan), 0, LOAD, IDEAL),
    "text sources":           lambda: dac.transfer(["x"] * 256, 0, LOAD, IDEAL),
    "scalar sources":         lambda: dac.transfer(UNIT, 0, LOAD, IDEAL),
    "zero load":              lambda: dac.transfer(identical(), 0, 0.0, IDEAL),
    "negative load":          lambda: dac.transfer(identical(), 0, (LOAD, -LOAD), IDEAL),
    "three loads":            lambda: dac.transfer(identical(), 0, (LOAD, LOAD, LOAD), IDEAL),
    "NaN load":               lambda: dac.transfer(identical(), 0, math.nan, IDEAL),
    "zero impedance":         lambda: dac.transfer(identical(), 0, LOAD, 0.0),
    "no pattern 4":           lambda: dac.transfer(identical(), 4, LOAD, IDEAL),
    "pattern as a float":     lambda: dac.transfer(identical(), 1.0, LOAD, IDEAL),
    "no patterns":            lambda: dac.best_inl(identical(), LOAD, IDEAL, patterns=()),
    "falling levels":         lambda: dac.inl(-dac.transfer(identical(), 0, LOAD, IDEAL)),
    "flat levels":            lambda: dac.dnl(np.zeros(256)),
    "short levels":           lambda: dac.inl(np.arange(255.0)),
    "negative sigma":         lambda: dac.draw_errors(10, -0.01, 1),
    "NaN sigma":              lambda: dac.draw_errors(10, math.nan, 1),
    "no arrays":              lambda: dac.draw_errors(0, 0.035, 1),
    "no seed":                lambda: dac.draw_errors(10, 0.035, None),
    "short gradient":         lambda: dac.sources(np.zeros(256), np.zeros(64)),
    "drop of 255 units":      lambda: dac.drop_gradient({unit: 0.0 for unit in range(255)}, 8.0),
    "negative sensitivity":   lambda: dac.drop_gradient(np.zeros(256), -1.0),
    "NaN slope":              lambda: dac.linear_gradient(math.nan, 0.0),
    "NaN drain voltage":      lambda: dac.sources_from_currents(identical(), math.nan, 1e8),
    "short drain voltages":   lambda: dac.sources_from_currents(identical(), np.zeros(255), 1e8),
    "no arrays to yield":     lambda: dac.yield_pct([]),
    "negative max INL":       lambda: dac.yield_pct([0.1, -0.2]),
    "negative noise":         lambda: spectrum.waveforms(np.arange(256.0), -1e-9, np.random.default_rng(1)),
    "noise without a seed":   lambda: spectrum.waveforms(np.arange(256.0), 1e-9),
    "short record":           lambda: spectrum.sfdr_db(np.zeros(1000)),
    "NaN level in a sine":    lambda: spectrum.waveforms(np.full(256, math.nan)),
    "levels without patterns": lambda: spectrum.figures(np.zeros((10, 256)), 0.0, 1),
    "no arrays of levels":    lambda: spectrum.figures(np.zeros((0, 4, 256)), 0.0, 1),
    "negative noise seed":    lambda: spectrum.figures(np.zeros((2, 4, 256)), 0.0, -1),
    "figures at zero load":   lambda: dac.figures(0.035, 1e8, 0.0, 0.0, None, arrays=10),
}


@pytest.mark.parametrize("name", BAD_CALLS)
def test_bad_input_fails(name):
    with pytest.raises(ModelError):
        BAD_CALLS[name]()


def test_command_fails_on_a_bad_option(capsys):
    assert command.main(["--arrays", "10", "--load-ohm", "0"]) == 1
    assert "load_ohm" in capsys.readouterr().err


def test_command_takes_the_drop_of_the_drawn_array(capsys):
    # a sensitivity far above gm / I turns the few microvolts of drop into a
    # gradient of about 10 %, which must move the yield
    gds = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "unit_array.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing; make layout writes it")
    counts = []
    for extra in ([], ["--gds", str(gds), "--drop-sensitivity", "1e4"]):
        assert command.main(["--arrays", "100"] + extra) == 0
        counts.append(printed(capsys)["single_pattern_count"])
    assert counts[1] < counts[0] - 10


def test_drop_needs_its_sensitivity(capsys):
    assert command.main(["--arrays", "10", "--gds", "build/gds/unit_array.gds"]) == 1
    assert "--drop-sensitivity" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# dac.py : behavioural model of the unit array
# ------------------------------------------------------------------------------
"""Static model of the 256 units, their loads and the four patterns.

Unit i carries I_i(V) = I_u (1 + e_i + g_i) - V / Z_u, where V is the voltage of
the output it is steered to. With n_s units on output s and its load R_s,

    V_s = R_s * sum_on I_u (1 + e + g) / (1 + n_s R_s / Z_u)

and the figure is V_p - V_n. Under pattern p unit i is on OUTP at code k when
k > order.threshold(p, i), so the spare stays on OUTN and OUTN carries 256
units at code 0. INL and DNL are taken against the endpoint line, in LSB.
"""

import numpy as np

from model import order

UNITS        = order.UNITS
CODES        = order.CODES
PATTERNS     = tuple(range(order.PATTERNS))
UNIT_CURRENT = 2e-6
LOAD_OHM     = 1000.0
INL_LIMIT    = 0.5
SEED         = 1

# by_threshold[p, t] is the unit whose threshold is t under pattern p
BY_THRESHOLD = np.array([[unit for _, unit in sorted((order.threshold(p, unit), unit) for unit in range(UNITS))]
                         for p in PATTERNS])


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def as_floats(name, value):
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be numbers") from None


def _units(name, value):
    array = as_floats(name, value)
    if array.ndim == 0 or array.shape[-1] != UNITS:
        raise ModelError(f"{name} must hold {UNITS} units along its last axis, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _positive(name, value, infinite=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if np.isnan(number) or number <= 0 or (np.isinf(number) and not infinite):
        raise ModelError(f"{name} must be positive{' (inf allowed)' if infinite else ' and finite'}, not {value!r}")
    return number


def _loads(load_ohm):
    if np.ndim(load_ohm) == 0:
        load = _positive("load_ohm", load_ohm)
        return load, load
    if np.shape(load_ohm) != (2,):
        raise ModelError(f"load_ohm must be a scalar or an (OUTP, OUTN) pair, not {load_ohm!r}")
    return _positive("load_ohm[OUTP]", load_ohm[0]), _positive("load_ohm[OUTN]", load_ohm[1])


def _pattern(pattern):
    if isinstance(pattern, bool) or not isinstance(pattern, (int, np.integer)) or pattern not in PATTERNS:
        raise ModelError(f"no pattern {pattern!r}; patterns are {PATTERNS}")
    return int(pattern)


def _patterns(patterns):
    chosen = [_pattern(pattern) for pattern in patterns]
    if not chosen:
        raise ModelError("no pattern to choose from")
    return chosen


# ------------------------------------------------------------------------------
# Errors of the units
# ------------------------------------------------------------------------------

def positions():
    """x, y of each unit in unit pitches, x to the right and y up as drawn,
    the lower left working unit at (0, 0)."""
    # the drawing script needs klayout.db, so it is imported only here
    from layout import unit_array

    found = np.full((UNITS, 2), np.nan)
    for slot_y in range(unit_array.SLOTS):
        for slot_x in range(unit_array.SLOTS):
            name = unit_array.unit_name(slot_x, slot_y)
            if name is None:
                continue
            quadrant, row, column = (int(digit) for digit in name[1:])
            x, y = unit_array.slot_origin(slot_x, slot_y)
            found[64 * quadrant + 8 * row + column] = (x / unit_array.PITCH_X - 1, y / unit_array.PITCH_Y - 1)
    if np.isnan(found).any():
        raise ModelError("the drawing leaves a unit without a slot")
    return np.round(found, 9)


def linear_gradient(slope_x, slope_y):
    """Relative current error of each unit under a linear gradient, given per
    unit pitch, with zero mean over the 256 units."""
    slopes = as_floats("slopes", [slope_x, slope_y])
    if not np.all(np.isfinite(slopes)):
        raise ModelError(f"gradient slopes must be finite, not {slope_x!r}, {slope_y!r}")
    place = positions()
    return (place - place.mean(axis=0)) @ slopes


def drop_gradient(drop_v, sensitivity_per_v):
    """Relative current error of each unit from the AVDD drop at its tap.

    drop_v is a sequence of 256 drops or a {unit: drop} mapping, in volts. A
    drop takes V_SG off the source, so the current falls by sensitivity_per_v
    (the source's gm / I) for each volt. The mean is kept, since it is a real
    loss of full scale."""
    if isinstance(drop_v, dict):
        if sorted(drop_v) != list(range(UNITS)):
            raise ModelError(f"drop_v must be keyed by the units 0 to {UNITS - 1}")
        drop_v = [drop_v[unit] for unit in range(UNITS)]
    drops = _units("drop_v", drop_v)
    if drops.ndim != 1:
        raise ModelError(f"drop_v must be one value a unit, not shape {drops.shape}")
    sensitivity = as_floats("sensitivity_per_v", sensitivity_per_v)
    if sensitivity.ndim != 0 or not np.isfinite(sensitivity) or sensitivity < 0:
        raise ModelError(f"sensitivity_per_v must be finite and not negative, not {sensitivity_per_v!r}")
    return -sensitivity * drops


def draw_errors(arrays, sigma, seed):
    """Random relative errors e, shape (arrays, 256), from a fixed seed."""
    if isinstance(arrays, bool) or not isinstance(arrays, (int, np.integer)) or arrays < 1:
        raise ModelError(f"arrays must be a positive integer, not {arrays!r}")
    sigma = as_floats("sigma", sigma)
    if sigma.ndim != 0 or not np.isfinite(sigma) or sigma < 0:
        raise ModelError(f"sigma must be finite and not negative, not {sigma!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ModelError(f"seed must be an integer, not {seed!r}")
    return np.random.default_rng(seed).normal(0.0, float(sigma), (int(arrays), UNITS))


def sources(errors, gradient=None, unit_current=UNIT_CURRENT):
    """I_u (1 + e + g) of each unit."""
    errors = _units("errors", errors)
    slope = np.zeros(UNITS) if gradient is None else _units("gradient", gradient)
    if slope.ndim != 1:
        raise ModelError(f"gradient must be one value a unit, not shape {slope.shape}")
    return _positive("unit_current", unit_current) * (1 + errors + slope)


def sources_from_currents(currents, drain_voltage, impedance_ohm):
    """I_u (1 + e + g) of each unit from currents measured with its drain at
    drain_voltage (a scalar or one a unit)."""
    currents = _units("currents", currents)
    drain = as_floats("drain_voltage", drain_voltage)
    if not np.all(np.isfinite(drain)):
        raise ModelError("drain_voltage holds a value that is not finite")
    if drain.ndim > 0 and drain.shape[-1] != UNITS:
        raise ModelError(f"drain_voltage must be a scalar or one a unit, not shape {drain.shape}")
    return currents + drain / _positive("impedance_ohm", impedance_ohm, infinite=True)


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def outputs(sources, pattern, load_ohm, impedance_ohm):
    """V(OUTP) and V(OUTN) over the 256 codes, over any leading array axes."""
    sources = _units("sources", sources)
    pattern = _pattern(pattern)
    load_p, load_n = _loads(load_ohm)
    conductance = 1 / _positive("impedance_ohm", impedance_ohm, infinite=True)

    # code k puts the units of thresholds 0 to k - 1 on OUTP
    ordered = sources[..., BY_THRESHOLD[pattern]]
    on = np.cumsum(ordered, axis=-1)
    on = np.concatenate([np.zeros(on.shape[:-1] + (1,)), on[..., :-1]], axis=-1)
    off = ordered.sum(axis=-1, keepdims=True) - on
    units_on = np.arange(CODES)
    units_off = UNITS - units_on

    positive = load_p * on / (1 + units_on * load_p * conductance)
    negative = load_n * off / (1 + units_off * load_n * conductance)
    return positive, negative


def transfer(sources, pattern, load_ohm, impedance_ohm):
    """Differential level V_p - V_n over the 256 codes."""
    positive, negative = outputs(sources, pattern, load_ohm, impedance_ohm)
    return positive - negative


def _lsb(levels):
    levels = as_floats("levels", levels)
    if levels.ndim == 0 or levels.shape[-1] != CODES:
        raise ModelError(f"levels must hold {CODES} codes along the last axis, not shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ModelError("levels hold a value that is not finite")
    lsb = (levels[..., -1:] - levels[..., :1]) / (CODES - 1)
    if np.any(lsb <= 0):
        raise ModelError("levels do not rise from code 0 to code 255")
    return levels, lsb


def inl(levels):
    """Endpoint INL in LSB over the 256 codes."""
    levels, lsb = _lsb(levels)
    line = levels[..., :1] + lsb * np.arange(CODES)
    return (levels - line) / lsb


def dnl(levels):
    """DNL in LSB of the 255 steps, code k - 1 to k at index k - 1."""
    levels, lsb = _lsb(levels)
    return np.diff(levels, axis=-1) / lsb - 1


# ------------------------------------------------------------------------------
# Choice of pattern and yield
# ------------------------------------------------------------------------------

def max_inl(sources, load_ohm, impedance_ohm, patterns=PATTERNS):
    """max |INL| of each array under each pattern, shape (..., patterns)."""
    return np.stack([np.abs(inl(transfer(sources, pattern, load_ohm, impedance_ohm))).max(axis=-1)
                     for pattern in _patterns(patterns)], axis=-1)


def best_inl(sources, load_ohm, impedance_ohm, patterns=PATTERNS):
    """Least max |INL| over the patterns, per array."""
    return max_inl(sources, load_ohm, impedance_ohm, patterns).min(axis=-1)


def best_pattern(sources, load_ohm, impedance_ohm, patterns=PATTERNS):
    """The pattern of least max |INL|, per array (the first on a tie)."""
    chosen = np.array(_patterns(patterns))
    return chosen[max_inl(sources, load_ohm, impedance_ohm, chosen).argmin(axis=-1)]


def yield_pct(max_inl_lsb, limit=INL_LIMIT):
    """Share of arrays whose max |INL| is under the limit, in percent."""
    values = as_floats("max_inl_lsb", max_inl_lsb)
    if values.size == 0:
        raise ModelError("no array to take a yield of")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError("max |INL| must be finite and not negative")
    return 100.0 * np.count_nonzero(values < _positive("limit", limit)) / values.size


# ------------------------------------------------------------------------------
# Figures over many arrays
# ------------------------------------------------------------------------------

def figures(sigma, impedance_ohm, load_ohm=LOAD_OHM, noise_density=0.0, gradient=None, arrays=1000, seed=SEED,
            unit_current=UNIT_CURRENT):
    """Yield, SFDR and SNR of fixed-seed arrays at a unit sigma (relative).

    noise_density is the differential output noise in V/sqrt(Hz), white over
    the Nyquist band, and gradient the relative error g of each unit."""
    # spectrum imports this module, so it is imported here
    from model import spectrum

    errors = draw_errors(arrays, sigma, seed)
    currents = sources(errors, gradient, unit_current)
    levels = np.stack([transfer(currents, pattern, load_ohm, impedance_ohm) for pattern in PATTERNS], axis=1)
    worst = np.abs(inl(levels)).max(axis=-1)
    tones = spectrum.figures(levels, noise_density, seed)
    return {
        "arrays":                   int(arrays),
        "sigma_pct":                100 * float(sigma),
        "inl_yield_pct":            float(yield_pct(worst.min(axis=-1))),
        "single_pattern_yield_pct": float(yield_pct(worst[:, 0])),
        "single_pattern_count":     int(np.count_nonzero(worst[:, 0] < INL_LIMIT)),
        "inl_median_lsb":           float(np.median(worst.min(axis=-1))),
        "sfdr_median_db":           tones["sfdr_median_db"],
        "snr_median_db":            tones["snr_median_db"],
    }

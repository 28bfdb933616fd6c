# ------------------------------------------------------------------------------
# spectrum.py : SFDR and SNR of a sine through the transfer
# ------------------------------------------------------------------------------
"""A coherent full-scale sine of CYCLES periods in RECORD samples at 50 MS/s is
passed through each static transfer, sample by sample, so the spectrum holds
the static nonlinearity and the quantisation and nothing of the settling.

ngspice devices make no noise in a transient, so the output noise is an
estimate: the differential density from a .noise run, taken as white over the
Nyquist band and added as a seeded Gaussian sequence.
"""

import numpy as np

from model.dac import ModelError, as_floats

RATE         = 50e6
RECORD       = 4096
CYCLES       = 67               # prime, so every code phase is visited once
HARMONICS    = 5                # harmonics 2 to 5 are left out of the noise
BATCH        = 250
NOISE_STREAM = 1


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def sine_codes(codes=256):
    """Codes of the full-scale sine, 0 to codes - 1."""
    middle = (codes - 1) / 2
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    return np.clip(np.floor(middle + middle * np.sin(phase) + 0.5), 0, codes - 1).astype(int)


def noise_sigma(noise_density):
    density = as_floats("noise_density", noise_density)
    if density.ndim != 0 or not np.isfinite(density) or density < 0:
        raise ModelError(f"noise_density must be finite and not negative, not {noise_density!r}")
    return float(density) * np.sqrt(RATE / 2)


def waveforms(levels, noise_density=0.0, rng=None):
    """Output samples of the sine through each transfer, over leading axes."""
    levels = as_floats("levels", levels)
    if levels.ndim == 0 or levels.shape[-1] < 2:
        raise ModelError(f"levels must hold the codes along the last axis, not shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ModelError("levels hold a value that is not finite")
    samples = levels[..., sine_codes(levels.shape[-1])]
    sigma = noise_sigma(noise_density)
    if sigma > 0:
        if rng is None:
            raise ModelError("noise needs a seeded generator")
        samples = samples + rng.normal(0.0, sigma, samples.shape)
    return samples


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def power(samples):
    """Power in each bin 0 to RECORD / 2, any scale."""
    samples = as_floats("samples", samples)
    if samples.ndim == 0 or samples.shape[-1] != RECORD:
        raise ModelError(f"a record holds {RECORD} samples, not {samples.shape[-1]}")
    return np.abs(np.fft.rfft(samples, axis=-1)) ** 2


def harmonic_bin(harmonic):
    """Bin of a harmonic after aliasing into 0 to RECORD / 2."""
    folded = (harmonic * CYCLES) % RECORD
    return min(folded, RECORD - folded)


def harmonic_db(samples, harmonic):
    """Level of a harmonic against the fundamental, in dBc."""
    bins = power(samples)
    return 10 * np.log10(bins[..., harmonic_bin(harmonic)] / bins[..., CYCLES])


def _sfdr(bins):
    spurs = bins.copy()
    spurs[..., [0, CYCLES]] = 0
    return 10 * np.log10(bins[..., CYCLES] / spurs.max(axis=-1))


def _snr(bins):
    rest = bins.copy()
    rest[..., [0, CYCLES] + [harmonic_bin(h) for h in range(2, HARMONICS + 1)]] = 0
    return 10 * np.log10(bins[..., CYCLES] / rest.sum(axis=-1))


def sfdr_db(samples):
    """Fundamental against the largest other bin, DC left out."""
    return _sfdr(power(samples))


def snr_db(samples):
    """Fundamental against every bin but DC and harmonics 2 to 5."""
    return _snr(power(samples))


# ------------------------------------------------------------------------------
# Figures over arrays and patterns
# ------------------------------------------------------------------------------

def figures(levels, noise_density, seed):
    """levels: (arrays, patterns, codes). The best pattern of an array is the
    one of highest SFDR, and its SNR is taken with it."""
    levels = as_floats("levels", levels)
    if levels.ndim != 3 or levels.shape[0] < 1 or levels.shape[1] < 1:
        raise ModelError(f"levels must be (arrays, patterns, codes), not shape {levels.shape}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ModelError(f"seed must be an integer of at least 0, not {seed!r}")
    # own stream, so that the noise does not repeat the seed's unit errors
    rng = np.random.default_rng([NOISE_STREAM, seed])
    sfdr = np.empty(levels.shape[:2])
    snr = np.empty(levels.shape[:2])
    for start in range(0, levels.shape[0], BATCH):
        bins = power(waveforms(levels[start:start + BATCH], noise_density, rng))
        sfdr[start:start + BATCH] = _sfdr(bins)
        snr[start:start + BATCH] = _snr(bins)
    best = sfdr.argmax(axis=-1)
    chosen = np.arange(levels.shape[0])
    return {
        "sfdr_db":        sfdr,
        "snr_db":         snr,
        "best_pattern":   best,
        "sfdr_median_db": float(np.median(sfdr[chosen, best])),
        "snr_median_db":  float(np.median(snr[chosen, best])),
    }

# ------------------------------------------------------------------------------
# loop.py : loop gain margins from a broken loop
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure.figures import MeasureError, _finite, read_wrdata


def loop_gain(frequency, injected_re, injected_im, returned_re, returned_im):
    """Loop gain T = -v(returned) / v(injected) of a loop broken at one node.

    T is positive at DC for negative feedback, so its phase starts near 0.
    """
    frequency = _finite(frequency, "frequency")
    injected = _finite(injected_re, "injected") + 1j * _finite(injected_im, "injected")
    returned = _finite(returned_re, "returned") + 1j * _finite(returned_im, "returned")
    if not frequency.size == injected.size == returned.size or frequency.size < 3:
        raise MeasureError("frequency and loop signals differ in length or hold under three points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must rise from above zero")
    if np.any(np.abs(injected) == 0):
        raise MeasureError("the injected node carries no signal")
    return frequency, -returned / injected


def _crossing(x, y, index, level):
    """x where y crosses level between points index and index + 1, linear in y."""
    share = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + share * (x[index + 1] - x[index])


def margins(frequency, gain):
    """Unity-gain frequency, phase margin and gain margin of a loop gain.

    Every fall of |T| through 1 is a crossover, and the lowest phase margin
    among them is returned with the highest crossover. The gain margin is the
    least -|T| in dB wherever the unwrapped phase crosses -180 degrees. Where the
    phase never reaches -180 degrees in the sweep, the gain margin is infinite.
    """
    frequency = _finite(frequency, "frequency")
    gain = np.asarray(gain, dtype=complex)
    if gain.size != frequency.size or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain missing or non-finite")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees: positive feedback or a wrong sign")
    if magnitude_db[0] <= 0:
        raise MeasureError("loop gain is under unity at the lowest frequency: no crossover")
    log_f = np.log10(frequency)

    falls = [i for i in range(frequency.size - 1) if magnitude_db[i] > 0 >= magnitude_db[i + 1]]
    if not falls:
        raise MeasureError("loop gain never falls through unity in the sweep")
    crossovers = [10 ** _crossing(log_f, magnitude_db, i, 0.0) for i in falls]
    phase_margins = [180 + np.interp(math.log10(f), log_f, phase) for f in crossovers]

    gain_margin = math.inf
    for i in range(frequency.size - 1):
        if (phase[i] + 180) * (phase[i + 1] + 180) <= 0 and phase[i] != phase[i + 1]:
            at = _crossing(log_f, phase, i, -180.0)
            gain_margin = min(gain_margin, -float(np.interp(at, log_f, magnitude_db)))
    return max(crossovers), float(min(phase_margins)), gain_margin


def gain_of(path):
    """Frequency and loop gain from a wrdata file of hz, inj_re, inj_im, ret_re and ret_im."""
    columns = read_wrdata(path)
    names = ["hz", "inj_re", "inj_im", "ret_re", "ret_im"]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return loop_gain(*(columns[name] for name in names))

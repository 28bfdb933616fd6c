# ------------------------------------------------------------------------------
# figures.py : figures from bench results
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from model import order

CODES = 256
UNITS_FULL_SCALE = 255
UNIT_CURRENT = 2e-6
WHOLE_CODES = (0, 255, 63, 64, 65, 127, 128, 129, 191, 192, 193)


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    names = rows[0]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_printed(path, pattern):
    """{name: value} of the 'name = number' lines of a log whose name matches pattern."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", pathlib.Path(path).read_text()):
        if re.fullmatch(pattern, name, re.I):
            try:
                found[name.lower()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {name} = {value} is no number") from None
    return found


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: missing or non-finite values")
    return values


def sample(time, value, instant):
    """Value at an instant inside the run, by linear interpolation."""
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    if time.size != value.size or not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:.6g} s lies outside the run")
    return float(np.interp(instant, time, value))


def window_mean(time, value, start, end):
    """Mean of a waveform over a window inside the run, by the trapezoidal rule."""
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    if time.size != value.size or not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s lies outside the run")
    inside = (time > start) & (time < end)
    instants = np.r_[start, time[inside], end]
    values = np.r_[np.interp(start, time, value), value[inside], np.interp(end, time, value)]
    return float(np.sum((values[1:] + values[:-1]) * np.diff(instants)) / 2 / (end - start))


def columns_of(path, names):
    columns = read_wrdata(path)
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return columns


def figures_of(path, names):
    printed = read_printed(path, "|".join(names))
    missing = [name for name in names if name not in printed]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return printed


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def inl_dnl(levels):
    """INL and DNL in LSB of a transfer over every code, against its endpoint line."""
    levels = _finite(levels, "transfer")
    if levels.size != CODES:
        raise MeasureError(f"transfer has {levels.size} codes, not {CODES}")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("transfer does not rise from code 0 to full scale")
    inl = (levels - levels[0]) / lsb - np.arange(CODES)
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def inl_dnl_difference(levels, reference):
    """Largest code-by-code difference of INL and of DNL between two transfers, in LSB."""
    inl, dnl = inl_dnl(levels)
    inl_reference, dnl_reference = inl_dnl(reference)
    return float(np.max(np.abs(inl - inl_reference))), float(np.max(np.abs(dnl - dnl_reference)))


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

def level_error_lsb(codes, outp, outn):
    """Worst settled level of each output against its own line through zero.

    OUTP carries k units at code k and is judged against k V(OUTP, 255) / 255.
    OUTN carries 256 - k units, the spare included, against (256 - k) V(OUTN, 0) / 256.
    """
    codes = [int(code) for code in codes]
    outp = dict(zip(codes, _finite(outp, "OUTP levels")))
    outn = dict(zip(codes, _finite(outn, "OUTN levels")))
    if len(outp) != len(codes) or not {0, CODES - 1} <= set(codes):
        raise MeasureError("levels need codes 0 and 255, each once")
    lsb_p = outp[CODES - 1] / UNITS_FULL_SCALE
    lsb_n = outn[0] / CODES
    if not (lsb_p > 0 and lsb_n > 0):
        return math.inf
    worst = 0.0
    for code in codes:
        worst = max(worst, abs(outp[code] / lsb_p - code), abs(outn[code] / lsb_n - (CODES - code)))
    return worst


def full_scale_error_pct(v_full_scale, v_ruler, i_ruler):
    """Full-scale current read against a load driven with a known current, as an error from 510 uA."""
    if not (v_ruler > 0 and i_ruler > 0) or not math.isfinite(v_full_scale):
        raise MeasureError("the ruler reads no voltage")
    current = i_ruler * v_full_scale / v_ruler
    return abs(current / (UNITS_FULL_SCALE * UNIT_CURRENT) - 1) * 100


def settle_time(time, value, start, final, tolerance, end=math.inf):
    """Time from start until value stays within tolerance of final, up to end."""
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    if time.size != value.size or not time[0] <= start < min(time[-1], end):
        raise MeasureError("the window does not hold the start")
    window = (time >= start) & (time < end)
    outside = np.nonzero(window & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or not window[last + 1]:
        return math.inf
    # crossing back inside, by linear interpolation
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final) - tolerance, abs(value[last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return crossing - start



# ------------------------------------------------------------------------------
# Bias kick
# ------------------------------------------------------------------------------

def relative_sensitivity(current_up, current_down, step):
    """Relative change of a unit current per volt on one gate, by central difference."""
    if not (step > 0 and current_up > 0 and current_down > 0):
        raise MeasureError("sensitivity needs two positive probe currents and a positive step")
    middle = (current_up + current_down) / 2
    return (current_up - current_down) / (2 * step * middle)


def kick_lsb(excursion, sensitivity, units):
    """Output error in LSB of units whose currents all move by sensitivity times excursion."""
    return abs(excursion * sensitivity) * units


# ------------------------------------------------------------------------------
# Unit positions
# ------------------------------------------------------------------------------

GATE_MARGIN = 0.25


def gate_names(unit):
    quadrant, rest = divmod(unit, order.ROWS * order.COLUMNS)
    row, column = divmod(rest, order.COLUMNS)
    net = f"xdut.xsteer{quadrant}.xr{row}"
    return f"{net}.gp{column}", f"{net}.gn{column}"


def states_from_gates(gp, gn, margin=GATE_MARGIN):
    """Slice states from switch gate voltages: True when GP sits below GN by margin, False
    when above, None when the two are within margin of each other."""
    gp = _finite(gp, "GP levels")
    gn = _finite(gn, "GN levels")
    if gp.size != gn.size:
        raise MeasureError("GP and GN lists differ in length")
    return [True if high - low > margin else False if low - high > margin else None for low, high in zip(gp, gn)]


def states_from_logic(levels, supply):
    """Unit controls from logic levels: True above 70 % of the supply, False below 30 %, else None."""
    levels = _finite(levels, "control levels")
    if not supply > 0:
        raise MeasureError("the supply reads no voltage")
    return [True if level > 0.7 * supply else False if level < 0.3 * supply else None for level in levels]


def position_errors(pattern, code, states):
    """Units in a state other than the order table's at a code; a state of None counts."""
    if len(states) != order.UNITS:
        raise MeasureError(f"{len(states)} unit states, not {order.UNITS}")
    expected = order.units_on(pattern, code)
    return sum(1 for unit, state in enumerate(states) if state is None or state != (unit in expected))


# ------------------------------------------------------------------------------
# Capture edge
# ------------------------------------------------------------------------------

CAPTURE_BEFORE = 0.5e-9
CAPTURE_AFTER = 9.5e-9


def excursion(time, value, edge, before=CAPTURE_BEFORE, after=CAPTURE_AFTER):
    """Largest move of a waveform within a window around an edge, from its value at the window's start."""
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    start, end = edge - before, edge + after
    if time.size != value.size or not time[0] <= start < end <= time[-1]:
        raise MeasureError("the capture window lies outside the run")
    base = sample(time, value, start)
    inside = (time > start) & (time < end)
    values = np.r_[value[inside], sample(time, value, end)]
    return float(np.max(np.abs(values - base)))

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def sigma_pct(currents):
    """Relative standard deviation of unit currents, in percent."""
    currents = _finite(currents, "unit currents")
    if currents.size < 2 or not np.mean(currents) > 0:
        raise MeasureError("need two or more positive unit currents")
    return float(np.std(currents, ddof=1) / np.mean(currents) * 100)


# ------------------------------------------------------------------------------
# Model inputs
# ------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def table_order(pattern):
    """Units in the order in which rising codes steer them to OUTP, the spare left out."""
    if pattern not in range(order.PATTERNS):
        raise MeasureError(f"no pattern {pattern!r}")
    units = sorted(range(order.UNITS), key=lambda unit: order.threshold(pattern, unit))
    return units[:CODES - 1]


def step_error_pct(levels, currents, pattern):
    """Worst difference between the differential code steps of a sweep and the
    unit currents taken in the order of the table, each over its own mean, in
    percent of a unit."""
    levels = _finite(levels, "transfer")
    currents = _finite(currents, "unit currents")
    if levels.size != CODES or currents.size != order.UNITS:
        raise MeasureError(f"need {CODES} levels and {order.UNITS} unit currents, not {levels.size} and {currents.size}")
    steps = np.diff(levels)
    ordered = currents[table_order(pattern)]
    if not (np.mean(steps) > 0 and np.mean(ordered) > 0):
        raise MeasureError("the sweep does not rise or the unit currents are not positive")
    return float(np.max(np.abs(steps / np.mean(steps) - ordered / np.mean(ordered))) * 100)


def sweep_point(columns, names, code, scale="v-sweep"):
    """Values of the named columns at one code of a .dc sweep of the code."""
    if scale not in columns:
        raise MeasureError(f"the sweep has no {scale} column")
    found = np.nonzero(np.abs(columns[scale] - code) < 1e-6)[0]
    if found.size != 1:
        raise MeasureError(f"the sweep holds code {code} {found.size} times, not once")
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"the sweep misses {len(missing)} columns, {missing[0]} first")
    return np.array([columns[name][found[0]] for name in names])


def drain_voltages(pattern, code, outp, outn):
    """Voltage of the output that each unit is steered to at a code."""
    on = order.units_on(pattern, code)
    return np.array([outp if unit in on else outn for unit in range(order.UNITS)])


def load_resistances(pattern, code, currents, outp, outn):
    """Each load's resistance at an operating point, from its voltage and the unit currents it carries."""
    currents = _finite(currents, "unit currents")
    if currents.size != order.UNITS:
        raise MeasureError(f"need {order.UNITS} unit currents, not {currents.size}")
    on = np.zeros(order.UNITS, dtype=bool)
    on[list(order.units_on(pattern, code))] = True
    carried = currents[on].sum(), currents[~on].sum()
    if not (carried[0] > 0 and carried[1] > 0 and outp > 0 and outn > 0):
        raise MeasureError("both loads need a positive current and voltage")
    return outp / carried[0], outn / carried[1]


def output_impedance(v_out, i_unit):
    """Unit output impedance from an AC current into its output: the output's
    voltage over the fall of the unit current, which falls as its drain rises."""
    if not (v_out > 0 and i_unit < 0) or not math.isfinite(v_out / i_unit):
        raise MeasureError(f"output {v_out!r} V and unit current {i_unit!r} A do not show a finite source")
    return -v_out / i_unit


def load_from_ac(v_out, impedance_ohm, injected=1.0):
    """Load resistance from the AC voltage that a current into the output
    raises across the load in parallel with the unit."""
    if not (v_out > 0 and impedance_ohm > 0 and injected > 0) or v_out / injected >= impedance_ohm:
        raise MeasureError(f"{v_out!r} V from {injected!r} A beside {impedance_ohm!r} Ohm gives no load")
    return 1 / (injected / v_out - 1 / impedance_ohm)


def supply_sensitivity(i_change, current, volts=1.0):
    """Relative change of a unit current per volt of its own AVDD; a source's current rises with it."""
    if not (current > 0 and volts > 0 and i_change > 0):
        raise MeasureError(f"a change of {i_change!r} A on {current!r} A is no source's rise with its supply")
    return i_change / volts / current


def band_density(total_rms, start, stop):
    """Flat density that holds the integrated noise of a band, in V/sqrt(Hz)."""
    if not (0 <= start < stop and total_rms > 0 and math.isfinite(total_rms)):
        raise MeasureError(f"integrated noise {total_rms!r} V over {start!r} to {stop!r} Hz")
    return total_rms / math.sqrt(stop - start)


def load_noise_ratio(frequency, spectra, resistance_ohm, temperature_c, at=1e6):
    """Output noise power density of the load's own resistors at one frequency, over 4kTR."""
    frequency = _finite(frequency, "frequency")
    spectra = [_finite(spectrum, "load noise") for spectrum in spectra]
    if not spectra or any(spectrum.size != frequency.size for spectrum in spectra):
        raise MeasureError("no load noise, or spectra of another length than the frequencies")
    if not (frequency[0] <= at <= frequency[-1] and np.all(np.diff(frequency) > 0)):
        raise MeasureError(f"{at:g} Hz lies outside the noise run")
    if not resistance_ohm > 0:
        raise MeasureError(f"load of {resistance_ohm!r} Ohm")
    power = sum(np.interp(np.log(at), np.log(frequency), spectrum ** 2) for spectrum in spectra)
    return float(power / (4 * BOLTZMANN * (temperature_c + KELVIN) * resistance_ohm))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def static_transfer(path):
    columns = read_wrdata(path)
    if "v(outp)" not in columns or "v(outn)" not in columns:
        raise MeasureError(f"{path}: needs v(outp) and v(outn)")
    return columns["v(outp)"] - columns["v(outn)"]


def _static(arguments):
    worst_inl = worst_dnl = 0.0
    for path in arguments.files:
        inl, dnl = inl_dnl(static_transfer(path))
        worst_inl = max(worst_inl, float(np.max(np.abs(inl))))
        worst_dnl = max(worst_dnl, float(np.max(np.abs(dnl))))
    print(f"inl_max_lsb = {worst_inl:.6g}")
    print(f"dnl_max_lsb = {worst_dnl:.6g}")


def _static_compare(arguments):
    inl, dnl = inl_dnl_difference(static_transfer(arguments.sweep), static_transfer(arguments.reference))
    print(f"inl_difference_lsb = {inl:.6g}")
    print(f"dnl_difference_lsb = {dnl:.6g}")
    if max(inl, dnl) > arguments.within:
        raise MeasureError(f"sweeps differ by more than {arguments.within} LSB")


def unit_currents(path):
    """The 256 unit currents i(vu<qrc>) of a wrdata file written at one operating point."""
    columns = read_wrdata(path)
    names = [f"i(vu{quadrant}{row}{column})" for quadrant in range(4) for row in range(8) for column in range(8)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {len(missing)} unit currents, {missing[0]} first")
    if any(columns[name].size != 1 for name in names):
        raise MeasureError(f"{path}: expects one operating point")
    return np.array([columns[name][0] for name in names])


def _sigma(arguments):
    currents = unit_currents(arguments.file)
    print(f"sigma_pct = {sigma_pct(currents):.6g}")
    print(f"unit_current_ua = {np.mean(currents) * 1e6:.6g}")


# Each level is read against AVSS, where the loads and the next stage's
# capacitors return, over 1.75 ns that end 0.25 ns before the next falling
# edge. The ruler's load stands on bench ground.
LEVEL_START = 18e-9
LEVEL_END = 19.75e-9


def whole_levels(waveform, edges):
    """OUTP and OUTN levels against AVSS and the ruler, each read after the edge that LEVEL_EDGES names."""
    outp, outn, ruler = {}, {}, None
    for code, name in LEVEL_EDGES.items():
        start, end = edges[name] + LEVEL_START, edges[name] + LEVEL_END
        ground = window_mean(waveform["time"], waveform["v(avss)"], start, end)
        outp[code] = window_mean(waveform["time"], waveform["v(outp)"], start, end) - ground
        outn[code] = window_mean(waveform["time"], waveform["v(outn)"], start, end) - ground
        if code == CODES - 1:
            ruler = window_mean(waveform["time"], waveform["v(ruler_p)"], start, end)
    return outp, outn, ruler


# The run holds code 0 from reset for START_EDGES falling edges, then latches
# 0, 0, 255, 63 ... 193, 255, 255, 255, one code a falling edge. At ff the latches
# leave the half-steered operating point with two full-scale moves, and the
# start-up edges let their ring die out and the gate rail come within about
# 0.02 LSB of its level (design note "Level reference and start-up of the whole
# bench"). Each code's gates are read 9 ns after every edge that latches it,
# before the next rising edge loads a new code.
START_EDGES = 4
GATES_AFTER_LATCH = 9e-9
REPEAT_CODES = (0, 255)
EDGE_SEQUENCE = (("latch_c0", 0), ("repeat_c0", 0), ("latch_c255", 255)) + tuple(
    (f"latch_c{code}", code) for code in WHOLE_CODES[2:]) + (("hold_c255", 255), ("repeat_c255", 255), ("final_c255", 255))

# Both anchors are read in a cycle whose next code is the same, so no new code
# is loaded inside their windows.
LEVEL_EDGES = {code: "hold_c255" if code == CODES - 1 else f"latch_c{code}" for code in WHOLE_CODES}


def latched_codes():
    """Code latched at each falling edge of the whole bench, the start-up edges included."""
    return [0] * START_EDGES + [code for _, code in EDGE_SEQUENCE]


# A held code is read over the last whole cycle of its last hold, from one
# falling edge that latches it to the next, after at least HELD_EDGES edges that
# latch it, so the cycle starts at least one edge after the step into the code.
# Its mean is taken against the level window at its own end.
HELD_EDGES = 3


def held_cycle(codes, code):
    """Index of the edge that starts the last whole cycle of a code's last hold, from the codes latched at each edge."""
    held = [index for index, latched in enumerate(codes) if latched == code]
    if not held:
        raise MeasureError(f"code {code} is never latched")
    last = first = held[-1]
    while first > 0 and codes[first - 1] == code:
        first -= 1
    if last - first + 1 < HELD_EDGES:
        raise MeasureError(f"code {code} ends with a hold of {last - first + 1} edges, fewer than {HELD_EDGES}")
    return last - 1


def held_move(time, value, start, end):
    """Peak-to-peak of a waveform over a cycle, and its mean over the cycle against its level window."""
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    if time.size != value.size or not time[0] <= start < start + LEVEL_END <= end <= time[-1]:
        raise MeasureError(f"held cycle {start:.6g} to {end:.6g} s lies outside the run or is short")
    inside = (time > start) & (time < end)
    values = np.r_[sample(time, value, start), value[inside], sample(time, value, end)]
    level = window_mean(time, value, start + LEVEL_START, start + LEVEL_END)
    return float(np.ptp(values)), window_mean(time, value, start, end) - level


def clock_edges(printed, names):
    """The edges named, in the order given; they must be one clock period apart."""
    edges = [printed[name] for name in names]
    gaps = np.diff(edges)
    if not (np.all(gaps > 0) and np.all(np.abs(gaps - gaps[0]) < 0.01 * gaps[0])):
        raise MeasureError("the latch edges are not evenly spaced in the order of the run")
    return edges


def _whole(arguments):
    names = [name for name, _ in EDGE_SEQUENCE]
    edges = figures_of(arguments.log, ["pattern"] + names)
    clock_edges(edges, names)
    waveform = columns_of(arguments.waveform, ["time", "v(outp)", "v(outn)", "v(avss)", "v(dvss)", "v(ruler_p)"])
    time = waveform["time"]
    differential = waveform["v(outp)"] - waveform["v(outn)"]

    # levels and full scale
    outp, outn, ruler = whole_levels(waveform, edges)
    error = level_error_lsb(WHOLE_CODES, [outp[code] for code in WHOLE_CODES], [outn[code] for code in WHOLE_CODES])
    print(f"level_error_lsb = {error:.6g}")
    print(f"fs_error_pct = {full_scale_error_pct(outp[CODES - 1], ruler, arguments.ruler_current):.6g}")

    # Full-scale step, against the level of code 255 held where no code changes.
    # The window ends at the next falling edge, which latches code 63; the rising
    # edge halfway loads that code into the decoder and the latch masters.
    lsb_differential = ((outp[255] - outn[255]) - (outp[0] - outn[0])) / UNITS_FULL_SCALE
    if not lsb_differential > 0:
        raise MeasureError("levels do not rise with the code")
    step, after = edges["latch_c255"], edges[names[names.index("latch_c255") + 1]]
    settle = settle_time(time, differential, step, outp[255] - outn[255], 0.5 * lsb_differential, after)
    residual = abs(sample(time, differential, after - CAPTURE_BEFORE) - (outp[255] - outn[255])) / lsb_differential
    print(f"fs_settle_ns = {settle * 1e9:.6g}")
    print(f"fs_residual_lsb = {residual:.6g}")

    # unit positions
    pattern = int(round(edges["pattern"]))
    if pattern != edges["pattern"] or not 0 <= pattern < order.PATTERNS:
        raise MeasureError(f"{arguments.log}: no pattern {edges['pattern']:g}")
    gates = read_wrdata(arguments.gates)
    gate_nets = [name for unit in range(order.UNITS) for name in gate_names(unit)] + ["time", "dvss"]
    missing = [name for name in gate_nets if name not in gates]
    if missing:
        raise MeasureError(f"{arguments.gates}: missing {len(missing)} nets, {missing[0]} first")
    errors = 0
    for name, code in EDGE_SEQUENCE:
        instant = edges[name] + GATES_AFTER_LATCH
        ground = sample(gates["time"], gates["dvss"], instant)
        gp = [sample(gates["time"], gates[gate_names(unit)[0]], instant) - ground for unit in range(order.UNITS)]
        gn = [sample(gates["time"], gates[gate_names(unit)[1]], instant) - ground for unit in range(order.UNITS)]
        wrong = position_errors(pattern, code, states_from_gates(gp, gn))
        if wrong:
            print(f"code {code} at {instant * 1e9:.1f} ns: {wrong} units in the wrong state")
        errors += wrong
    print(f"position_errors = {errors}")

    # capture edges that latch an unchanged code
    lsb_p, lsb_n = outp[255] / UNITS_FULL_SCALE, outn[0] / CODES
    single, double = (-math.inf, None), (-math.inf, None)
    for code in REPEAT_CODES:
        edge = edges[f"repeat_c{code}"]
        single = max(single, (excursion(time, waveform["v(outp)"], edge) / lsb_p, code), (excursion(time, waveform["v(outn)"], edge) / lsb_n, code))
        double = max(double, (excursion(time, differential, edge) / lsb_differential, code))
    print(f"capture edge: worst single-ended at code {single[1]}, differential at code {double[1]}")
    print(f"capture_se_lsb = {single[0]:.6g}")
    print(f"capture_diff_lsb = {double[0]:.6g}")

    # held codes
    codes = latched_codes()
    moves, means = {}, {}
    for code in REPEAT_CODES:
        index = held_cycle(codes, code) - START_EDGES
        if index < 0:
            raise MeasureError(f"the held cycle of code {code} starts in the start-up")
        start, end = edges[names[index]], edges[names[index + 1]]
        move, mean = held_move(time, differential, start, end)
        moves[code], means[code] = move / lsb_differential, mean / lsb_differential
        print(f"held code {code}: {start * 1e9:.2f} to {end * 1e9:.2f} ns")
        print(f"held_move_c{code}_lsb = {moves[code]:.6g}")
        print(f"held_mean_c{code}_lsb = {means[code]:.6g}")
    print(f"held_move_lsb = {max(moves.values()):.6g}")
    print(f"held_mean_lsb = {max(abs(mean) for mean in means.values()):.6g}")

    # Ground bounce from the first repeat edge on, after the latches have left
    # the state of the operating point.
    running = time >= edges["repeat_c0"] - CAPTURE_BEFORE
    print(f"avss_bounce_mv = {np.max(np.abs(waveform['v(avss)'][running])) * 1e3:.6g}")
    print(f"dvss_bounce_mv = {np.max(np.abs(waveform['v(dvss)'][running])) * 1e3:.6g}")


# VBP settles with about 15.3 us at ss (2.2 MOhm, 10.4 kHz), so a hold shorter than
# five of those leaves the reference off by more than 0.7 % of the kick.
VBP_TAU = 15.3e-6
HOLD_MIN = 5 * VBP_TAU
STATIC_WINDOW = 100e-9
STATIC_GAP = 20e-9
SAMPLE_DELAY = 18e-9
PROBES = ("vbp_up", "vbp_down", "vbc_up", "vbc_down")


def static_level(time, value, end):
    """Mean of 11 samples over 100 ns that end 20 ns before end, clear of the next code's input
    edges. The hold takes steps of up to 0.5 us, so the samples are interpolated."""
    instants = np.linspace(end - STATIC_GAP - STATIC_WINDOW, end - STATIC_GAP, 11)
    return float(np.mean([sample(time, value, instant) for instant in instants]))


def _settling(arguments):
    printed = figures_of(arguments.log, ["edge_up", "load_up", "edge_down", "load_down", "probe_step"])
    columns = columns_of(arguments.waveform, ["time", "v(outp)", "v(outn)", "v(avss)", "v(dvss)", "v(avdd)", "v(xdut.vbp)", "v(xdut.vbc)"]
                         + [f"i(vsense_{probe})" for probe in PROBES])
    time = columns["time"]

    # Both bias lines are decoupled to AVDD and ride with it, and the units see
    # them from AVDD, so each is read against AVDD.
    for gate in ("vbp", "vbc"):
        columns[f"avdd-{gate}"] = columns["v(avdd)"] - columns[f"v(xdut.{gate})"]

    # Each step is followed by one rising edge that loads a new code into the
    # decoder and the latch masters inside the settling window; the clock then
    # stays high, so the stepped code stays latched through its hold.
    steps = {"up": (printed["edge_up"], printed["edge_down"]), "down": (printed["edge_down"], float(time[-1]))}
    for name, (edge, end) in steps.items():
        load = printed[f"load_{name}"]
        if not 0 < load - edge < SAMPLE_DELAY:
            raise MeasureError(f"the {name} step loads no new code within {SAMPLE_DELAY * 1e9:.3g} ns")
        if not end - edge >= HOLD_MIN:
            raise MeasureError(f"the {name} step is held {(end - edge) * 1e6:.3g} us, less than five VBP time constants")

    # static levels at the end of each hold
    static = {name: {key: static_level(time, columns[key], end) for key in columns if key != "time"} for name, (_, end) in steps.items()}
    held = {name: static[name]["v(outp)"] - static[name]["v(outn)"] for name in steps}
    lsb_differential = (held["up"] - held["down"]) / UNITS_FULL_SCALE
    if not lsb_differential > 0:
        raise MeasureError("held levels do not rise with the code")
    lsb_p, lsb_n = static["up"]["v(outp)"] / UNITS_FULL_SCALE, static["down"]["v(outn)"] / CODES
    if not (lsb_p > 0 and lsb_n > 0):
        raise MeasureError("an output reads no full scale")

    # settling against the static level
    differential = columns["v(outp)"] - columns["v(outn)"]
    # The up step's window ends where its static window does, before the next code's edges.
    up = settle_time(time, differential, printed["edge_up"], held["up"], 0.5 * lsb_differential, printed["edge_down"] - STATIC_GAP)
    down = settle_time(time, differential, printed["edge_down"], held["down"], 0.5 * lsb_differential)
    print(f"settle_up_ns = {up * 1e9:.6g}")
    print(f"settle_down_ns = {down * 1e9:.6g}")
    print(f"settle_ns = {max(up, down) * 1e9:.6g}")

    # A probe whose gate net name misses the core's would sit on a new, empty node.
    for name in steps:
        for probe in PROBES:
            current = static[name][f"i(vsense_{probe})"]
            if not 0.7 * UNIT_CURRENT < current < 1.3 * UNIT_CURRENT:
                raise MeasureError(f"probe {probe} carries {current * 1e6:.3g} uA, not a unit current")

    # bias kick at the sampling instant, through the probes' sensitivity
    kicks = {"vbp": 0.0, "vbc": 0.0}
    for name, (edge, _) in steps.items():
        levels = static[name]
        units = max(levels["v(outp)"] / lsb_p, levels["v(outn)"] / lsb_n)
        for gate in kicks:
            sensitivity = relative_sensitivity(levels[f"i(vsense_{gate}_up)"], levels[f"i(vsense_{gate}_down)"], printed["probe_step"])
            moved = sample(time, columns[f"avdd-{gate}"], edge + SAMPLE_DELAY) - levels[f"avdd-{gate}"]
            kicks[gate] = max(kicks[gate], kick_lsb(moved, sensitivity, units))
            print(f"{gate}_{name}_mv = {moved * 1e3:.6g}")
    print(f"vbp_kick_lsb = {kicks['vbp']:.6g}")
    print(f"vbc_kick_lsb = {kicks['vbc']:.6g}")
    print(f"bias_kick_lsb = {max(kicks.values()):.6g}")

    # ground bounce around the steps, from just before the first
    running = time >= printed["edge_up"] - CAPTURE_BEFORE
    print(f"avss_bounce_mv = {np.max(np.abs(columns['v(avss)'][running])) * 1e3:.6g}")
    print(f"dvss_bounce_mv = {np.max(np.abs(columns['v(dvss)'][running])) * 1e3:.6g}")


# The decoder registers its pins at a rising edge of CLK: they are read 1 ns before
# the edge and the unit controls 8 ns after it.
PINS_BEFORE_EDGE = 1e-9
CONTROLS_AFTER_EDGE = 8e-9


def rising_edges(time, value, threshold):
    time = _finite(time, "time")
    value = _finite(value, "clock")
    above = value > threshold
    edges = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        edges.append(float(t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)))
    return edges


def _cosim(arguments):
    pins = ["rst_n", "psel1", "psel0"] + [f"d{bit}" for bit in range(7, -1, -1)]
    controls = [f"on{order.unit_name(unit)}" for unit in range(order.UNITS)]
    columns = columns_of(arguments.waveform, ["time", "vddd", "clk"] + pins + controls)
    time = _finite(columns["time"], "time")
    supply = float(np.median(columns["vddd"]))
    edges = [edge for edge in rising_edges(time, columns["clk"], supply / 2) if edge + CONTROLS_AFTER_EDGE <= time[-1]]
    if not edges or edges[0] - PINS_BEFORE_EDGE < time[0]:
        raise MeasureError(f"{arguments.waveform}: no rising edge of CLK inside the run")

    # every pin and control sampled at once, one row an edge
    pin_levels = np.array([np.interp(np.subtract(edges, PINS_BEFORE_EDGE), time, _finite(columns[pin], pin))
                           for pin in pins]).T > supply / 2
    control_levels = np.array([np.interp(np.add(edges, CONTROLS_AFTER_EDGE), time, _finite(columns[net], net))
                               for net in controls]).T

    errors, patterns, checked = 0, set(), 0
    for edge, bits, levels in zip(edges, pin_levels, control_levels):
        pattern = 2 * int(bits[1]) + int(bits[2])
        code = sum(int(bit) << shift for bit, shift in zip(bits[3:], range(7, -1, -1))) if bits[0] else 0
        states = states_from_logic(levels, supply)
        wrong = position_errors(pattern, code, states)
        if wrong:
            print(f"edge at {edge * 1e9:.1f} ns, pattern {pattern}, code {code}: {wrong} units in the wrong state")
        errors += wrong
        checked += 1
        if bits[0] and 0 < code < CODES - 1:
            patterns.add(pattern)
    if patterns != set(range(order.PATTERNS)):
        raise MeasureError(f"{arguments.waveform}: patterns {sorted(patterns)} exercised, not all four")
    print(f"edges_checked = {checked}")
    print(f"position_errors = {errors}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from bench results.")
    commands = parser.add_subparsers(dest="command", required=True)
    static = commands.add_parser("static", help="INL and DNL from wrdata files of a code sweep")
    static.add_argument("files", nargs="+", type=pathlib.Path)
    compare = commands.add_parser("static-compare", help="code-by-code INL and DNL of a sweep against a reference sweep")
    compare.add_argument("sweep", type=pathlib.Path)
    compare.add_argument("reference", type=pathlib.Path)
    compare.add_argument("--within", type=float, default=0.01, help="largest difference allowed, in LSB")
    sigma = commands.add_parser("sigma", help="relative sigma of the 256 unit currents of one array")
    sigma.add_argument("file", type=pathlib.Path)
    whole = commands.add_parser("whole", help="levels, full-scale settling, unit positions, capture edges and held codes of a whole-circuit run")
    whole.add_argument("log", type=pathlib.Path)
    whole.add_argument("waveform", type=pathlib.Path)
    whole.add_argument("gates", type=pathlib.Path)
    whole.add_argument("--ruler-current", type=float, required=True)
    cosim = commands.add_parser("cosim", help="unit controls of the d_cosim smoke deck against the order table")
    cosim.add_argument("waveform", type=pathlib.Path)
    settling = commands.add_parser("settling", help="full-scale steps against static levels, and the bias kick")
    settling.add_argument("log", type=pathlib.Path)
    settling.add_argument("waveform", type=pathlib.Path)
    power_bench = commands.add_parser("power", help="supply power of the power bench with the decoder's own from OpenSTA")
    power_bench.add_argument("log", type=pathlib.Path)
    power_bench.add_argument("folder", type=pathlib.Path)
    supply = commands.add_parser("decoder-supply", help="parameters of the decoder's supply load from OpenSTA")
    supply.add_argument("folder", type=pathlib.Path)
    arguments = parser.parse_args(argv)

    # power reads this module, so it is loaded here
    from measure import power

    try:
        {"static": _static, "static-compare": _static_compare, "sigma": _sigma, "whole": _whole, "cosim": _cosim, "settling": _settling,
         "power": power.power, "decoder-supply": power.decoder_supply}[arguments.command](arguments)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

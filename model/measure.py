# ------------------------------------------------------------------------------
# measure.py : figures from bench results
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

import numpy as np

CODES = 256
UNITS_FULL_SCALE = 255
UNIT_CURRENT = 2e-6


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
# Mismatch
# ------------------------------------------------------------------------------

def sigma_pct(currents):
    """Relative standard deviation of unit currents, in percent."""
    currents = _finite(currents, "unit currents")
    if currents.size < 2 or not np.mean(currents) > 0:
        raise MeasureError("need two or more positive unit currents")
    return float(np.std(currents, ddof=1) / np.mean(currents) * 100)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _static(arguments):
    worst_inl = worst_dnl = 0.0
    for path in arguments.files:
        columns = read_wrdata(path)
        if "v(outp)" not in columns or "v(outn)" not in columns:
            raise MeasureError(f"{path}: needs v(outp) and v(outn)")
        inl, dnl = inl_dnl(columns["v(outp)"] - columns["v(outn)"])
        worst_inl = max(worst_inl, float(np.max(np.abs(inl))))
        worst_dnl = max(worst_dnl, float(np.max(np.abs(dnl))))
    print(f"inl_max_lsb = {worst_inl:.6g}")
    print(f"dnl_max_lsb = {worst_dnl:.6g}")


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


def _levels(arguments):
    printed = read_printed(arguments.log, r"(outp|outn)_c\d+|ruler_v")
    codes = sorted({int(name.split("_c")[1]) for name in printed if name.startswith("out")})
    missing = [f"{side}_c{code}" for code in codes for side in ("outp", "outn") if f"{side}_c{code}" not in printed]
    if missing or "ruler_v" not in printed:
        raise MeasureError(f"{arguments.log}: missing {', '.join(missing) or 'ruler_v'}")
    outp = [printed[f"outp_c{code}"] for code in codes]
    outn = [printed[f"outn_c{code}"] for code in codes]
    print(f"level_error_lsb = {level_error_lsb(codes, outp, outn):.6g}")
    print(f"fs_error_pct = {full_scale_error_pct(printed['outp_c255'], printed['ruler_v'], arguments.ruler_current):.6g}")


def _settling(arguments):
    printed = read_printed(arguments.log, r"edge_up|edge_down|held_255|held_0")
    missing = sorted({"edge_up", "edge_down", "held_255", "held_0"} - set(printed))
    if missing:
        raise MeasureError(f"{arguments.log}: missing {', '.join(missing)}")
    columns = read_wrdata(arguments.waveform)
    if not {"time", "v(outp)", "v(outn)"} <= set(columns):
        raise MeasureError(f"{arguments.waveform}: needs time, v(outp) and v(outn)")
    differential = columns["v(outp)"] - columns["v(outn)"]
    tolerance = 0.5 * (printed["held_255"] - printed["held_0"]) / UNITS_FULL_SCALE
    if not tolerance > 0:
        raise MeasureError("held levels do not rise with the code")
    up = settle_time(columns["time"], differential, printed["edge_up"], printed["held_255"], tolerance, printed["edge_down"])
    down = settle_time(columns["time"], differential, printed["edge_down"], printed["held_0"], tolerance)
    print(f"settle_up_ns = {up * 1e9:.6g}")
    print(f"settle_down_ns = {down * 1e9:.6g}")
    print(f"settle_ns = {max(up, down) * 1e9:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from bench results.")
    commands = parser.add_subparsers(dest="command", required=True)
    static = commands.add_parser("static", help="INL and DNL from wrdata files of a code sweep")
    static.add_argument("files", nargs="+", type=pathlib.Path)
    sigma = commands.add_parser("sigma", help="relative sigma of the 256 unit currents of one array")
    sigma.add_argument("file", type=pathlib.Path)
    levels = commands.add_parser("levels", help="level error and full-scale error from a whole-circuit log")
    levels.add_argument("log", type=pathlib.Path)
    levels.add_argument("--ruler-current", type=float, required=True)
    settling = commands.add_parser("settling", help="settling of both full-scale steps to 0.5 LSB of their held levels")
    settling.add_argument("log", type=pathlib.Path)
    settling.add_argument("waveform", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        {"static": _static, "sigma": _sigma, "levels": _levels, "settling": _settling}[arguments.command](arguments)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

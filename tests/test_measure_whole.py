# ------------------------------------------------------------------------------
# test_measure_whole.py : whole-bench figures on a synthetic run
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import figures
from model import order

CODES = figures.WHOLE_CODES
UNIT = 2e-3
TAU = 1.6e-9
PERIOD = 20e-9
FIRST = 20.05e-9

# falling edges of the run in order after the start-up edges of code 0: 0, 0
# again, the full-scale step, 63 to 193 one cycle each, then 255 three times
SEQUENCE = figures.EDGE_SEQUENCE
START = figures.START_EDGES
EDGES = {name: FIRST + PERIOD * (START + index) for index, (name, _) in enumerate(SEQUENCE)}
END = EDGES["final_c255"] + 10e-9
REPEAT = {0: EDGES["repeat_c0"], 255: EDGES["repeat_c255"]}
STEP = EDGES["latch_c255"]
ANCHOR = {0: EDGES["latch_c0"], 255: EDGES["hold_c255"]}
HELD = {0: (EDGES["latch_c0"], EDGES["repeat_c0"]), 255: (EDGES["repeat_c255"], EDGES["final_c255"])}


def latched(time):
    """Code that the latches hold at each time."""
    index = np.searchsorted([EDGES[name] for name, _ in SEQUENCE], time, side="right") - 1
    return np.array([SEQUENCE[max(i, 0)][1] for i in np.atleast_1d(index)])


def write_run(folder, pattern=0, gates_pattern=None, flipped=None, bumps=None, leave_out=None, ruler=0.51 / 1.02,
              load_bump=0.0, ground=None, avss_extra=None, outn_extra=None, outp_extra=None):
    """Outputs with single-pole steps, bumps (code: (OUTP volts, OUTN volts)) at repeat edges, a bump on
    OUTP 12 ns after the full-scale step, where the next code is loaded, and gates. ground(time) is added
    to AVSS and both outputs, avss_extra(time) to AVSS alone, and outp_extra(time) and outn_extra(time) to
    one output each."""
    bumps = bumps or {}
    gates_pattern = pattern if gates_pattern is None else gates_pattern
    time = np.round(np.arange(0, END + 1e-12, 0.05e-9), 15)
    outp, outn = np.zeros_like(time), np.full_like(time, 256 * UNIT)
    for index in range(1, len(SEQUENCE)):
        (name, code), before = SEQUENCE[index], SEQUENCE[index - 1][1]
        edge = EDGES[name]
        rise = 1 - np.exp(-np.clip(time - edge, 0, None) / TAU)
        outp = np.where(time >= edge, before * UNIT + (code - before) * UNIT * rise, outp)
        outn = np.where(time >= edge, (256 - before) * UNIT - (code - before) * UNIT * rise, outn)
    for code, (bump_p, bump_n) in bumps.items():
        shape = np.exp(-(((time - REPEAT[code] - 1e-9) / 0.4e-9) ** 2))
        outp, outn = outp + bump_p * shape, outn + bump_n * shape
    outp = outp + load_bump * np.exp(-(((time - STEP - 12e-9) / 0.5e-9) ** 2))
    bounce = EDGES["latch_c64"] + 5e-9
    dvss = 0.03 * np.exp(-(((time - bounce) / 0.2e-9) ** 2))
    avss = 0.004 * np.exp(-(((time - bounce) / 0.2e-9) ** 2))
    if outn_extra is not None:
        outn = outn + outn_extra(time)
    if outp_extra is not None:
        outp = outp + outp_extra(time)
    if avss_extra is not None:
        avss = avss + avss_extra(time)
    if ground is not None:
        avss, outp, outn = avss + ground(time), outp + ground(time), outn + ground(time)
    rows = ["time v(outp) v(outn) v(clk) v(avss) v(dvss) v(ruler_p)"] + [
        f"{t:.9e} {p:.9e} {n:.9e} 0 {a:.9e} {d:.9e} {ruler:.9e}" for t, p, n, a, d in zip(time, outp, outn, avss, dvss)]
    (folder / "whole.txt").write_text("\n".join(rows) + "\n")

    # gates, constant between edges
    instants = sorted({0.0, END} | {EDGES[name] + shift for name, _ in SEQUENCE[1:] for shift in (-1e-11, 5e-10)})
    names = [name for unit in range(order.UNITS) for name in figures.gate_names(unit)]
    lines = [" ".join(["time", "dvss"] + [name for name in names if name != leave_out])]
    for instant in instants:
        code = int(latched(instant)[0])
        on = order.units_on(gates_pattern, code)
        values = []
        for unit in range(order.UNITS):
            state = unit in on
            if flipped == (code, unit):
                state = not state
            gp, gn = (0.0, 1.1) if state else (1.1, 0.0)
            for name, value in zip(figures.gate_names(unit), (gp, gn)):
                if name != leave_out:
                    values.append(value)
        lines.append(" ".join(f"{value:.6e}" for value in [instant, 0.0] + values))
    (folder / "gates.txt").write_text("\n".join(lines) + "\n")

    log = [f"pattern = {pattern}"]
    log += [f"{name} = {EDGES[name]!r}" for name, _ in SEQUENCE]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def run(folder, capsys):
    status = figures.main(["whole", str(folder / "run.log"), str(folder / "whole.txt"), str(folder / "gates.txt"),
                           "--ruler-current", "510e-6"])
    printed = capsys.readouterr().out
    if status:
        return None
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.strip().split("\n") if " = " in line)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_run(tmp_path, capsys):
    write_run(tmp_path)
    printed = run(tmp_path, capsys)
    # the tail of the step from 255 to 63 leaves 0.0015 LSB at its read
    assert printed["level_error_lsb"] == pytest.approx(0, abs=2e-3)
    assert printed["fs_error_pct"] == pytest.approx(2, abs=1e-3)
    # to 0.5 LSB of a 255 LSB step takes ln(510) tau
    assert printed["fs_settle_ns"] == pytest.approx(TAU * math.log(510) * 1e9, rel=2e-3)
    # against a level of 255 read 18 to 19.75 ns after the step from 193
    tail = 62 * 1.6 / 1.75 * (math.exp(-18 / 1.6) - math.exp(-19.75 / 1.6))
    assert printed["fs_residual_lsb"] == pytest.approx(255 * math.exp(-19.5 / 1.6) - tail, rel=1e-2)
    assert printed["position_errors"] == 0
    assert printed["dvss_bounce_mv"] == pytest.approx(30, rel=1e-3)
    assert printed["avss_bounce_mv"] == pytest.approx(4, rel=1e-3)


# ------------------------------------------------------------------------------
# Levels against AVSS, after the start-up
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ground", [
    lambda time: np.full_like(time, 5e-3),
    lambda time: 3e-3 * np.sin(2 * np.pi * 80e6 * time)])
def test_ground_offset_moves_no_figure(tmp_path, capsys, ground):
    write_run(tmp_path)
    clean = run(tmp_path, capsys)
    write_run(tmp_path, ground=ground)
    moved = run(tmp_path, capsys)
    for name in ("level_error_lsb", "fs_error_pct", "fs_settle_ns", "capture_diff_lsb"):
        assert moved[name] == pytest.approx(clean[name], abs=1e-5)


def test_levels_are_read_against_avss(tmp_path, capsys):
    # AVSS 1 mV low lifts both outputs by half an LSB against it, which code 0
    # shows on OUTP: 1 mV against an LSB of 511 mV / 255
    write_run(tmp_path, avss_extra=lambda time: np.full_like(time, -1e-3))
    assert run(tmp_path, capsys)["level_error_lsb"] == pytest.approx(255 / 511, abs=2e-3)


def startup(end):
    """1 mV on OUTN from the start, falling linearly to nothing at end."""
    return lambda time: 1e-3 * np.clip(1 - time / end, 0, None)


def test_startup_before_the_anchors_moves_no_figure(tmp_path, capsys):
    write_run(tmp_path)
    clean = run(tmp_path, capsys)
    write_run(tmp_path, outn_extra=startup(ANCHOR[0] + figures.LEVEL_START - 1e-9))
    moved = run(tmp_path, capsys)
    for name in ("level_error_lsb", "fs_error_pct", "fs_settle_ns", "capture_diff_lsb"):
        assert moved[name] == pytest.approx(clean[name], abs=1e-9)


def test_startup_reaching_the_anchor_counts(tmp_path, capsys):
    # 1 mV on OUTN through the read of code 0 only: OUTN's LSB becomes 513 mV / 256,
    # and code 63 reads 193 units against it, 193 / 513 LSB low
    end = ANCHOR[0] + figures.LEVEL_END + 0.1e-9
    write_run(tmp_path, outn_extra=lambda time: np.where(time < end, 1e-3, 0.0))
    assert run(tmp_path, capsys)["level_error_lsb"] == pytest.approx(193 / 513, abs=3e-3)


@pytest.mark.parametrize("pattern", [1, 2, 3])
def test_each_pattern_against_its_own_table(tmp_path, capsys, pattern):
    write_run(tmp_path, pattern=pattern)
    assert run(tmp_path, capsys)["position_errors"] == 0


@pytest.mark.parametrize("pattern, gates_pattern", [(1, 2), (2, 1), (3, 1)])
def test_gates_of_another_pattern_are_counted(tmp_path, capsys, pattern, gates_pattern):
    write_run(tmp_path, pattern=pattern, gates_pattern=gates_pattern)
    assert run(tmp_path, capsys)["position_errors"] > 100


def test_one_flipped_unit_counts_at_its_read(tmp_path, capsys):
    write_run(tmp_path, flipped=(128, 77))
    assert run(tmp_path, capsys)["position_errors"] == 1


def test_one_flipped_unit_counts_at_every_read_of_a_repeated_code(tmp_path, capsys):
    # code 255 is read after the step and after each of its three latches at the end
    write_run(tmp_path, flipped=(255, 77))
    assert run(tmp_path, capsys)["position_errors"] == 4


@pytest.mark.parametrize("bumps, single, double", [
    ({0: (3e-3, 1e-3), 255: (1e-3, 0.0)}, 1.5, 0.5),
    ({0: (1e-3, 0.0), 255: (3e-3, 1e-3)}, 1.5, 0.5),
    ({255: (1e-3, -4e-3)}, 2.0, 1.25)])
def test_capture_excursion_takes_the_worst_code_and_side(tmp_path, capsys, bumps, single, double):
    # single-ended LSB 2 mV, differential LSB 4 mV; the step from 193 still moves
    # the output by under 0.001 LSB across the repeat edge of 255
    write_run(tmp_path, bumps=bumps)
    printed = run(tmp_path, capsys)
    assert printed["capture_se_lsb"] == pytest.approx(single, abs=2e-3)
    assert printed["capture_diff_lsb"] == pytest.approx(double, abs=2e-3)


def test_slow_step_is_seen(tmp_path, capsys):
    # a full-scale step that is still 1 LSB off 20 ns on
    write_run(tmp_path, bumps={})
    waveform = tmp_path / "whole.txt"
    lines = waveform.read_text().split("\n")
    changed = [lines[0]]
    for line in lines[1:]:
        if line:
            words = line.split()
            t = float(words[0])
            if STEP <= t < STEP + PERIOD:
                words[1] = f"{float(words[1]) + 4 * UNIT * max(0.0, 1 - (t - STEP) / 25e-9):.9e}"
            line = " ".join(words)
        changed.append(line)
    waveform.write_text("\n".join(changed))
    printed = run(tmp_path, capsys)
    assert printed["fs_settle_ns"] > 18
    # 8 mV left 19.5 ns into a 25 ns ramp, against a differential LSB of 4 mV
    assert printed["fs_residual_lsb"] == pytest.approx(2 * (1 - 19.5 / 25), abs=2e-3)


def test_disturbance_where_the_next_code_loads_counts(tmp_path, capsys):
    # 2 LSB on OUTP 12 ns after the step, 0.5 ns wide. The step's own tail, 0.1 LSB
    # below its level, offsets part of it, and the sum leaves the 0.5 LSB band
    # 0.549 ns after the peak.
    write_run(tmp_path, load_bump=8e-3)
    assert run(tmp_path, capsys)["fs_settle_ns"] == pytest.approx(12.549, abs=0.01)


def test_step_ends_at_the_next_latch_edge(tmp_path, capsys):
    # the move to code 63 20 ns after the step is not part of its settling
    write_run(tmp_path)
    printed = run(tmp_path, capsys)
    assert printed["fs_settle_ns"] < 12


# ------------------------------------------------------------------------------
# Held codes
# ------------------------------------------------------------------------------

def bump(time, at, height, width=0.4e-9):
    return height * np.exp(-(((time - at) / width) ** 2))


def edge_ring(time):
    """2 mV up 2 ns and 1 mV down 6 ns after every falling edge of the run."""
    ring = np.zeros_like(time)
    for edge in np.arange(FIRST, END, PERIOD):
        ring += bump(time, edge + 2e-9, 2e-3) + bump(time, edge + 6e-9, -1e-3)
    return ring


def test_clean_run_holds_still(tmp_path, capsys):
    # the step from 193 leaves 0.00023 LSB of its tail in the cycle of code 255
    write_run(tmp_path)
    printed = run(tmp_path, capsys)
    for name in ("held_move_c0_lsb", "held_move_c255_lsb", "held_move_lsb", "held_mean_lsb"):
        assert printed[name] == pytest.approx(0, abs=5e-4)


def test_ring_after_every_edge_gives_its_move(tmp_path, capsys):
    # 3 mV peak to peak against a differential LSB of 4 mV; the mean over the
    # cycle holds 1 mV x 0.4 ns x sqrt(pi) more than the level window
    write_run(tmp_path, outp_extra=edge_ring)
    printed = run(tmp_path, capsys)
    mean = 1e-3 * 0.4e-9 * math.sqrt(math.pi) / PERIOD / 4e-3
    for code in (0, 255):
        assert printed[f"held_move_c{code}_lsb"] == pytest.approx(0.75, abs=2e-3)
        assert printed[f"held_mean_c{code}_lsb"] == pytest.approx(mean, abs=2e-4)
    assert printed["held_move_lsb"] == pytest.approx(0.75, abs=2e-3)


@pytest.mark.parametrize("code", [0, 255])
def test_worst_code_is_the_figure(tmp_path, capsys, code):
    start, _ = HELD[code]
    write_run(tmp_path, outn_extra=lambda time: bump(time, start + 8e-9, 4e-3))
    printed = run(tmp_path, capsys)
    assert printed[f"held_move_c{code}_lsb"] == pytest.approx(1, abs=2e-3)
    assert printed[f"held_move_c{255 - code}_lsb"] == pytest.approx(0, abs=5e-4)
    assert printed["held_move_lsb"] == pytest.approx(1, abs=2e-3)


def test_move_outside_the_held_cycle_does_not_count(tmp_path, capsys):
    def outside(time):
        moves = np.zeros_like(time)
        for start, end in HELD.values():
            moves += bump(time, start - 1.5e-9, 8e-3, 0.3e-9) + bump(time, end + 1.5e-9, 8e-3, 0.3e-9)
        return moves
    write_run(tmp_path, outp_extra=outside)
    assert run(tmp_path, capsys)["held_move_lsb"] == pytest.approx(0, abs=5e-4)


def test_slow_tail_of_the_step_into_the_code_counts(tmp_path, capsys):
    # 4 mV decaying with 20 ns from the step to 255 falls from 4/e to 4/e^2 mV
    # over the held cycle, which starts one period later; the step's own tail
    # takes under 0.001 LSB off it
    step = EDGES["hold_c255"]
    write_run(tmp_path, outp_extra=lambda time: np.where(time >= step, 4e-3 * np.exp(-(time - step) / PERIOD), 0.0))
    assert run(tmp_path, capsys)["held_move_c255_lsb"] == pytest.approx(math.exp(-1) - math.exp(-2), abs=1e-3)


@pytest.mark.parametrize("codes, code, start", [
    ([0, 0, 0, 255], 0, 1),
    ([0, 0, 255, 255, 255], 255, 3),
    ([0, 0, 0, 0, 255, 255, 255, 63], 255, 5),
    ([255, 255, 255, 0, 0, 0, 0, 255], 0, 5)])
def test_held_cycle_is_the_last_of_the_last_hold(codes, code, start):
    assert figures.held_cycle(codes, code) == start


@pytest.mark.parametrize("codes, code", [
    ([0, 0, 0, 255, 255], 255),
    ([0, 0, 0, 255, 255, 255, 63, 255], 255),
    ([255, 255, 255], 0)])
def test_short_or_missing_hold_fails(codes, code):
    with pytest.raises(figures.MeasureError):
        figures.held_cycle(codes, code)


def test_run_whose_last_hold_is_short_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(figures, "EDGE_SEQUENCE", SEQUENCE[:-1])
    write_run(tmp_path)
    assert run(tmp_path, capsys) is None


def test_run_ending_inside_the_held_cycle_fails(tmp_path, capsys):
    write_run(tmp_path)
    waveform = tmp_path / "whole.txt"
    lines = waveform.read_text().split("\n")
    waveform.write_text("\n".join(line for line in lines if not line or line.startswith("time")
                                  or float(line.split()[0]) < HELD[255][1] - 0.2e-9))
    assert run(tmp_path, capsys) is None


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["v(avss)", "v(ruler_p)"])
def test_missing_waveform_column_fails(tmp_path, capsys, column):
    write_run(tmp_path)
    waveform = tmp_path / "whole.txt"
    waveform.write_text(waveform.read_text().replace(column, "v(other)", 1))
    assert run(tmp_path, capsys) is None


def test_run_ending_before_the_last_read_fails(tmp_path, capsys):
    write_run(tmp_path)
    waveform = tmp_path / "whole.txt"
    lines = waveform.read_text().split("\n")
    waveform.write_text("\n".join(line for line in lines if not line or line.startswith("time")
                                  or float(line.split()[0]) < ANCHOR[255] + figures.LEVEL_END - 0.2e-9))
    assert run(tmp_path, capsys) is None


def test_missing_gate_net_fails(tmp_path, capsys):
    write_run(tmp_path, leave_out="xdut.xsteer2.xr5.gn3")
    assert run(tmp_path, capsys) is None


@pytest.mark.parametrize("name", ["pattern"] + [name for name, _ in SEQUENCE])
def test_missing_log_entry_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith(f"{name} =")))
    assert run(tmp_path, capsys) is None


@pytest.mark.parametrize("pattern", ["4", "1.5"])
def test_unknown_pattern_fails(tmp_path, capsys, pattern):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("pattern = 0", f"pattern = {pattern}"))
    assert run(tmp_path, capsys) is None


def test_garbled_waveform_fails(tmp_path, capsys):
    write_run(tmp_path)
    waveform = tmp_path / "whole.txt"
    waveform.write_text(waveform.read_text().replace("e-", "x-", 1))
    assert run(tmp_path, capsys) is None


@pytest.mark.parametrize("first, second", [("latch_c255", "latch_c63"), ("hold_c255", "repeat_c255"), ("latch_c0", "repeat_c0")])
def test_swapped_edges_fail(tmp_path, capsys, first, second):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    text = log.read_text().replace(f"{first} =", "swap =").replace(f"{second} =", f"{first} =").replace("swap =", f"{second} =")
    log.write_text(text)
    assert run(tmp_path, capsys) is None


def test_garbled_edge_fails(tmp_path, capsys):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("latch_c63 = ", "latch_c63 = x"))
    assert run(tmp_path, capsys) is None

# ------------------------------------------------------------------------------
# test_measure_settling.py : settling against static levels and the bias kick
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import figures

EDGE_UP = 100.01005e-6
EDGE_DOWN = 200.01005e-6
LOAD_DELAY = 10e-9
END = 300.03e-6
VBP_TAU = 15.3e-6
VBC_TAU = 0.44e-6
STEP = 5e-3

# single-ended levels of 2 mV a unit, differential LSB 4 mV
OUTP = {0: 0.0, 255: 0.510}
OUTN = {0: 0.512, 255: 0.002}
LSB = 4e-3


def exponential(time, start, tau):
    return np.where(time >= start, np.exp(-np.clip(time - start, 0, None) / tau), 0.0)


def pulse(time, centre, width=0.3e-9):
    return np.exp(-(((time - centre) / width) ** 2))


def write_run(folder, tau_up=1.6e-9, tau_down=1e-9, tail=0.0, kick_up=(2e-4, 1e-2), kick_down=(-1e-4, -5e-3),
              probes=(1.96e-6, 2.04e-6, 2.0004e-6, 1.9996e-6), edge_down=EDGE_DOWN, loads=(LOAD_DELAY, LOAD_DELAY),
              load_bump=0.0, bounce_up=(4e-3, 30e-3), bounce_down=(2e-3, 20e-3), supply_move=0.0, lines_ride=True,
              leave_out=None):
    """A settling run: single-pole steps, an optional slow tail on OUTP after the up step, bias kicks,
    a bump on OUTP 12 ns after the up step where the next code loads, ground bounce (AVSS, DVSS)
    0.5 ns after each step, and an AVDD move over the up step's sampling instant that the bias lines
    follow or not."""
    time = np.unique(np.r_[
        np.linspace(0, END, 3001),
        np.linspace(EDGE_UP, EDGE_UP + 300e-9, 6001), np.linspace(edge_down, edge_down + 300e-9, 6001),
        np.linspace(edge_down - 300e-9, edge_down, 61), np.linspace(END - 300e-9, END, 61)])
    up, down = exponential(time, EDGE_UP, tau_up), exponential(time, edge_down, tau_down)
    after_up, after_down = time >= EDGE_UP, time >= edge_down
    columns = {}
    for name, levels in (("v(outp)", OUTP), ("v(outn)", OUTN)):
        value = np.where(after_up, levels[255] + (levels[0] - levels[255]) * up, levels[0])
        value = np.where(after_down, levels[0] + (levels[255] - levels[0]) * down, value)
        columns[name] = value
    columns["v(outp)"] = columns["v(outp)"] + tail * exponential(time, EDGE_UP, VBP_TAU) * ~after_down
    columns["v(outp)"] = columns["v(outp)"] + load_bump * pulse(time, EDGE_UP + 12e-9, 0.5e-9)
    columns["v(avss)"] = bounce_up[0] * pulse(time, EDGE_UP + 0.5e-9) + bounce_down[0] * pulse(time, edge_down + 0.5e-9)
    columns["v(dvss)"] = bounce_up[1] * pulse(time, EDGE_UP + 0.5e-9) + bounce_down[1] * pulse(time, edge_down + 0.5e-9)
    columns["v(xdut.vbp)"] = 1.0 + kick_up[0] * exponential(time, EDGE_UP, VBP_TAU) * ~after_down + kick_down[0] * exponential(time, edge_down, VBP_TAU)
    columns["v(xdut.vbc)"] = 0.4 + kick_up[1] * exponential(time, EDGE_UP, VBC_TAU) * ~after_down + kick_down[1] * exponential(time, edge_down, VBC_TAU)
    move = supply_move * pulse(time, EDGE_UP + 18e-9, 2e-9)
    columns["v(avdd)"] = 1.8 + move
    if lines_ride:
        columns["v(xdut.vbp)"] = columns["v(xdut.vbp)"] + move
        columns["v(xdut.vbc)"] = columns["v(xdut.vbc)"] + move
    for probe, current in zip(figures.PROBES, probes):
        columns[f"i(vsense_{probe})"] = np.full_like(time, current)
    columns.pop(leave_out, None)
    names = ["time"] + list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    (folder / "settling.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(
        f"probe_step = {STEP}\nedge_up = {EDGE_UP!r}\nload_up = {EDGE_UP + loads[0]!r}\n"
        f"edge_down = {edge_down!r}\nload_down = {edge_down + loads[1]!r}\n")


def run(folder, capsys):
    status = figures.main(["settling", str(folder / "run.log"), str(folder / "settling.txt")])
    printed = capsys.readouterr().out
    if status:
        return None
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.strip().split("\n"))}


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau_up, tau_down", [(1.6e-9, 1e-9), (1e-9, 1.6e-9)])
def test_slower_step_sets_the_figure(tmp_path, capsys, tau_up, tau_down):
    write_run(tmp_path, tau_up, tau_down)
    printed = run(tmp_path, capsys)
    # to 0.5 LSB of a 255 LSB step takes ln(510) tau
    assert printed["settle_ns"] == pytest.approx(1.6 * math.log(510), rel=2e-3)
    assert min(printed["settle_up_ns"], printed["settle_down_ns"]) == pytest.approx(math.log(510), rel=2e-3)


def test_slow_tail_of_one_lsb_reads_unsettled(tmp_path, capsys):
    # 1 LSB decaying with VBP's time constant stays beyond 0.5 LSB for tau ln 2
    write_run(tmp_path, tail=LSB)
    printed = run(tmp_path, capsys)
    assert printed["settle_up_ns"] > 18
    assert printed["settle_up_ns"] == pytest.approx(VBP_TAU * math.log(2) * 1e9, rel=0.02)


def test_short_hold_fails(tmp_path, capsys):
    write_run(tmp_path, edge_down=EDGE_UP + 1e-6)
    assert run(tmp_path, capsys) is None


def test_disturbance_where_the_next_code_loads_counts(tmp_path, capsys):
    # 2 LSB on OUTP 12 ns after the up step, 0.5 ns wide. The step's own tail,
    # 0.1 LSB below its level, offsets part of it, and the sum leaves the 0.5 LSB
    # band 0.549 ns after the peak.
    write_run(tmp_path, load_bump=2 * LSB)
    assert run(tmp_path, capsys)["settle_up_ns"] == pytest.approx(12.549, abs=0.01)


@pytest.mark.parametrize("loads", [(25e-9, LOAD_DELAY), (LOAD_DELAY, -10e-9), (0.0, LOAD_DELAY)])
def test_step_without_a_new_code_in_its_window_fails(tmp_path, capsys, loads):
    write_run(tmp_path, loads=loads)
    assert run(tmp_path, capsys) is None


def test_swapped_step_edges_fail(tmp_path, capsys):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("edge_up", "swap").replace("edge_down", "edge_up").replace("swap", "edge_down"))
    assert run(tmp_path, capsys) is None


# ------------------------------------------------------------------------------
# Ground bounce
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bounce_up, bounce_down", [((4e-3, 30e-3), (2e-3, -20e-3)), ((2e-3, 20e-3), (-4e-3, -30e-3))])
def test_larger_bounce_of_either_step_is_taken(tmp_path, capsys, bounce_up, bounce_down):
    write_run(tmp_path, bounce_up=bounce_up, bounce_down=bounce_down)
    printed = run(tmp_path, capsys)
    assert printed["avss_bounce_mv"] == pytest.approx(4, rel=1e-3)
    assert printed["dvss_bounce_mv"] == pytest.approx(30, rel=1e-3)


# ------------------------------------------------------------------------------
# Bias kick
# ------------------------------------------------------------------------------

# The static reference keeps e^-6.5 of each kick, so the figures read 0.15 % low.
def test_kicks_in_lsb(tmp_path, capsys):
    write_run(tmp_path)
    printed = run(tmp_path, capsys)
    # VBP -4 /V: up 0.2 mV on 255 units, down 0.1 mV on 256 units
    vbp = 0.2e-3 * math.exp(-18e-9 / VBP_TAU) * 4 * 255
    assert printed["vbp_kick_lsb"] == pytest.approx(vbp, rel=3e-3)
    # VBC 0.04 /V: up 10 mV, decaying with 0.44 us
    vbc = 1e-2 * math.exp(-18e-9 / VBC_TAU) * 0.04 * 255
    assert printed["vbc_kick_lsb"] == pytest.approx(vbc, rel=1e-2)
    assert printed["bias_kick_lsb"] == pytest.approx(max(vbp, vbc), rel=1e-2)


@pytest.mark.parametrize("kick_up, kick_down, expected", [
    ((2e-4, 0.0), (-1e-4, 0.0), 2e-4 * 255), ((1e-4, 0.0), (-3e-4, 0.0), 3e-4 * 256)])
def test_larger_kick_of_either_step_is_taken(tmp_path, capsys, kick_up, kick_down, expected):
    write_run(tmp_path, kick_up=kick_up, kick_down=kick_down)
    assert run(tmp_path, capsys)["vbp_kick_lsb"] == pytest.approx(expected * 4 * math.exp(-18e-9 / VBP_TAU), rel=3e-3)


def test_lines_riding_with_avdd_give_no_kick(tmp_path, capsys):
    # 5 mV on AVDD, which both lines follow, would read 5 LSB against ground
    write_run(tmp_path, kick_up=(0.0, 0.0), kick_down=(0.0, 0.0), supply_move=5e-3)
    assert run(tmp_path, capsys)["bias_kick_lsb"] == pytest.approx(0, abs=1e-6)


def test_line_that_does_not_follow_avdd_gives_a_kick(tmp_path, capsys):
    # VBP held while AVDD moves by 0.1 mV: 0.1 mV at -4 /V on 255 units
    write_run(tmp_path, kick_up=(0.0, 0.0), kick_down=(0.0, 0.0), supply_move=1e-4, lines_ride=False)
    assert run(tmp_path, capsys)["vbp_kick_lsb"] == pytest.approx(1e-4 * 4 * 255, rel=1e-3)


def test_probe_off_the_core_fails(tmp_path, capsys):
    # a probe gate on a node of its own carries no unit current
    write_run(tmp_path, probes=(0.0, 2.04e-6, 2.0004e-6, 1.9996e-6))
    assert run(tmp_path, capsys) is None


@pytest.mark.parametrize("column", ["v(xdut.vbp)", "v(xdut.vbc)", "i(vsense_vbc_down)", "v(outn)", "v(avss)", "v(dvss)", "v(avdd)"])
def test_missing_column_fails(tmp_path, capsys, column):
    write_run(tmp_path, leave_out=column)
    assert run(tmp_path, capsys) is None


@pytest.mark.parametrize("name", ["edge_down", "load_up", "load_down"])
def test_missing_edge_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace(f"{name} =", "unknown ="))
    assert run(tmp_path, capsys) is None


def test_garbled_waveform_fails(tmp_path, capsys):
    write_run(tmp_path)
    waveform = tmp_path / "settling.txt"
    waveform.write_text(waveform.read_text().replace("e-", "x-", 1))
    assert run(tmp_path, capsys) is None

# ------------------------------------------------------------------------------
# test_measure_settling.py : settling against static levels and the bias kick
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import measure

EDGE_UP = 100.01005e-6
HOLD_END_UP = 200.00005e-6
EDGE_DOWN = 200.01005e-6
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


def write_run(folder, tau_up=1.6e-9, tau_down=1e-9, tail=0.0, kick_up=(2e-4, 1e-2), kick_down=(-1e-4, -5e-3),
              probes=(1.96e-6, 2.04e-6, 2.0004e-6, 1.9996e-6), hold_end=HOLD_END_UP, leave_out=None):
    """A settling run: single-pole steps, an optional slow tail on OUTP after the up step, and bias kicks."""
    time = np.unique(np.r_[
        np.linspace(0, END, 3001),
        np.linspace(EDGE_UP, EDGE_UP + 300e-9, 6001), np.linspace(EDGE_DOWN, EDGE_DOWN + 300e-9, 6001),
        np.linspace(hold_end - 300e-9, hold_end, 61), np.linspace(END - 300e-9, END, 61)])
    up, down = exponential(time, EDGE_UP, tau_up), exponential(time, EDGE_DOWN, tau_down)
    after_up, after_down = time >= EDGE_UP, time >= EDGE_DOWN
    columns = {}
    for name, levels in (("v(outp)", OUTP), ("v(outn)", OUTN)):
        value = np.where(after_up, levels[255] + (levels[0] - levels[255]) * up, levels[0])
        value = np.where(after_down, levels[0] + (levels[255] - levels[0]) * down, value)
        columns[name] = value
    columns["v(outp)"] = columns["v(outp)"] + tail * exponential(time, EDGE_UP, VBP_TAU) * ~after_down
    columns["v(xdut.vbp)"] = 1.0 + kick_up[0] * exponential(time, EDGE_UP, VBP_TAU) * ~after_down + kick_down[0] * exponential(time, EDGE_DOWN, VBP_TAU)
    columns["v(xdut.vbc)"] = 0.4 + kick_up[1] * exponential(time, EDGE_UP, VBC_TAU) * ~after_down + kick_down[1] * exponential(time, EDGE_DOWN, VBC_TAU)
    for probe, current in zip(measure.PROBES, probes):
        columns[f"i(vsense_{probe})"] = np.full_like(time, current)
    columns.pop(leave_out, None)
    names = ["time"] + list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    (folder / "settling.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(
        f"probe_step = {STEP}\nedge_up = {EDGE_UP!r}\nhold_end_up = {hold_end!r}\nedge_down = {EDGE_DOWN!r}\n")


def run(folder, capsys):
    status = measure.main(["settling", str(folder / "run.log"), str(folder / "settling.txt")])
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
    write_run(tmp_path, hold_end=EDGE_UP + 1e-6)
    assert run(tmp_path, capsys) is None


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


def test_probe_off_the_core_fails(tmp_path, capsys):
    # a probe gate on a node of its own carries no unit current
    write_run(tmp_path, probes=(0.0, 2.04e-6, 2.0004e-6, 1.9996e-6))
    assert run(tmp_path, capsys) is None


@pytest.mark.parametrize("column", ["v(xdut.vbp)", "v(xdut.vbc)", "i(vsense_vbc_down)", "v(outn)"])
def test_missing_column_fails(tmp_path, capsys, column):
    write_run(tmp_path, leave_out=column)
    assert run(tmp_path, capsys) is None


def test_missing_edge_fails(tmp_path, capsys):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("edge_down", "edge_dn"))
    assert run(tmp_path, capsys) is None

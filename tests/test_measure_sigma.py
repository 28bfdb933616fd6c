# ------------------------------------------------------------------------------
# test_measure_sigma.py : unit current sigma from a wrdata file
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import figures

UNITS = [f"{q}{r}{c}" for q in range(4) for r in range(8) for c in range(8)]


def write_currents(path, currents, order=None, rows=1):
    order = list(range(len(UNITS))) if order is None else order
    names = ["avdd"] + [f"i(Vu{UNITS[index]})" for index in order]
    lines = [" ".join(names)]
    for _ in range(rows):
        lines.append(" ".join(["1.8"] + [f"{currents[index]:.9e}" for index in order]))
    path.write_text("\n".join(lines) + "\n")
    return path


def alternating(spread):
    return np.array([2e-6 * (1 + spread * (-1) ** index) for index in range(len(UNITS))])


# known answer
def test_alternating_spread_gives_its_sigma(tmp_path):
    currents = alternating(0.03)
    got = figures.sigma_pct(figures.unit_currents(write_currents(tmp_path / "u.txt", currents)))
    # sample deviation of +-3 % over 256 values
    assert got == pytest.approx(3.0 * math.sqrt(256 / 255), rel=1e-6)


def test_cli_prints_sigma_and_mean(tmp_path, capsys):
    path = write_currents(tmp_path / "u.txt", alternating(0.05))
    assert figures.main(["sigma", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "sigma_pct = 5.00979\n" in printed
    assert "unit_current_ua = 2\n" in printed


# column order
def test_columns_are_read_by_name_in_either_order(tmp_path):
    currents = np.linspace(1.9e-6, 2.1e-6, len(UNITS))
    forward = figures.unit_currents(write_currents(tmp_path / "f.txt", currents))
    backward = figures.unit_currents(write_currents(tmp_path / "b.txt", currents, order=list(reversed(range(len(UNITS))))))
    assert forward[0] == pytest.approx(1.9e-6)
    assert forward[-1] == pytest.approx(2.1e-6)
    np.testing.assert_allclose(forward, backward)


# bad input
def test_missing_unit_fails(tmp_path):
    path = write_currents(tmp_path / "u.txt", alternating(0.03), order=list(range(len(UNITS) - 1)))
    with pytest.raises(figures.MeasureError, match="missing 1 unit"):
        figures.unit_currents(path)


def test_garbled_value_fails(tmp_path):
    path = write_currents(tmp_path / "u.txt", alternating(0.03))
    path.write_text(path.read_text().replace("2.060000000e-06", "2.06x-06", 1))
    with pytest.raises(figures.MeasureError):
        figures.unit_currents(path)


def test_sweep_instead_of_operating_point_fails(tmp_path):
    path = write_currents(tmp_path / "u.txt", alternating(0.03), rows=2)
    with pytest.raises(figures.MeasureError, match="one operating point"):
        figures.unit_currents(path)


def test_reversed_meters_fail(tmp_path):
    path = write_currents(tmp_path / "u.txt", -alternating(0.03))
    with pytest.raises(figures.MeasureError, match="positive"):
        figures.sigma_pct(figures.unit_currents(path))


def test_cli_fails_on_missing_file(tmp_path):
    assert figures.main(["sigma", str(tmp_path / "absent.txt")]) == 1

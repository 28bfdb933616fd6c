# ------------------------------------------------------------------------------
# test_measure_cosim.py : smoke-deck position count on synthetic controls
# ------------------------------------------------------------------------------

import pytest

from measure import figures
from model import order

SUPPLY = 1.8
PINS = ["rst_n", "psel1", "psel0"] + [f"d{bit}" for bit in range(7, -1, -1)]
CONTROLS = [f"on{order.unit_name(unit)}" for unit in range(order.UNITS)]
STEPS = [(1, pattern, code) for pattern in range(4) for code in (0, 65, 128, 255)]


def write_smoke(path, steps=STEPS, decoder=lambda pattern, code: order.units_on(pattern, code), leave_out=None):
    """Pins that change at falling edges, and controls that follow each rising edge."""
    names = ["time", "vddd", "clk"] + [name for name in PINS + CONTROLS if name != leave_out]
    rows = [" ".join(names)]
    state = set()
    for index, (rst_n, pattern, code) in enumerate(steps):
        bits = [rst_n, pattern >> 1, pattern & 1] + [(code >> bit) & 1 for bit in range(7, -1, -1)]
        pins = {name: SUPPLY * bit for name, bit in zip(PINS, bits)}
        for offset, clock in ((0.5e-9, 0.0), (9.9e-9, 0.0), (10.1e-9, SUPPLY), (10.2e-9, SUPPLY), (19.9e-9, SUPPLY)):
            if offset == 10.2e-9:
                state = decoder(pattern, code) if rst_n else set()
            controls = {name: SUPPLY * (unit in state) for unit, name in enumerate(CONTROLS)}
            values = {"time": 20e-9 * index + offset, "vddd": SUPPLY, "clk": clock, **pins, **controls}
            rows.append(" ".join(f"{values[name]:.6e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def run(path, capsys):
    status = figures.main(["cosim", str(path)])
    printed = capsys.readouterr().out
    if status:
        return None
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.strip().split("\n") if " = " in line)}


def test_decoder_that_follows_the_table(tmp_path, capsys):
    write_smoke(tmp_path / "smoke.txt")
    printed = run(tmp_path / "smoke.txt", capsys)
    assert printed == {"edges_checked": len(STEPS), "position_errors": 0}


def test_swapped_pattern_is_counted(tmp_path, capsys):
    swap = {0: 0, 1: 2, 2: 1, 3: 3}
    write_smoke(tmp_path / "smoke.txt", decoder=lambda pattern, code: order.units_on(swap[pattern], code))
    # code 65 moves 128 units and code 128 moves 128 between patterns 1 and 2, code 255 moves the spare
    assert run(tmp_path / "smoke.txt", capsys)["position_errors"] == 2 * (128 + 128 + 2)


def test_held_reset_expects_no_unit(tmp_path, capsys):
    write_smoke(tmp_path / "smoke.txt", steps=[(0, 3, 255)] + STEPS)
    assert run(tmp_path / "smoke.txt", capsys)["position_errors"] == 0


def test_missing_pattern_fails(tmp_path, capsys):
    write_smoke(tmp_path / "smoke.txt", steps=[step for step in STEPS if step[1] != 3])
    assert run(tmp_path / "smoke.txt", capsys) is None


@pytest.mark.parametrize("name", ["psel0", "on377", "d3"])
def test_missing_net_fails(tmp_path, capsys, name):
    write_smoke(tmp_path / "smoke.txt", leave_out=name)
    assert run(tmp_path / "smoke.txt", capsys) is None

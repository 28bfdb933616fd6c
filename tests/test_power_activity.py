# ------------------------------------------------------------------------------
# test_power_activity.py : activity run against the power bench's stimulus
# ------------------------------------------------------------------------------

import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK = ROOT / "benches" / "power.sp"
ACTIVITY = ROOT / "power" / "activity.sv"
SCALE = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "": 1.0}


def seconds(word):
    match = re.fullmatch(r"([0-9.]+)([npu]?)", word)
    assert match, word
    return float(match[1]) * SCALE[match[2]]


def level(word):
    """A PWL value in units of dvdd: 0, {dvdd} or {k*dvdd}."""
    match = re.fullmatch(r"0|\{dvdd\}|\{([01])\*dvdd\}", word)
    assert match, word
    return 0.0 if word == "0" else 1.0 if match[1] is None else float(match[1])


def pwl(text, name):
    match = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+PWL\(([^)]*)\)", text)
    assert match, name
    words = match[1].replace("\n+", " ").split()
    return np.array([seconds(word) for word in words[0::2]]), np.array([level(word) for word in words[1::2]])


def deck_codes(text, instants):
    bits = [pwl(text, f"Vd{bit}") for bit in range(8)]
    return [sum(int(round(np.interp(instant, *bits[bit]))) << bit for bit in range(8)) for instant in instants]


def activity_constants(text):
    found = {name: value for name, value in re.findall(r"localparam\s+(?:real|int)\s+(\w+)\s*=\s*([0-9.]+);", text)}
    codes = re.search(r"CODES\s*=\s*\{([^}]*)\}", text)
    assert codes
    found["CODES"] = [int(word) for word in re.findall(r"8'd(\d+)", codes[1])]
    pattern = re.search(r"PATTERN\s*=\s*2'd(\d)", text)
    assert pattern
    found["PATTERN"] = int(pattern[1])
    return found


def test_activity_run_takes_the_deck_codes():
    deck, activity = DECK.read_text(), activity_constants(ACTIVITY.read_text())
    period = float(activity["PERIOD"]) * 1e-9
    first = float(activity["FIRST_CODE"]) * 1e-9
    # each code is read halfway through its cycle, clear of the deck's 0.1 ns ramps
    instants = [first + (k + 0.5) * period for k in range(int(activity["CODE_COUNT"]))]
    assert deck_codes(deck, instants) == activity["CODES"]
    assert len(activity["CODES"]) == int(activity["CODE_COUNT"])


def test_activity_run_takes_the_deck_clock_reset_and_window():
    deck, activity = DECK.read_text(), activity_constants(ACTIVITY.read_text())
    clock = re.search(r"(?m)^Vclk\s+\S+\s+\S+\s+PULSE\(0 \{dvdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", deck)
    assert clock
    delay, rise, _, _, period = (seconds(word) for word in clock.groups())
    assert float(activity["PERIOD"]) * 1e-9 == pytest.approx(period)
    assert float(activity["CLOCK_RISE"]) * 1e-9 == pytest.approx(delay + rise / 2)

    times, values = pwl(deck, "Vrst")
    release = float(np.interp(0.5, values, times))
    assert float(activity["RESET_RELEASE"]) * 1e-9 == pytest.approx(release)

    windows = set(re.findall(r"(?m)^\.meas tran \w+_i\s+avg\s+\S+\s+from=(\S+) to=(\S+)$", deck))
    assert windows == {("40n", "200n")}
    assert float(activity["WINDOW_START"]) * 1e-9 == pytest.approx(40e-9)
    assert float(activity["WINDOW_END"]) * 1e-9 == pytest.approx(200e-9)

    assert re.search(r"(?m)^\.param psel=(\d)$", deck)[1] == str(activity["PATTERN"])


def test_codes_are_read_bit_by_bit():
    # a deck whose bit 0 never moves reads even codes
    deck = re.sub(r"(?m)^Vd0 .*$", "Vd0 d0_src dvss PWL(0 0 300n 0)", DECK.read_text())
    instants = [30e-9 + 20e-9 * k for k in range(8)]
    assert all(code % 2 == 0 for code in deck_codes(deck, instants))
    assert deck_codes(deck, instants) != deck_codes(DECK.read_text(), instants)

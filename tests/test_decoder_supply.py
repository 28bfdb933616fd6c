# ------------------------------------------------------------------------------
# test_decoder_supply.py : decoder supply load against OpenSTA and its edges
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from measure import figures, power

ROOT = pathlib.Path(__file__).resolve().parent.parent

SUBCIRCUIT = ROOT / "benches" / "decoder_cosim.spice"
DECK = ROOT / "tests" / "cases" / "decoder_supply.sp"
LIBRARY = ROOT / "build" / "cosim" / "hohen_steer_cosim.so"
LIBRARY_PATH = '"$ROOT/build/cosim/hohen_steer_cosim.so"'
POWER = ROOT / "build" / "power"

RISING = ("charge_rise1", "charge_rise2", "charge_rise3")
QUIET = ("charge_fall1", "charge_high", "charge_fall2", "charge_low", "charge_fall3")


def parameters(text):
    found = dict(re.findall(r"(?m)^\.param\s+(decoder_(?:ceff|edge))\s*=\s*(\S+)\s*$", text))
    assert set(found) == {"decoder_ceff", "decoder_edge"}, found
    return {name: float(value) for name, value in found.items()}


def charges(folder, subcircuit, dvdd):
    """Charge drawn from VDDD in each window of the deck, in C, positive when drawn."""
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; make cosim builds it"
    assert LIBRARY_PATH in subcircuit
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decoder_cosim.spice").write_text(subcircuit.replace(LIBRARY_PATH, f'"{LIBRARY}"'))
    deck = DECK.read_text()
    assert ".param dvdd = 1.8\n" in deck
    (folder / "decoder_supply.sp").write_text(deck.replace(".param dvdd = 1.8\n", f".param dvdd = {dvdd}\n"))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    run = subprocess.run([ngspice, "-b", "decoder_supply.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    (folder / "run.log").write_text(run.stdout)
    printed = figures.read_printed(folder / "run.log", r"charge_\w+")
    assert set(printed) == set(RISING + QUIET), run.stdout[-2000:]
    return {name: -value for name, value in printed.items()}


# ------------------------------------------------------------------------------
# Charge per edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dvdd", [1.7, 1.9])
def test_each_rising_edge_draws_ceff_times_dvdd(tmp_path, dvdd):
    ceff = parameters(SUBCIRCUIT.read_text())["decoder_ceff"]
    drawn = charges(tmp_path, SUBCIRCUIT.read_text(), dvdd)
    for name in RISING:
        assert drawn[name] == pytest.approx(ceff * dvdd, rel=0.002, abs=0), name
    for name in QUIET:
        assert abs(drawn[name]) < 1e-4 * ceff * dvdd, name


def test_load_on_the_falling_edge_is_seen(tmp_path):
    text = SUBCIRCUIT.read_text()
    # the draw taken where the lag leads, that is on the falling edge
    wrong = text.replace("max(v(clock_step) - v(clock_lag), 0)", "max(v(clock_lag) - v(clock_step), 0)")
    assert wrong != text
    drawn = charges(tmp_path, wrong, 1.8)
    ceff = parameters(text)["decoder_ceff"]
    assert max(drawn[name] for name in RISING) < 1e-4 * ceff
    assert drawn["charge_fall1"] == pytest.approx(ceff * 1.8, rel=0.002, abs=0)


def test_charge_that_ignores_dvdd_is_seen(tmp_path):
    text = SUBCIRCUIT.read_text()
    wrong = text.replace("{decoder_ceff*dvdd/decoder_tau}", "{decoder_ceff*1.8/decoder_tau}")
    assert wrong != text
    ceff = parameters(text)["decoder_ceff"]
    assert charges(tmp_path, wrong, 1.9)["charge_rise1"] != pytest.approx(ceff * 1.9, rel=0.002, abs=0)


# ------------------------------------------------------------------------------
# Parameters against the OpenSTA result
# ------------------------------------------------------------------------------

def test_parameters_agree_with_opensta():
    assert (POWER / "summary.txt").is_file(), f"{POWER} holds no OpenSTA result; make power builds it"
    decoder = power.decoder_power(POWER)
    expected = power.supply_parameters(decoder)
    committed = parameters(SUBCIRCUIT.read_text())
    for name, value in expected.items():
        assert committed[name] == pytest.approx(value, rel=1e-3, abs=0), \
            f"{name} differs from {POWER}; python3 -m measure decoder-supply {POWER} prints the values"
    assert f"OpenSTA on the {decoder.source} netlist" in SUBCIRCUIT.read_text()


def test_parameters_are_read_from_the_subcircuit():
    text = SUBCIRCUIT.read_text()
    changed = re.sub(r"(?m)^(\.param\s+decoder_ceff\s*=\s*)(\S+)", lambda match: match[1] + repr(2 * float(match[2])), text)
    assert parameters(changed)["decoder_ceff"] == pytest.approx(2 * parameters(text)["decoder_ceff"], rel=1e-9, abs=0)

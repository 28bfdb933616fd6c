# ------------------------------------------------------------------------------
# test_static_sweep.py : deck of the static bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def bench(monkeypatch):
    spec = importlib.util.spec_from_file_location("static_sweep", ROOT / "benches" / "static_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    for name in ("STATIC_SEED", "SIGNOFF_SEED", "SIGNOFF_PSEL"):
        monkeypatch.delenv(name, raising=False)
    return module


def lines(text):
    return text.split("\n")


def test_nominal_deck_draws_no_mismatch(bench):
    text = bench.deck(["op"])
    assert "seed" not in text
    assert "mc_mm_switch" not in text
    assert "Xlow  avdd 0 0 vbp vbc vlow vbn  gate_low_gen" in lines(text)


def test_seed_goes_ahead_of_header(bench, monkeypatch):
    monkeypatch.setenv("STATIC_SEED", "7")
    deck = lines(bench.deck(["op"]))
    header = deck.index(".include /run/header.spice")
    assert deck.index(".option seed = 7") < header < deck.index(".param mc_mm_switch = 1")


def test_sample_seed_leaves_mismatch_to_header(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert "seed" not in bench.deck(["op"])


def test_garbled_seed_fails(bench, monkeypatch):
    monkeypatch.setenv("STATIC_SEED", "two")
    with pytest.raises(SystemExit):
        bench.deck(["op"])


def test_generator_follows_slices(bench):
    deck = lines(bench.deck(["op"]))
    slices = deck.index(f".include {ROOT / 'benches' / 'steer_slices.spice'}")
    assert slices < deck.index("Xlow  avdd 0 0 vbp vbc vlow vbn  gate_low_gen")

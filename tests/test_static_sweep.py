# ------------------------------------------------------------------------------
# test_static_sweep.py : decks of the array benches
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    for name in ("STATIC_SEED", "SIGNOFF_SEED", "SIGNOFF_PSEL"):
        monkeypatch.delenv(name, raising=False)
    return load("static_sweep")


@pytest.fixture
def decks(bench):
    return load("array_deck")


def lines(text):
    return text.split("\n")


# ------------------------------------------------------------------------------
# Static sweep
# ------------------------------------------------------------------------------

def test_nominal_deck_draws_no_mismatch(bench):
    text = bench.deck(["op"])
    assert "seed" not in text
    assert "mc_mm_switch" not in text
    assert "Xlow  avdd 0 0 vbp vbc vlow vbn  gate_low_gen" in lines(text)
    assert ".options klu bypass=1" in lines(text)
    assert ".save v(outp) v(outn)" in lines(text)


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


def test_pattern_reaches_deck(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PSEL", "2")
    assert ".param psel = 2" in lines(bench.deck(["op"]))


# ------------------------------------------------------------------------------
# Shared parts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed, pattern", [("1", 0), ("2", 1), ("4", 3), ("5", 0), ("10003", 2)])
def test_sample_sets_pattern(decks, monkeypatch, seed, pattern):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setenv("SIGNOFF_PSEL", "3")
    assert decks.sample_pattern() == pattern


def test_pattern_without_sample(decks, monkeypatch):
    assert decks.sample_pattern() == 0
    monkeypatch.setenv("SIGNOFF_PSEL", "2")
    assert decks.sample_pattern() == 2


@pytest.mark.parametrize("name, value", [("SIGNOFF_SEED", "x1"), ("SIGNOFF_SEED", "0"), ("SIGNOFF_PSEL", "4")])
def test_garbled_sample_fails(decks, monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        decks.sample_pattern()


def test_ammeters_in_unit_order(decks):
    assert len(decks.AMMETERS) == 256
    assert decks.AMMETERS[:2] == ["i(vu000)", "i(vu001)"]
    assert decks.AMMETERS[64 + 8 * 2 + 3] == "i(vu123)"
    assert decks.AMMETERS[-1] == "i(vu377)"


def test_saves_continue_eight_to_a_line(decks):
    deck = lines(decks.array_deck(["op"], "title", saves=["v(outp)", "v(outn)", *decks.AMMETERS]))
    first = deck.index(".save v(outp) v(outn) i(vu000) i(vu001) i(vu002) i(vu003) i(vu004) i(vu005)")
    assert deck[first + 1] == "+ i(vu006) i(vu007) i(vu010) i(vu011) i(vu012) i(vu013) i(vu014) i(vu015)"
    assert deck[first + 32] == "+ i(vu376) i(vu377)"


def test_noise_deck_leaves_klu_out(decks):
    text = decks.array_deck(["op"], "title", options="")
    assert "klu" not in text.lower()


def test_unit_deck_holds_one_unit(decks, monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt unit_array AVDD VBP VBC u000\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = lines(decks.unit_deck(["op"], "title"))
    assert deck[0] == "title"
    assert sum(line.startswith("Xunit") for line in deck) == 1
    assert "Xunit    avddu vbp vbc u  unit_source" in deck
    assert f".include {ROOT / 'spice' / 'unit_source.spice'}" in deck
    assert "klu" not in "\n".join(deck).lower()


def test_unit_deck_takes_a_schematic_unit_from_the_netlist(decks, monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT unit_source AVDD VBP VBC U\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert f".include {ROOT / 'spice' / 'unit_source.spice'}" not in lines(decks.unit_deck(["op"], "title"))


def test_extra_lines_follow_the_generator(decks):
    deck = lines(decks.array_deck(["op"], "title", saves=(), extra=["VNOISE nin 0 0 ac 1"]))
    assert deck.index("VNOISE nin 0 0 ac 1") > deck.index("Xlow  avdd 0 0 vbp vbc vlow vbn  gate_low_gen")
    assert not any(line.startswith(".save") for line in deck)


def test_sweep_down_starts_one_code_above_from_a_transient(decks):
    assert decks.sweep_down(255) == ["optran 0 0 0 1u 200u 0", "dc VCODE 256 0 -1"]
    assert decks.sweep_down(128, 128)[-1] == "dc VCODE 129 128 -1"

# ------------------------------------------------------------------------------
# test_generated.py : committed generated files match their generators
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_steer_slices_match_generator():
    spec = importlib.util.spec_from_file_location("make_slices", ROOT / "benches" / "make_slices.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "steer_slices.spice").read_text() == module.text()


def test_smoke_vectors_match_generator():
    spec = importlib.util.spec_from_file_location("make_smoke_vectors", ROOT / "tests" / "cases" / "make_smoke_vectors.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "tests" / "cases" / "cosim_smoke.vec").read_text() == module.text()


def test_whole_stimulus_matches_generator():
    spec = importlib.util.spec_from_file_location("make_whole_stimulus", ROOT / "benches" / "make_whole_stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "whole_stimulus.spice").read_text() == module.text()


def test_decoder_outputs_match_generator():
    spec = importlib.util.spec_from_file_location("make_decoder_outputs", ROOT / "benches" / "make_decoder_outputs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "decoder_outputs.spice").read_text() == module.text()

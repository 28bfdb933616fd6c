# ------------------------------------------------------------------------------
# test_cosim.py : bench decoder subcircuit against the order table
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys

from measure import figures

ROOT = pathlib.Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
SUBCIRCUIT = ROOT / "benches" / "decoder_cosim.spice"
LIBRARY = ROOT / "build" / "cosim" / "hohen_steer_cosim.so"
LIBRARY_PATH = '"$ROOT/build/cosim/hohen_steer_cosim.so"'


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def smoke(folder, subcircuit, library=LIBRARY):
    """Position count of the smoke deck run on a copy of the decoder subcircuit."""
    assert library.is_file(), f"{library} is missing; make cosim builds it"
    assert LIBRARY_PATH in subcircuit, "the subcircuit no longer loads the library from $ROOT/build/cosim"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decoder_cosim.spice").write_text(subcircuit.replace(LIBRARY_PATH, f'"{library}"'))
    for name in ("cosim_smoke.sp", "cosim_smoke.vec"):
        shutil.copy(CASES / name, folder / name)
    run = subprocess.run([tool("ngspice"), "-b", "cosim_smoke.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printout = folder / "figures.txt"
    with printout.open("w") as handle:
        subprocess.run([sys.executable, "-m", "measure", "cosim", str(folder / "cosim_smoke.txt")],
                       cwd=ROOT, stdout=handle, check=True, timeout=300)
    printed = figures.read_printed(printout, r"edges_checked|position_errors")
    assert set(printed) == {"edges_checked", "position_errors"}, printout.read_text()
    return printed


# ------------------------------------------------------------------------------
# Clean copy
# ------------------------------------------------------------------------------

def test_decoder_subcircuit_follows_the_order_table(tmp_path):
    printed = smoke(tmp_path, SUBCIRCUIT.read_text())
    assert printed["edges_checked"] == 303
    assert printed["position_errors"] == 0


# ------------------------------------------------------------------------------
# Wiring slips at the bridges, each in a copy
# ------------------------------------------------------------------------------

def test_swapped_pattern_bits_are_counted(tmp_path):
    text = SUBCIRCUIT.read_text()
    swapped = text.replace("Ainputs [ CLK RST_N PSEL1 PSEL0", "Ainputs [ CLK RST_N PSEL0 PSEL1")
    assert swapped != text
    assert smoke(tmp_path, swapped)["position_errors"] > 0


def test_exchanged_quadrant_words_are_counted(tmp_path):
    text = SUBCIRCUIT.read_text()
    start = text.index("Adecoder")
    end = text.index("+ decoder\n", start)
    bracket = re.sub(r"\bon([12])(\d\d)_d\b", lambda match: f"on{3 - int(match[1])}{match[2]}_d", text[start:end])
    assert bracket != text[start:end]
    assert smoke(tmp_path, text[:start] + bracket + text[end:])["position_errors"] > 0


def test_two_units_exchanged_inside_a_quadrant_are_counted(tmp_path):
    text = SUBCIRCUIT.read_text()
    start = text.index("Adecoder")
    end = text.index("+ decoder\n", start)
    names = {"on123_d": "on124_d", "on124_d": "on123_d"}
    bracket = re.sub(r"\bon12[34]_d\b", lambda match: names[match[0]], text[start:end])
    assert bracket != text[start:end]
    assert smoke(tmp_path, text[:start] + bracket + text[end:])["position_errors"] > 0


# ------------------------------------------------------------------------------
# Planted decoder fault, in a copy of the RTL
# ------------------------------------------------------------------------------

def test_reversed_rotation_is_counted(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = (ROOT / "tests" / "faults" / "latin_square.patch").read_text()
    subprocess.run([tool("patch"), "-p1", "--quiet"], cwd=tmp_path, input=patch, text=True, check=True)
    assert "2'(q) - psel_q" in (tmp_path / "rtl" / "hohen_steer_decoder.sv").read_text()

    build = tmp_path / "cosim"
    build.mkdir()
    sources = [str(tmp_path / "rtl" / name) for name in ("hohen_steer_cosim.sv", "hohen_steer_decoder.sv")]
    run = subprocess.run([tool("ngspice"), "-b", "vlnggen", "--", "--top-module", "hohen_steer_cosim", *sources],
                         cwd=build, capture_output=True, text=True, timeout=600)
    assert (build / ".so").is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    library = build / "hohen_steer_cosim.so"
    (build / ".so").rename(library)

    assert smoke(tmp_path / "smoke", SUBCIRCUIT.read_text(), library)["position_errors"] > 0

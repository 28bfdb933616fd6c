# ------------------------------------------------------------------------------
# test_reset_bench.py : Icarus reset test of the decoder
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECODER = ROOT / "rtl" / "hohen_steer_decoder.sv"
FIGURES = ("unknown_after_reset", "unknown_after_clock", "unknown_outputs")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def reset_bench(folder, decoder):
    """Run make reset-bench on the given decoder source in a build folder of its own."""
    tool("iverilog")
    tool("vvp")
    return subprocess.run(
        [tool("make"), "-s", "reset-bench", f"DECODER_RTL={decoder}", f"BUILD={folder / 'build'}"],
        cwd=ROOT, capture_output=True, text=True, timeout=300)


def printed(run):
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        assert match, f"unparsed line: {line!r}"
        found[match[1]] = int(match[2])
    assert tuple(found) == FIGURES, run.stdout
    return found


def patched_copy(folder, patch_name):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    patch = (ROOT / "tests" / "faults" / patch_name).read_text()
    subprocess.run([tool("patch"), "-p1", "--quiet"], cwd=folder, input=patch, text=True, check=True)
    return folder / "rtl" / "hohen_steer_decoder.sv"


# ------------------------------------------------------------------------------
# Clean decoder
# ------------------------------------------------------------------------------

def test_clean_decoder_has_no_unknown_output(tmp_path):
    figures = printed(reset_bench(tmp_path, DECODER))
    assert figures == {name: 0 for name in FIGURES}


# ------------------------------------------------------------------------------
# Planted reset fault
# ------------------------------------------------------------------------------

def test_register_left_out_of_reset_is_counted(tmp_path):
    decoder = patched_copy(tmp_path, "reset_pattern.patch")
    assert "psel_q <= '0;" not in decoder.read_text()
    figures = printed(reset_bench(tmp_path, decoder))
    assert figures["unknown_after_reset"] == 256
    assert figures["unknown_after_clock"] == 0
    assert figures["unknown_outputs"] == 256


def test_register_never_loaded_stays_unknown_after_the_clock(tmp_path):
    text = DECODER.read_text()
    never_loaded = text.replace("      psel_q <= '0;\n", "").replace("      psel_q <= psel;\n", "")
    assert never_loaded.count("psel_q <=") == 0
    decoder = tmp_path / "hohen_steer_decoder.sv"
    decoder.write_text(never_loaded)
    figures = printed(reset_bench(tmp_path, decoder))
    assert figures["unknown_after_reset"] == 256
    assert figures["unknown_after_clock"] == 256
    assert figures["unknown_outputs"] == 512


# ------------------------------------------------------------------------------
# Decoder that cannot build
# ------------------------------------------------------------------------------

def test_missing_decoder_fails(tmp_path):
    run = reset_bench(tmp_path, tmp_path / "absent.sv")
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout


def test_garbled_decoder_fails(tmp_path):
    decoder = tmp_path / "hohen_steer_decoder.sv"
    decoder.write_text(DECODER.read_text().replace("endmodule", "endmodul"))
    run = reset_bench(tmp_path, decoder)
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout


def test_truncated_decoder_fails(tmp_path):
    decoder = tmp_path / "hohen_steer_decoder.sv"
    text = DECODER.read_text()
    decoder.write_text(text[: len(text) // 2])
    run = reset_bench(tmp_path, decoder)
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout

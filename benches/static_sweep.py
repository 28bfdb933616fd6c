# ------------------------------------------------------------------------------
# static_sweep.py : static transfer over every code
# ------------------------------------------------------------------------------
"""Static transfer over all codes, as a signoff command bench.

The deck is parsed in the HSPICE compatibility mode that signoff selects for
the kit. In that mode ngspice's .dc solves every point from a cold operating
point, which falls back to gmin stepping at nearly every code, so the mode is
cleared once the deck is read and Newton starts each code from the one before.
STATIC_COLD=1 keeps the mode, for a reference sweep.

STATIC_SEED=N draws fixed-seed mismatch with seed N. A sampled run of signoff
needs no seed here, because its header already switches mismatch on with the
sample's seed.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["bias_gen", "switch_pair", "out_load", "rs_driver", "gate_low_gen"]


def mismatch():
    seed = os.environ.get("STATIC_SEED")
    if not seed:
        return [], []
    if not seed.isdigit():
        sys.exit(f"seed {seed!r} is no whole number")

    # ngspice keeps the first seed option of a deck, so this one goes ahead of
    # the header's.
    return [f".option seed = {seed}"], [".param mc_mm_switch = 1"]


def deck(control):
    environment = os.environ
    seed, switch = mismatch()
    return "\n".join([
        "hohen-steer static transfer, every code under one pattern",
        *seed,
        f".include {environment['SIGNOFF_HEADER']}",
        *switch,
        f".include {environment['SIGNOFF_NETLIST']}",
        *(f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS),
        f".include {ROOT / 'build' / 'order' / 'thresholds.spice'}",
        f".param psel = {environment.get('SIGNOFF_PSEL', '0')}",
        f".include {ROOT / 'benches' / 'static_circuit.spice'}",
        f".include {ROOT / 'benches' / 'steer_slices.spice'}",
        # The rail generator comes last, so that the array and the slices draw
        # the same mismatch as in a deck without it.
        "Xlow  avdd 0 0 vbp vbc vlow vbn  gate_low_gen",
        # Bypass skips the model of every device whose voltages have not moved,
        # which from one code to the next is nearly all of them.
        ".options klu bypass=1",
        ".save v(outp) v(outn)",
        ".control", *control, "quit", ".endc", ".end", "",
    ])


def run(folder, text):
    path = folder / "sweep.sp"
    path.write_text(text)
    log = folder / "sweep.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or re.search(r"(?mi)^error", output):
        sys.exit(f"ngspice failed in {log}")
    return output


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Compatibility mode
    # set_compat_mode() runs whenever ngspice reads a file, so sourcing an empty
    # script after unsetting ngbehavior clears the mode for the analysis alone.
    warm = []
    if os.environ.get("STATIC_COLD") != "1":
        (folder / "clear_mode.cir").write_text("*ng_script\n* clears the compatibility mode\n")
        warm = ["unset ngbehavior", "source clear_mode.cir"]

    # Sweep
    output = run(folder, deck(
        [*warm, "set wr_singlescale", "set wr_vecnames", "dc VCODE 0 255 1", "wrdata static.txt v(outp) v(outn)"]))
    print(f"gmin_points = {output.count('Starting dynamic gmin stepping')}")

    # ngspice CPU time
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")

    result = subprocess.run([sys.executable, "-m", "measure", "static", str(folder / "static.txt")], cwd=ROOT)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# static_sweep.py : static transfer in two ngspice passes
# ------------------------------------------------------------------------------
"""Static transfer over all codes, as a signoff command bench.

The first pass takes an operating point with the real gate rail on the drivers.
The second sweeps the code with the rail and its sink bias held at those levels
and gate_low_gen left out, which makes each code about three times cheaper. The
hold is exact at DC: each slice holds one gate high at every code, so the rail
carries the same 256 sink currents whatever the code, and VBN feeds only gates.

Both decks are parsed in the HSPICE compatibility mode that signoff selects for
the kit. In that mode ngspice's .dc solves every point from a cold operating
point, so the sweep pass clears the mode once the deck is read, and Newton
starts each code from the one before. STATIC_COLD=1 keeps the mode, as the
reference sweep does.

STATIC_SEED=N draws fixed-seed mismatch with seed N; a sampled run of signoff
(SIGNOFF_SEED set) draws it with the sample's seed.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["bias_gen", "switch_pair", "out_load", "rs_driver"]


def mismatch():
    seed = os.environ.get("STATIC_SEED") or os.environ.get("SIGNOFF_SEED")
    if not seed:
        return []
    if not seed.isdigit():
        sys.exit(f"seed {seed!r} is no whole number")
    return [".param mc_mm_switch = 1", f".option seed = {seed}"]


def deck(title, lines, control):
    environment = os.environ
    includes = [
        f".include {environment['SIGNOFF_HEADER']}",
        *mismatch(),
        f".include {environment['SIGNOFF_NETLIST']}",
        *(f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS),
        f".include {ROOT / 'build' / 'order' / 'thresholds.spice'}",
        f".param psel = {environment.get('SIGNOFF_PSEL', '0')}",
        f".include {ROOT / 'benches' / 'static_circuit.spice'}",
        f".include {ROOT / 'benches' / 'steer_slices.spice'}",
        ".options klu",
    ]
    return "\n".join([title, *includes, *lines, ".control", *control, "quit", ".endc", ".end", ""])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or re.search(r"(?mi)^error", output):
        sys.exit(f"ngspice failed in {log}")
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", output)
    if len(found) != 1:
        sys.exit(f"no single value of {name} in the rail pass")
    return float(found[0])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Rail pass
    rail = run(folder, "rail", deck(
        "hohen-steer static transfer, gate rail level",
        ["Xlow  avdd 0 0 vbp vbc vlow vbn  gate_low_gen", f".include {ROOT / 'spice' / 'gate_low_gen.spice'}"],
        ["op", "let vlow_op = v(vlow)", "let vbn_op = v(vbn)", "print vlow_op", "print vbn_op"]))
    vlow, vbn = printed(rail, "vlow_op"), printed(rail, "vbn_op")
    print(f"vlow_v = {vlow:.6g}")
    print(f"vbn_v = {vbn:.6g}")

    # Sweep pass
    # set_compat_mode() runs whenever ngspice reads a file, so sourcing an empty
    # script after unsetting ngbehavior clears the mode for the sweep alone.
    warm = []
    if os.environ.get("STATIC_COLD") != "1":
        (folder / "clear_mode.cir").write_text("*ng_script\n* clears the compatibility mode\n")
        warm = ["unset ngbehavior", "source clear_mode.cir"]
    sweep = run(folder, "sweep", deck(
        "hohen-steer static transfer, every code under one pattern",
        [f"Vhold  vlow  0  {vlow!r}", f"Vvbn   vbn   0  {vbn!r}", ".save v(outp) v(outn)"],
        [*warm, "set wr_singlescale", "set wr_vecnames", "dc VCODE 0 255 1", "wrdata static.txt v(outp) v(outn)"]))
    print(f"gmin_points = {sweep.count('Starting dynamic gmin stepping')}")

    # ngspice CPU time, both passes
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")

    result = subprocess.run([sys.executable, "-m", "model.measure", "static", str(folder / "static.txt")], cwd=ROOT)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# gate_low_loop.py : loop gain of the gate rail's two loops
# ------------------------------------------------------------------------------
"""Loop gain of the follower's inner loop and of the replica servo, as a signoff command bench.

Each loop is broken in a copy of gate_low_gen taken from the netlist that
signoff supplies, with the gates of the loop's instances moved to a break node.
A 1 GH inductor closes the loop at DC, so the operating point is the one in use,
and a 1 GF capacitor injects the test signal at the break. The rail sees the loads it
has in use: the 256 drivers and switches at code 255 on the stand-in drive, the
array and the output load, through the rail's wiring.

The servo closes only where its target lies above the floor clamp, which at ff
depends on the mismatch draw. With --servo the bench runs the servo alone, and a
sampled run whose own draw leaves the servo on its clamp draws again under fixed
seeds, up to SERVO_DRAWS in all. It prints the margins of the first draw that
closes with that draw's seed. Where none closes, no servo margin is printed, so
a row that holds one fails there.
"""

import argparse
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import array_deck  # noqa: E402
from measure import loop  # noqa: E402
from measure.figures import MeasureError  # noqa: E402

BLOCKS = ["bias_gen", "switch_pair", "out_load", "rs_driver",
          "unit_source", "unit_row", "unit_quadrant", "unit_array"]

# The four quadrant trunks (3 Ohm of met3 and 2.5 Ohm inside the quadrant
# each) in parallel, since the stand-in slices share one rail node.
WIRING_OHM = 5.5 / 4

# With the row plates on the rail the follower's phase reaches -180 degrees
# only near 10 GHz, 70 dB under unity at ff, so the sweep runs to 100 GHz to
# find its gain margin.
SWEEP = "ac dec 20 10 100g"

# steer_row's plate (XCROW) at each of the 32 rows' end of the rail, behind
# the row's 5 Ohm of rail wiring (RVLOW)
ROW_PLATES = [line for row in range(32) for line in (
    f"RROW{row}  vlow  vlowr{row}  5",
    f"XCROW{row}  vlowr{row}  0  sky130_fd_pr__cap_mim_m3_1  w=17.5  l=17.5")]


# Servo draws of one sample, its own seed first. signoff numbers the samples of
# one draw N * 10,000 + 1 upwards, so a step of 100 keeps the added seeds of
# samples 1 to 99 apart from each other and from every sample's own seed.
SERVO_DRAWS = 20
SEED_STEP   = 100
SEED_BLOCK  = 10_000

# loop name: (instances, as a pattern; pin of their gate; node broken; dummy gate load)
LOOPS = {
    "inner": (r"XFM2", 2, "fvf_x", True),
    "servo": (r"XREPSW\d*", 2, "VLOW", False),
}


# ------------------------------------------------------------------------------
# Netlist surgery
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """Lines of one subcircuit, .subckt to .ends, from a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return found.group(0).split("\n")


def broken(lines, instance, pin, node, dummy):
    """gate_low_gen with the gates of the instances matching a pattern moved to a break node BRK.

    BRK becomes a port, and so does the node that drove the gate where it is
    internal. A dummy copy of the instance, gate on the driving node and drain
    on the port DUMMYD, keeps the gate's load on that node.
    """
    head = lines[0].split()
    if head[0].lower() != ".subckt" or len(head) < 3 or not lines[-1].lower().startswith(".ends"):
        raise MeasureError("the subcircuit does not run from a .subckt line to .ends")
    ports = head[2:]
    body = []
    hits = 0
    for line in lines[1:]:
        words = line.split()
        if words and re.fullmatch(instance, words[0], re.I):
            if len(words) <= pin or words[pin].upper() != node.upper():
                raise MeasureError(f"{words[0]}'s gate is not on {node}")
            if dummy:
                body.append("  ".join([f"{words[0]}DUMMY", "DUMMYD", *words[2:]]))
            words[pin] = "BRK"
            body.append("  ".join(words))
            hits += 1
        else:
            body.append(line)
    if hits == 0:
        raise MeasureError(f"no instance {instance} in the subcircuit")
    extra = ["BRK", "DUMMYD"]
    if node.upper() not in (port.upper() for port in ports):
        extra.append(node)
    name = f"{head[1]}_{re.sub(r'[^a-z0-9]', '', instance.lower())}_broken"
    return name, [f".subckt {name} {' '.join(ports + extra)}", *body], len(extra) == 3


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(name, netlist, sub_name, sub_lines, internal, seed=None):
    """Loop gain deck. A seed other than the sample's own goes ahead of the
    header, because ngspice keeps the first seed option of a deck."""
    environment = os.environ
    defined = {found.lower() for found in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    includes = [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS if block not in defined]
    drive = "drive" if internal else "vlow_gen"
    ports = "avdd 0 0 vbp vbc vlow_gen vbn brk dummyd" + (" drive" if internal else "")
    lines = [
        f"hohen-steer gate rail loop gain, {name} loop",
        *([f".option seed = {seed}"] if seed is not None else []),
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        *includes,
        f".include {ROOT / 'build' / 'order' / 'thresholds.spice'}",
        f".param psel = {environment.get('SIGNOFF_PSEL', '0')}",
        *sub_lines,
        f".include {ROOT / 'benches' / 'static_circuit.spice'}",
        f".include {ROOT / 'benches' / 'steer_slices.spice'}",
        "",
        f"Xlow  {ports}  {sub_name}",
        f"RWIRE  vlow_gen  vlow  {WIRING_OHM}",
        *ROW_PLATES,
        "",
        "* loop break",
        f"LBREAK   {drive}  brk  1g",
        "CINJECT  brk  inject  1g",
        "VINJECT  inject  0  DC 0  AC 1",
        "",
        "* dummy gate's drain at the rail's level, without loading the rail",
        "EDUMMY  dummy_src  0  vlow_gen  0  1",
        "LDUMMY  dummy_src  dummyd  1g",
        "CDUMMY  dummyd  0  1g",
        "",
        ".options klu",
        ".control",
        "alter vcode dc = 255",
        "op",
        "let vlow_op = v(vlow_gen)",
        "let servo_error_mv = 1e3 * (v(xlow.ur) - v(xlow.ref))",
        "let clamp_na = 1e9 * @m.xlow.xmc.msky130_fd_pr__nfet_01v8_lvt[id]",
        "let tail_na = 1e9 * @m.xlow.xtail.msky130_fd_pr__nfet_01v8[id]",
        "print vlow_op servo_error_mv clamp_na tail_na",
        SWEEP,
        "let hz = real(frequency)",
        "let inj_re = real(v(brk))",
        "let inj_im = imag(v(brk))",
        f"let ret_re = real(v({drive}))",
        f"let ret_im = imag(v({drive}))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt hz inj_re inj_im ret_re ret_im",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def printed(output, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", output)
    if len(found) != 1:
        raise MeasureError(f"no single value of {name} in the run")
    return float(found[0])


# ------------------------------------------------------------------------------
# Servo draws
# ------------------------------------------------------------------------------

def servo_closed(frequency, gain):
    """True where the servo's loop gain exceeds unity at its lowest frequency.

    Where the clamp takes over VIN it shunts the servo's output, and the loop
    gain falls under unity: the servo no longer regulates and has no margin.
    """
    if not frequency.size or not frequency[0] < 1e3:
        raise MeasureError("the servo's sweep does not start under 1 kHz")
    return bool(abs(gain[0]) > 1)


def draw_seeds(seed, draws=SERVO_DRAWS):
    """Seeds of one sample's servo draws, its own first; one draw in a run without mismatch."""
    if seed is None:
        return [None]
    if not 1 <= seed % SEED_BLOCK < SEED_STEP or draws * SEED_STEP > SEED_BLOCK:
        raise MeasureError(f"sample seed {seed}: its added draws could meet another sample's seeds")
    return [seed + SEED_STEP * draw for draw in range(draws)]


def servo_draws(seeds, run):
    """Runs the servo under each seed in turn until it closes.

    run(seed) gives the frequency and loop gain of one draw. The list of
    (seed, frequency, gain) tried is returned; its last entry is the draw that
    closed, or the last of the count where none did.
    """
    tried = []
    for seed in seeds:
        frequency, gain = run(seed)
        tried.append((seed, frequency, gain))
        if servo_closed(frequency, gain):
            break
    return tried


def servo_report(tried):
    """Lines that the bench prints for the servo.

    The sample's own draw gives the loop gain at DC and servo_closed. The
    margins come from the draw that closed, with its seed. Where no draw closed,
    or the phase stays above -180 degrees over the sweep, the figure is left
    out rather than printed as infinite.
    """
    own_frequency, own_gain = tried[0][1], tried[0][2]
    lines = [
        f"servo_dc_gain_db = {20 * math.log10(abs(own_gain[0])):.6g}",
        f"servo_closed = {int(servo_closed(own_frequency, own_gain))}",
        f"servo_draws = {len(tried)}",
    ]
    for seed, frequency, gain in tried:
        state = "closed" if servo_closed(frequency, gain) else "on its clamp"
        label = "none" if seed is None else seed
        lines.append(f"servo draw, seed {label}: {20 * math.log10(abs(gain[0])):.2f} dB at {frequency[0]:g} Hz, {state}")

    seed, frequency, gain = tried[-1]
    if not servo_closed(frequency, gain):
        lines.append(f"servo on its clamp in all {len(tried)} draws: no servo margin printed")
        return lines
    if seed is not None:
        lines.append(f"servo_seed = {seed}")
    return lines + margin_lines("servo", frequency, gain)


def margin_lines(name, frequency, gain):
    """Unity, phase margin and gain margin lines of one loop; no gain margin where the phase stays above -180 degrees."""
    unity_hz, phase_deg, gain_db = loop.margins(frequency, gain)
    lines = [f"{name}_unity_mhz = {unity_hz / 1e6:.6g}", f"{name}_phase_margin_deg = {phase_deg:.6g}"]
    if math.isfinite(gain_db):
        return lines + [f"{name}_gain_margin_db = {gain_db:.6g}"]
    return lines + [f"{name} phase stays above -180 degrees over the sweep: no {name} gain margin printed"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="gate rail loop gain")
    parser.add_argument("--servo", action="store_true", help="the servo alone, drawn again while on its clamp")
    servo_only = parser.parse_args(arguments).servo

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cell = subcircuit(netlist, "gate_low_gen")
    seed = array_deck.fixed_seed("SIGNOFF_SEED")
    seeds = draw_seeds(seed) if servo_only else [seed]
    outputs = []

    def loop_run(name, seed):
        instance, pin, node, dummy = LOOPS[name]
        sub_name, sub_lines, internal = broken(cell, instance, pin, node, dummy)
        added = None if seed == seeds[0] else seed
        title = name if added is None else f"{name}_seed{added}"
        outputs.append(array_deck.run(folder, title, deck(title, netlist, sub_name, sub_lines, internal, added)))
        return loop.gain_of(folder / f"{title}.txt")

    lines = []
    if not servo_only:
        lines += margin_lines("inner", *loop_run("inner", seeds[0]))
    lines += servo_report(servo_draws(seeds, lambda seed: loop_run("servo", seed)))

    # operating point of the sample's own draw
    point = {key: printed(outputs[0], key) for key in ("vlow_op", "servo_error_mv", "clamp_na", "tail_na")}
    print(f"vlow_v = {point['vlow_op']:.6g}")
    print(f"servo_error_mv = {point['servo_error_mv']:.6g}")
    print(f"clamp_na = {point['clamp_na']:.6g}")
    print(f"servo_tail_na = {point['tail_na']:.6g}")
    for line in lines:
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, array_deck.RunError) as error:
        sys.exit(f"gate_low_loop: {error}")

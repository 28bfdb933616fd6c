# ------------------------------------------------------------------------------
# array_deck.py : decks and runs of the array benches
# ------------------------------------------------------------------------------
"""Decks of the command benches that simulate the whole array on the stand-in drive.

Every deck includes the header and netlist that signoff supplies, so that a
sampled run draws the sample's mismatch. ngspice draws mismatch in instance
order, so the array deck keeps one instance order for every bench, and parts
that only some benches need come after the rail generator.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import figures  # noqa: E402
from model import order  # noqa: E402

BLOCKS = ["bias_gen", "switch_pair", "out_load", "rs_driver", "gate_low_gen"]
UNIT_BLOCKS = ["bias_gen", "switch_pair", "out_load", "rs_driver", "gate_low_gen", "unit_source"]
AMMETERS = [f"i(vu{order.unit_name(unit)})" for unit in range(order.UNITS)]

# Bypass skips the model of every device whose voltages have not moved, which
# from one code to the next is nearly all of them.
SWEEP_OPTIONS = ".options klu bypass=1"


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Samples and seeds
# ------------------------------------------------------------------------------

def fixed_seed(variable):
    """A seed of the form N from the environment, or None."""
    seed = os.environ.get(variable)
    if not seed:
        return None
    if not seed.isdigit():
        sys.exit(f"seed {seed!r} is no whole number")
    return int(seed)


def sample_pattern():
    """Pattern of a sampled run: the sample's number mod 4, else SIGNOFF_PSEL, else 0.

    signoff numbers its seeds from 1 upwards, one a sample, and a draw of other
    samples adds a multiple of 10,000, so seed - 1 gives the sample mod 4.
    """
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed:
        if not seed.isdigit() or int(seed) < 1:
            sys.exit(f"sample seed {seed!r} is no whole number above 0")
        return (int(seed) - 1) % order.PATTERNS
    pattern = os.environ.get("SIGNOFF_PSEL", "0")
    if pattern not in {str(number) for number in range(order.PATTERNS)}:
        sys.exit(f"pattern {pattern!r} is none of 0 to 3")
    return int(pattern)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def continued(command, vectors, width=8):
    """A control line over many vectors, eight to a continuation line."""
    groups = [" ".join(vectors[start:start + width]) for start in range(0, len(vectors), width)] or [""]
    return [f"{command} {groups[0]}".rstrip()] + [f"+ {group}" for group in groups[1:]]


def array_deck(control, title, pattern=0, seed=None, options=SWEEP_OPTIONS, saves=("v(outp)", "v(outn)"), extra=(),
               array=None, supplied=()):
    """Bias, array, load, stand-in slices and rail generator under one pattern.

    seed draws fixed-seed mismatch outside a sampled run. ngspice keeps the
    first seed option of a deck, so it goes ahead of the header's. extra lines
    follow the rail generator. With no saves every vector is kept, which .noise
    needs. array lists the files that define unit_array, by default the netlist
    that signoff supplies; supplied names the blocks that come in that netlist
    instead of the project's schematics.
    """
    environment = os.environ
    first, switch = ([f".option seed = {seed}"], [".param mc_mm_switch = 1"]) if seed else ([], [])
    return "\n".join([
        title,
        *first,
        f".include {environment['SIGNOFF_HEADER']}",
        *switch,
        *(f".include {path}" for path in (array or [environment['SIGNOFF_NETLIST']])),
        *(f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS if block not in supplied),
        f".include {ROOT / 'build' / 'order' / 'thresholds.spice'}",
        f".param psel = {pattern}",
        f".include {ROOT / 'benches' / 'static_circuit.spice'}",
        f".include {ROOT / 'benches' / 'steer_slices.spice'}",
        # The rail generator comes last, so that the array and the slices draw
        # the same mismatch as in a deck without it.
        "Xlow  avdd 0 0 vbp vbc vlow vbn  gate_low_gen",
        *extra,
        *([options] if options else []),
        *(continued(".save", list(saves)) if saves else []),
        ".control", *control, "quit", ".endc", ".end", "",
    ])


def unit_deck(control, title, options=""):
    """One unit source with its on switch on the stand-in drive, into the kit load.

    A bench current of 127 units into OUTP holds the output near its level at
    code 128. The unit's source has an AVDD of its own (avddu), so that its
    current can be read against a drop at its tap, and the ammeter Vu reads its
    current.
    """
    environment = os.environ
    # A schematic netlist of the array already holds unit_source.
    netlist = pathlib.Path(environment["SIGNOFF_NETLIST"]).read_text()
    blocks = [block for block in UNIT_BLOCKS if not re.search(rf"(?im)^\.subckt\s+{block}\s", netlist)]
    return "\n".join([
        title,
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        *(f".include {ROOT / 'spice' / (block + '.spice')}" for block in blocks),
        "",
        "VAVDD   avdd   0  {vdd}",
        "VAVDDU  avddu  0  {vdd}",
        "VDVDD   vddd   0  {dvdd}",
        "IREF    iref   0  2u",
        "RIREF   iref   0  1g",
        "CIREF   iref   0  2p",
        "Xbias   avdd 0 iref vbp vbc  bias_gen",
        "Xlow    avdd 0 0 vbp vbc vlow vbn  gate_low_gen",
        "",
        "Xunit    avddu vbp vbc u  unit_source",
        "Vu       u  s  0",
        "Xswitch  s gp gn outp outn avdd  switch_pair",
        "",
        "* stand-in drive, unit on",
        "VQ      qs   0  {dvdd}",
        "VQB     qbs  0  0",
        "RQ      qs   q   10k",
        "RQB     qbs  qb  10k",
        "Xdrive  q qb qb gp gn vddd 0 vlow vbn  rs_driver",
        "",
        "* output held near its level in the array through the kit load",
        "Xload   outp outn 0  out_load",
        "IHOLD   0  outp  254u",
        "CLOADP  outp  0  1p",
        "CLOADN  outn  0  1p",
        "",
        *([options] if options else []),
        ".control", *control, "quit", ".endc", ".end", "",
    ])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def warm_start(folder):
    """Control lines that clear the compatibility mode before an analysis.

    signoff parses the deck in the HSPICE compatibility mode, in which .dc
    solves every point from a cold operating point. set_compat_mode() runs
    whenever ngspice reads a file, so sourcing an empty script after unsetting
    ngbehavior clears the mode for the analyses that follow.
    """
    (pathlib.Path(folder) / "clear_mode.cir").write_text("*ng_script\n* clears the compatibility mode\n")
    return ["unset ngbehavior", "source clear_mode.cir"]


def sweep_down(top, bottom=0):
    """Control lines of a .dc of the code from one above top down to bottom.

    A cold operating point of a mismatched array can settle with the gate rail
    near DVSS, every switch on and the outputs near AVDD (design note
    "Agreement bench"). The first point is therefore taken from a 200 us
    transient from rest, as the circuit powers up, and is one code above the
    range, because a transient's last point still carries capacitor currents.
    Newton then solves each code of the range from the one above.
    """
    return ["optran 0 0 0 1u 200u 0", f"dc VCODE {top + 1} {bottom} -1"]


def run(folder, name, text):
    """Run one deck in the folder; its log, or RunError."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or re.search(r"(?mi)^error", output):
        raise RunError(f"ngspice failed in {log}")
    return output


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


# ------------------------------------------------------------------------------
# Unit bench
# ------------------------------------------------------------------------------

def unit_figures(folder):
    """Z_u, load, unit current and AVDD sensitivity from the unit deck.

    A 1 A AC current into OUTP reads Z_u from the fall of the unit current and
    the load from the output voltage. A 1 V AC source on the unit's own AVDD
    reads its sensitivity, with VBP and VBC held by the bias generator as the
    array's edge holds them against a drop at a tap.
    """
    control = [
        "op",
        "let unit_amps = i(vu)",
        "print unit_amps",
        "alter @ihold[acmag] = 1",
        "ac lin 1 1 1",
        "let hold_volts = real(v(outp))",
        "let hold_amps = real(i(vu))",
        "print hold_volts hold_amps",
        "alter @ihold[acmag] = 0",
        "alter @vavddu[acmag] = 1",
        "ac lin 1 1 1",
        "let supply_amps = real(i(vu))",
        "print supply_amps",
    ]
    run(folder, "unit", unit_deck(control, "hohen-steer unit output impedance, load and supply sensitivity"))
    printed = figures.figures_of(pathlib.Path(folder) / "unit.log", ["unit_amps", "hold_volts", "hold_amps", "supply_amps"])
    impedance = figures.output_impedance(printed["hold_volts"], printed["hold_amps"])
    return {
        "impedance_ohm": impedance,
        "load_ohm":      figures.load_from_ac(printed["hold_volts"], impedance),
        "unit_amps":     printed["unit_amps"],
        "sensitivity":   figures.supply_sensitivity(printed["supply_amps"], printed["unit_amps"]),
    }


def print_figures(lines):
    """Print (name, value) pairs as aligned "name = value" lines."""
    width = max(len(name) for name, _ in lines)
    for name, value in lines:
        print(f"{name:<{width}} = {value}")

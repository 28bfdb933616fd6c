# ------------------------------------------------------------------------------
# headroom.py : stack margins of every unit of the array
# ------------------------------------------------------------------------------
"""Least source, cascode and switch margins of the 256 units, as a signoff command bench.

python3 benches/headroom.py array   sources and cascodes of the netlist signoff supplies
python3 benches/headroom.py switch  on switches, from the switch_pair netlist it supplies

Each mode takes the other block from the project's schematics. The bias, rail
generator, stand-in slices and load are those of the other array benches,
under pattern (sample mod 4). The codes are read from one .dc down from full
scale that starts from a power-up transient, because a cold operating point of
a mismatched array can settle in its second state (design note "Agreement
bench").
"""

import os
import pathlib
import subprocess
import sys

import array_deck
from measure import headroom

TITLE = "hohen-steer headroom of every unit"
SCHEMATIC = [array_deck.ROOT / "spice" / f"{block}.spice"
             for block in ("unit_source", "unit_row", "unit_quadrant", "unit_array")]

# full scale on each output, and the middle code
CODES = (255, 128, 0)

# At ff one sample's sweep left Newton's 50 steps at code 169 and fell back on
# a transient start there, which stopped with "Timestep too small"; 200 steps
# carry it through.
OPTIONS = ".options klu itl2=200"

# mode: (kinds, blocks that signoff supplies)
MODES = {
    "array": ("source,cascode", ()),
    "switch": ("switch", ("switch_pair",)),
}


def control(folder):
    return [*array_deck.warm_start(folder), *array_deck.sweep_down(max(CODES)),
            "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt all"]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit(f"usage: headroom.py {'|'.join(MODES)}")
    kinds, supplied = MODES[sys.argv[1]]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])

    # the array's netlist names the devices to read
    if supplied:
        array = [*SCHEMATIC, netlist]
        array_text = folder / "array.spice"
        array_text.write_text("\n".join(path.read_text() for path in SCHEMATIC))
    else:
        array = [netlist]
        array_text = netlist
    try:
        devices = headroom.array_devices(array_text.read_text())
    except headroom.MeasureError as error:
        sys.exit(f"headroom: {error}")

    pattern = array_deck.sample_pattern()
    deck = array_deck.array_deck(control(folder), TITLE, pattern=pattern, options=OPTIONS,
                                 saves=headroom.saved_vectors(devices), array=array, supplied=supplied)
    try:
        array_deck.run(folder, "headroom", deck)
    except array_deck.RunError as error:
        sys.exit(str(error))
    print(f"pattern = {pattern}")

    codes = ",".join(str(code) for code in CODES)
    result = subprocess.run([sys.executable, "-m", "measure.headroom", "--pattern", str(pattern), "--netlist",
                             str(array_text), "--kinds", kinds, "--codes", codes, str(folder / "sweep.txt")],
                            cwd=array_deck.ROOT)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()

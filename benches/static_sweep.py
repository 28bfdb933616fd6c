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
import subprocess
import sys

import array_deck

TITLE = "hohen-steer static transfer, every code under one pattern"


def deck(control):
    return array_deck.array_deck(control, TITLE, pattern=os.environ.get("SIGNOFF_PSEL", "0"),
                                 seed=array_deck.fixed_seed("STATIC_SEED"))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    warm = [] if os.environ.get("STATIC_COLD") == "1" else array_deck.warm_start(folder)

    # Sweep
    try:
        output = array_deck.run(folder, "sweep", deck(
            [*warm, "set wr_singlescale", "set wr_vecnames", "dc VCODE 0 255 1", "wrdata static.txt v(outp) v(outn)"]))
    except array_deck.RunError as error:
        sys.exit(str(error))
    print(f"gmin_points = {output.count('Starting dynamic gmin stepping')}")
    print(f"cpu_s = {array_deck.cpu_seconds():.1f}")

    result = subprocess.run([sys.executable, "-m", "measure", "static", str(folder / "static.txt")], cwd=array_deck.ROOT)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# __main__.py : model yield and SFDR, as python3 -m model
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import time

import numpy as np

from layout import avdd_drop
from model import dac

BOLTZMANN   = 1.380649e-23
ROOM_KELVIN = 300.15

# least of the schematic unit's DC output impedance at tt, ss and ff (design
# note "Unit output impedance at the slow corner")
IMPEDANCE_OHM = 310e6

# "Linearity Enhancement in Digital-to-Analog Converters Using a Modified
# Decoding Architecture", section IV: 1000 arrays at a unit sigma of 3.5 %.
# Its four orderings are drawn at random; the four patterns here are a cyclic
# Latin square, so the best-of-four yields compare two different choices.
PUBLISHED_SIGMA_PCT    = 3.5
PUBLISHED_CONVENTIONAL = 665
PUBLISHED_FOUR_PCT     = 89


def load_noise(loads):
    """Differential thermal noise of the two loads at 27 C, in V/sqrt(Hz)."""
    if min(loads) <= 0:
        raise dac.ModelError(f"load_ohm must be positive, not {loads}")
    return float(np.sqrt(4 * BOLTZMANN * ROOM_KELVIN * sum(loads)))


def gradient(options):
    total = dac.linear_gradient(options.slope_x, options.slope_y)
    if options.gds:
        if options.drop_sensitivity is None:
            raise dac.ModelError("--gds needs --drop-sensitivity, the source's gm / I in 1/V")
        tech = options.tech or os.path.join(os.environ.get("PDK_ROOT", ""), avdd_drop.MAGIC_TECH)
        total = total + dac.drop_gradient(avdd_drop.unit_drops(options.gds, tech), options.drop_sensitivity)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="INL yield and SFDR of the behavioural model")
    parser.add_argument("--sigma-pct", type=float, default=PUBLISHED_SIGMA_PCT, help="unit current sigma, %%")
    parser.add_argument("--impedance-ohm", type=float, default=IMPEDANCE_OHM, help="unit output impedance Z_u")
    parser.add_argument("--load-ohm", type=float, nargs="+", default=[dac.LOAD_OHM],
                        help="load of each side, or of OUTP then OUTN")
    parser.add_argument("--noise-density", type=float, default=None,
                        help="differential output noise, V/sqrt(Hz); the loads' 4kTR at 27 C if left out")
    parser.add_argument("--slope-x", type=float, default=0.0, help="relative current error per unit pitch, x")
    parser.add_argument("--slope-y", type=float, default=0.0, help="relative current error per unit pitch, y")
    parser.add_argument("--gds", help="drawn array whose AVDD drop is added to the gradient")
    parser.add_argument("--tech", help="Magic tech file for the sheet resistances")
    parser.add_argument("--drop-sensitivity", type=float, help="relative current loss per volt of AVDD drop")
    parser.add_argument("--arrays", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=dac.SEED)
    options = parser.parse_args(argv)

    start = time.perf_counter()
    if len(options.load_ohm) > 2:
        parser.error("--load-ohm takes one or two values")
    loads = options.load_ohm if len(options.load_ohm) == 2 else 2 * options.load_ohm
    load = loads[0] if loads[0] == loads[1] else loads
    noise = options.noise_density
    try:
        if noise is None:
            noise = load_noise(loads)
        result = dac.figures(options.sigma_pct / 100, options.impedance_ohm, load, noise, gradient(options),
                             options.arrays, options.seed)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    elapsed = time.perf_counter() - start

    lines = [
        ("sigma_pct",                          f"{options.sigma_pct:g}"),
        ("impedance_ohm",                      f"{options.impedance_ohm:g}"),
        ("load_p_ohm",                         f"{loads[0]:g}"),
        ("load_n_ohm",                         f"{loads[1]:g}"),
        ("noise_density",                      f"{noise:.4g}"),
        ("arrays",                             f"{result['arrays']}"),
        ("seed",                               f"{options.seed}"),
        ("single_pattern_count",               f"{result['single_pattern_count']}"),
        ("published_conventional_count",       f"{PUBLISHED_CONVENTIONAL}"),
        ("single_pattern_yield_pct",           f"{result['single_pattern_yield_pct']:.1f}"),
        ("inl_yield_pct",                      f"{result['inl_yield_pct']:.1f}"),
        ("published_four_random_orderings_pct", f"{PUBLISHED_FOUR_PCT}"),
        ("inl_median_lsb",                     f"{result['inl_median_lsb']:.4f}"),
        ("sfdr_median_db",                     f"{result['sfdr_median_db']:.2f}"),
        ("snr_median_db",                      f"{result['snr_median_db']:.2f}"),
        ("wall_time_s",                        f"{elapsed:.2f}"),
    ]
    width = max(len(name) for name, _ in lines)
    for name, value in lines:
        print(f"{name:<{width}} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

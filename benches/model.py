# ------------------------------------------------------------------------------
# model.py : model yield and SFDR from measured unit figures
# ------------------------------------------------------------------------------
"""Model figures at one corner and mismatch sample, as a signoff command bench.

The array deck at code 128 gives the sample's 256 unit currents and the output
noise, without KLU, which breaks .noise. The unit deck gives Z_u, the load and
the unit current's sensitivity to its own AVDD, which turns the drawn array's
AVDD drop into a gradient.
"""

import os
import pathlib
import sys

import numpy as np

import array_deck
from layout import avdd_drop
from measure import figures
from model import dac

CODE = 128
NOISE_START = 2.5e3
NOISE_STOP = 25e6
LOAD_NOISE_AT = 1e6
LOAD_NOISE = ["onoise_r.xload.xrp.rbody", "onoise_r.xload.xrp.rhead",
              "onoise_r.xload.xrn.rbody", "onoise_r.xload.xrn.rhead"]
ARRAYS = 1000
LOAD_AGREEMENT = 0.05
GDS = array_deck.ROOT / "build" / "gds" / "unit_array.gds"


# ------------------------------------------------------------------------------
# Array at code 128
# ------------------------------------------------------------------------------

def array_figures(folder):
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        *array_deck.sweep_down(CODE, CODE),
        *array_deck.continued("wrdata currents.txt v(outp) v(outn)", array_deck.AMMETERS),
        f"alter VCODE dc = {CODE}",
        f"noise v(outp,outn) VNOISE dec 10 {NOISE_START:g} {NOISE_STOP:g} 1",
        "setplot noise1",
        *array_deck.continued("wrdata noise.txt onoise_spectrum", LOAD_NOISE),
        "setplot noise2",
        "print onoise_total",
    ]
    # The noise analysis needs an input with an AC value, and VNOISE drives nothing.
    array_deck.run(folder, "array", array_deck.array_deck(
        control, "hohen-steer unit currents and output noise at code 128",
        options="", saves=(), extra=["VNOISE  nin  0  0  ac 1"]))
    folder = pathlib.Path(folder)

    columns = figures.read_wrdata(folder / "currents.txt")
    currents = figures.sweep_point(columns, array_deck.AMMETERS, CODE)
    outp, outn = figures.sweep_point(columns, ["v(outp)", "v(outn)"], CODE)
    loads = figures.load_resistances(0, CODE, currents, outp, outn)

    noise = figures.columns_of(folder / "noise.txt", ["frequency", "onoise_spectrum", *LOAD_NOISE])
    total = figures.figures_of(folder / "array.log", ["onoise_total"])["onoise_total"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    return {
        "loads":            loads,
        "sigma_pct":        figures.sigma_pct(currents),
        "unit_current_ua":  float(np.mean(currents) * 1e6),
        "noise_density":    figures.band_density(total, NOISE_START, NOISE_STOP),
        "load_noise_ratio": figures.load_noise_ratio(noise["frequency"], [noise[name] for name in LOAD_NOISE],
                                                     sum(loads), temperature, at=LOAD_NOISE_AT),
    }


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        array = array_figures(folder)
        unit = array_deck.unit_figures(folder)
        tech = pathlib.Path(os.environ["PDK_ROOT"]) / avdd_drop.MAGIC_TECH
        drops = avdd_drop.unit_drops(str(GDS), str(tech))
        # an operating point off the working state shows as loads unlike the unit bench's
        if abs(sum(array["loads"]) / 2 / unit["load_ohm"] - 1) > LOAD_AGREEMENT:
            raise figures.MeasureError(f"array loads {array['loads']} Ohm against {unit['load_ohm']:.1f} Ohm in the unit bench")
        gradient = dac.drop_gradient(drops, unit["sensitivity"])
        result = dac.figures(array["sigma_pct"] / 100, unit["impedance_ohm"], unit["load_ohm"],
                             array["noise_density"], gradient, arrays=ARRAYS, seed=dac.SEED)
    except (array_deck.RunError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model bench: {error}")

    lines = [
        ("inl_yield_pct",             f"{result['inl_yield_pct']:.1f}"),
        ("single_pattern_yield_pct",  f"{result['single_pattern_yield_pct']:.1f}"),
        ("inl_median_lsb",            f"{result['inl_median_lsb']:.4f}"),
        ("sfdr_median_db",            f"{result['sfdr_median_db']:.2f}"),
        ("snr_median_db",             f"{result['snr_median_db']:.2f}"),
        ("sigma_pct",                 f"{array['sigma_pct']:.4f}"),
        ("unit_current_ua",           f"{array['unit_current_ua']:.5f}"),
        ("impedance_mohm",            f"{unit['impedance_ohm'] / 1e6:.1f}"),
        ("load_ohm",                  f"{unit['load_ohm']:.2f}"),
        ("supply_sensitivity_per_v",  f"{unit['sensitivity']:.4f}"),
        ("drop_max_mv",               f"{max(drops.values()) * 1000:.5f}"),
        ("noise_density_nv",          f"{array['noise_density'] * 1e9:.3f}"),
        ("load_noise_ratio",          f"{array['load_noise_ratio']:.4f}"),
        ("arrays",                    f"{result['arrays']}"),
        ("cpu_s",                     f"{array_deck.cpu_seconds():.1f}"),
    ]
    array_deck.print_figures(lines)


if __name__ == "__main__":
    main()

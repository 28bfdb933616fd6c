# ------------------------------------------------------------------------------
# agreement.py : model against transistors on one array
# ------------------------------------------------------------------------------
"""Maximum INL of the model against the static sweep of one mismatched array.

ngspice draws mismatch in instance order, so two decks with one seed hold two
different arrays. One run therefore sweeps every code and reads the 256 unit
ammeters of the same array, under pattern (sample mod 4), and the model is fed
those currents at code 128 with the drain voltage of each. The step check
compares the sweep's code steps with those currents in the order of the table.

To analyse runs already made, without ngspice:
  python3 benches/agreement.py SWEEP_FOLDER [--currents OTHER_FOLDER] [--pattern P]
"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

import array_deck
from measure import figures
from model import dac

CODE = 128
VECTORS = ["v(outp)", "v(outn)", *array_deck.AMMETERS]


def sweep(folder, pattern):
    control = [
        *array_deck.warm_start(folder),
        "set wr_singlescale",
        "set wr_vecnames",
        *array_deck.sweep_down(dac.CODES - 1),
        *array_deck.continued("wrdata sweep.txt", VECTORS),
    ]
    output = array_deck.run(folder, "sweep", array_deck.array_deck(
        control, "hohen-steer static transfer and unit currents of one array", pattern=pattern, saves=VECTORS))
    return output.count("Starting dynamic gmin stepping")


def read_sweep(folder):
    """Columns of codes 0 to 255 of the sweep, in rising order; the point above starts the sweep."""
    columns = figures.columns_of(pathlib.Path(folder) / "sweep.txt", ["v-sweep", *VECTORS])
    inside = np.nonzero(columns["v-sweep"] < dac.CODES - 0.5)[0]
    rising = inside[np.argsort(columns["v-sweep"][inside])]
    if not np.array_equal(columns["v-sweep"][rising], np.arange(dac.CODES)):
        raise figures.MeasureError(f"{folder}: the sweep does not hold codes 0 to 255 once each")
    return {name: values[rising] for name, values in columns.items()}


def compare(columns, currents_columns, pattern, impedance_ohm):
    """Figures of the model fed the currents of one sweep against the levels of another (or the same)."""
    levels = columns["v(outp)"] - columns["v(outn)"]
    currents = figures.sweep_point(currents_columns, array_deck.AMMETERS, CODE)
    outp, outn = figures.sweep_point(currents_columns, ["v(outp)", "v(outn)"], CODE)
    drains = figures.drain_voltages(pattern, CODE, outp, outn)
    loads = figures.load_resistances(pattern, CODE, currents, outp, outn)

    sources = dac.sources_from_currents(currents, drains, impedance_ohm)
    inl_model = dac.inl(dac.transfer(sources, pattern, loads, impedance_ohm))
    inl_spice = dac.inl(levels)
    worst_model, worst_spice = np.max(np.abs(inl_model)), np.max(np.abs(inl_spice))
    return {
        "inl_error_lsb":       abs(worst_model - worst_spice),
        "inl_model_lsb":       worst_model,
        "inl_spice_lsb":       worst_spice,
        "inl_code_error_lsb":  np.max(np.abs(inl_model - inl_spice)),
        "step_error_pct":      figures.step_error_pct(levels, currents, pattern),
        "sigma_pct":           figures.sigma_pct(currents),
        "load_p_ohm":          loads[0],
        "load_n_ohm":          loads[1],
    }


def report(result, pattern, extra=()):
    lines = [
        ("inl_error_lsb",      f"{result['inl_error_lsb']:.5f}"),
        ("inl_model_lsb",      f"{result['inl_model_lsb']:.5f}"),
        ("inl_spice_lsb",      f"{result['inl_spice_lsb']:.5f}"),
        ("inl_code_error_lsb", f"{result['inl_code_error_lsb']:.5f}"),
        ("step_error_pct",     f"{result['step_error_pct']:.4f}"),
        ("pattern",            f"{pattern}"),
        ("sigma_pct",          f"{result['sigma_pct']:.4f}"),
        ("load_p_ohm",         f"{result['load_p_ohm']:.2f}"),
        ("load_n_ohm",         f"{result['load_n_ohm']:.2f}"),
        *extra,
    ]
    array_deck.print_figures(lines)


def bench():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    pattern = array_deck.sample_pattern()
    try:
        gmin_points = sweep(folder, pattern)
        sweep_cpu = array_deck.cpu_seconds()
        unit = array_deck.unit_figures(folder)
        columns = read_sweep(folder)
        result = compare(columns, columns, pattern, unit["impedance_ohm"])
    except (array_deck.RunError, ValueError, OSError) as error:
        sys.exit(f"agreement bench: {error}")
    report(result, pattern, [
        ("impedance_mohm", f"{unit['impedance_ohm'] / 1e6:.1f}"),
        ("gmin_points",    f"{gmin_points}"),
        ("sweep_cpu_s",    f"{sweep_cpu:.1f}"),
        ("cpu_s",          f"{array_deck.cpu_seconds():.1f}"),
    ])


def offline(argv):
    parser = argparse.ArgumentParser(description="agreement figures of a sweep already run, optionally fed another run's currents")
    parser.add_argument("sweep", type=pathlib.Path, help="run folder holding sweep.txt and unit.log")
    parser.add_argument("--currents", type=pathlib.Path, help="run folder whose unit currents feed the model")
    parser.add_argument("--pattern", type=int, default=None, help="pattern of the sweep, else read from its deck")
    options = parser.parse_args(argv)
    try:
        pattern = options.pattern
        if pattern is None:
            found = re.search(r"(?m)^\.param psel = ([0-3])$", (options.sweep / "sweep.sp").read_text())
            if not found:
                raise figures.MeasureError(f"{options.sweep}/sweep.sp sets no pattern")
            pattern = int(found.group(1))
        log = options.sweep / "unit.log"
        printed = figures.figures_of(log, ["hold_volts", "hold_amps"])
        impedance = figures.output_impedance(printed["hold_volts"], printed["hold_amps"])
        columns = read_sweep(options.sweep)
        result = compare(columns, read_sweep(options.currents or options.sweep), pattern, impedance)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(result, pattern)
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(offline(sys.argv[1:]))
    bench()

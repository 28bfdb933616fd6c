# ------------------------------------------------------------------------------
# plots.py : datasheet plots from bench results
# ------------------------------------------------------------------------------

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import figures  # noqa: E402


def outputs(waveform, picture, title):
    columns = figures.read_wrdata(waveform)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(columns["time"] * 1e9, columns["v(outp)"], label="OUTP")
    axes.plot(columns["time"] * 1e9, columns["v(outn)"], label="OUTN")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("output (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def main():
    parser = argparse.ArgumentParser(description="Plot OUTP and OUTN against time.")
    parser.add_argument("waveform", type=pathlib.Path)
    parser.add_argument("picture", type=pathlib.Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    arguments.picture.parent.mkdir(parents=True, exist_ok=True)
    outputs(arguments.waveform, arguments.picture, arguments.title)


if __name__ == "__main__":
    main()

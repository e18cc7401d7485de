"""Response plot of the filter from the ac bench's wrdata file."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import read_wrdata
from .prototype import gain_db, specified_prototype


def plot_response(source, target, cutoff=10e6, title="panflf at typical, schematic"):
    frequency, values = read_wrdata(source)
    gain = values[:, 0]
    ideal = gain_db(specified_prototype(), frequency / cutoff)

    figure, (whole, passband) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    for axis in (whole, passband):
        axis.semilogx(frequency, gain, label="transistors")
        axis.semilogx(frequency, ideal, "--", linewidth=1, label="prototype at 10 MHz")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    whole.set_ylim(-90, 5)
    whole.set_ylabel("differential gain (dB)")
    whole.axhline(-40, color="gray", linewidth=0.8)
    whole.legend(loc="lower left", fontsize=8)
    passband.set_xlim(1e5, 1.5 * cutoff)
    passband.set_ylim(-4, 1)
    passband.axvline(cutoff, color="gray", linewidth=0.8)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m panflf.plot")
    parser.add_argument("source", type=Path, help="wrdata of vdb(out) from the ac bench")
    parser.add_argument("target", type=Path, help="PNG to write")
    parser.add_argument("--title", default="panflf at typical, schematic")
    options = parser.parse_args(arguments)
    try:
        plot_response(options.source, options.target, title=options.title)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Effective time constant and phase error of each integrator, from the node voltages of an AC run."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .measure import read_columns
from .prototype import specified_prototype


def read_complex_wrdata(path, vectors):
    """Frequency and complex vectors of an ngspice wrdata file of an AC run (frequency, real, imaginary per vector)."""
    table = read_columns(path, lambda width: width == 3 * vectors, f"{3 * vectors} columns")
    return table[:, 0], [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(vectors)]


def effective_taus(frequency, source, nodes, cutoff):
    """Complex tau of each integrator, normalized to 2 pi cutoff.

    The chain is s tau1 v1 = u - (v1 + ... + v5) and s tau_j v_j = v_(j-1), with
    every OTA at the same G. A lossy or slow integrator gives tau_j exp(j phase_j):
    the angle is the excess phase lag, less the loss phase (loss / (w tau)).
    """
    if len(nodes) != 5:
        raise ValueError(f"expected five node voltages, got {len(nodes)}")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    if np.any(s == 0):
        raise ValueError("the frequency must be above zero")
    scale = 2 * np.pi * cutoff
    taus = [(source - sum(nodes)) / (s * nodes[0])]
    taus += [nodes[index - 1] / (s * nodes[index]) for index in range(1, 5)]
    return [tau * scale for tau in taus]


def report(frequency, taus, at):
    """Lines 'tau_ratio_N = ...' and 'phase_mrad_N = ...' at the point nearest to frequency at."""
    index = int(np.argmin(np.abs(np.asarray(frequency) - at)))
    nominal = specified_prototype().tau
    lines = []
    for number, tau in enumerate(taus, start=1):
        lines.append(f"tau_ratio_{number} = {tau[index].real / nominal[number - 1]:.5f}")
        lines.append(f"phase_mrad_{number} = {1e3 * np.angle(tau[index]):.3f}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m panflf.integrators")
    parser.add_argument("file", type=Path, help="wrdata of u, v1..v5 from an AC run")
    parser.add_argument("--cutoff", type=float, default=10e6, help="cutoff that tau is normalized to (Hz)")
    parser.add_argument("--at", type=float, default=10e6, help="frequency to report at (Hz)")
    options = parser.parse_args(arguments)
    try:
        frequency, vectors = read_complex_wrdata(options.file, 6)
        taus = effective_taus(frequency, vectors[0], vectors[1:], options.cutoff)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(frequency, taus, options.at)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

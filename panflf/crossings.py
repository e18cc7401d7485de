"""doc/crossings.md from the values and log of a `signoff sim` run at the crossings."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path


def read_values(path):
    """Figures by row and corner from a values.csv of `signoff sim`."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file at {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise ValueError(f"{path} has no row, where, value and unit columns")
    values = {}
    for row in rows:
        values[(row["row"], row["where"])] = (float(row["value"]), row["unit"])
    return values


def read_verdicts(text):
    """Row lines of a `signoff sim` log: (row, verdict, rest) for each 'row NAME, VERDICT: ...' line."""
    verdicts = []
    for line in text.splitlines():
        match = re.match(r"row (\S+), ([^:]+): (.*)$", line.strip())
        if match:
            verdicts.append(match.groups())
    if not verdicts:
        raise ValueError("the log holds no row lines")
    return verdicts


def write_report(values, verdicts, corners, command, commit):
    rows = sorted({row for row, _ in values} | {row for row, _, _ in verdicts})
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench at the crossings of the specification's ranges, on the schematic.",
        f"Made by `make crossings` on commit {commit} with `{command}`;",
        "this file is written by `python3 -m panflf.crossings`.",
        "",
        "| Row | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for row in rows:
        cells = []
        for corner in corners:
            value = values.get((row, corner))
            cells.append(f"{value[0]:.4g}" if value else "no value")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    lines += ["", "## Verdicts", ""]
    lines += [f"- {row}, {verdict}: {rest}" for row, verdict, rest in verdicts]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m panflf.crossings")
    parser.add_argument("values", type=Path, help="values.csv of the run")
    parser.add_argument("log", type=Path, help="what the run printed")
    parser.add_argument("--corners", required=True, help="the crossing corners, with commas")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        values = read_values(options.values)
        verdicts = read_verdicts(options.log.read_text())
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options.out.write_text(write_report(values, verdicts, options.corners.split(","), options.command, commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""gm/ID tables of the SKY130 core transistors, simulated with ngspice on the kit models."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from panflf.measure import read_wrdata

DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}
DEFAULT_LENGTHS = (0.5, 1.0, 2.0, 4.0)
DEFAULT_OUT = Path("build/gmid")
WIDTH = 5.0
DIFFUSION_LENGTH = 0.29  # source and drain beside the gate, um
SUPPLY = 1.8
VGS_STEP = 0.01
QUANTITIES = ("gm", "gds", "id", "cgg")
COLUMNS = ("length_um", "vgs_v", "gm_id_per_v", "id_w_ua_per_um", "gm_gds", "vstar_v", "cgg_w_ff_per_um")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class SimulationError(RuntimeError):
    pass


@dataclass
class Curve:
    vgs: np.ndarray
    gm_id: np.ndarray
    id_w: np.ndarray
    gm_gds: np.ndarray
    vstar: np.ndarray
    cgg_w: np.ndarray


@dataclass
class Table:
    device: str
    corner: str
    temperature: float
    vds: float
    curves: dict = field(default_factory=dict)

    def curve(self, length):
        for tabulated, curve in self.curves.items():
            if abs(tabulated - length) < 1e-9:
                return curve
        lengths = ", ".join(f"{tabulated:g}" for tabulated in sorted(self.curves))
        raise ValueError(f"{self.device} has no table at L = {length:g} um (tabulated: {lengths})")

    def lookup(self, length, gm_id):
        """Current density (uA/um) and gm/gds at the given gm/ID on the descending side of the curve."""
        curve = self.curve(length)
        peak = int(np.argmax(curve.gm_id))
        gm_id_side = curve.gm_id[peak:]

        # Keep only points below every earlier one so that flat steps and model kinks
        # leave a strictly falling curve to interpolate on.
        falling = np.concatenate([[True], gm_id_side[1:] < np.minimum.accumulate(gm_id_side)[:-1]])
        gm_id_side = gm_id_side[falling]
        if not gm_id_side[-1] <= gm_id <= gm_id_side[0]:
            raise ValueError(
                f"gm/ID = {gm_id:g} is outside {gm_id_side[-1]:.2f} to {gm_id_side[0]:.2f} "
                f"for {self.device} at L = {length:g} um"
            )
        density = np.interp(gm_id, gm_id_side[::-1], curve.id_w[peak:][falling][::-1])
        intrinsic_gain = np.interp(gm_id, gm_id_side[::-1], curve.gm_gds[peak:][falling][::-1])
        return float(density), float(intrinsic_gain)

    def width_for(self, length, gm_id, current):
        """Width in um that carries current (A) at the given gm/ID."""
        density, _ = self.lookup(length, gm_id)
        return abs(current) * 1e6 / density


# Simulation

def default_vds(device):
    return 0.5 if polarity(device) == "n" else -0.5


def polarity(device):
    if device not in DEVICES:
        known = ", ".join(DEVICES)
        raise ValueError(f"unknown device '{device}' (known: {known})")
    return DEVICES[device]


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, the kit models cannot be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no kit model library at {library}")
    return library


def vector(index, device, quantity):
    return f"@m.xm{index}.m{device}[{quantity}]"


def write_deck(device, lengths, vds, corner, temperature, library):
    sign = 1.0 if polarity(device) == "n" else -1.0
    diffusion_area = WIDTH * DIFFUSION_LENGTH
    diffusion_perimeter = 2.0 * (WIDTH + DIFFUSION_LENGTH)

    lines = [
        f"gm/ID sweep of {device}",
        f".lib {library} {corner}",
        f".temp {temperature}",
        f"vds drain 0 {vds}",
        "vgs gate 0 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(
            f"xm{index} drain gate 0 0 {device} w={WIDTH} l={length} nf=1 "
            f"ad={diffusion_area:.4f} as={diffusion_area:.4f} "
            f"pd={diffusion_perimeter:.4f} ps={diffusion_perimeter:.4f}"
        )
    vectors = [vector(index, device, quantity) for index in range(len(lengths)) for quantity in QUANTITIES]
    lines += [
        ".save " + " ".join(vectors),
        ".control",
        f"dc vgs 0 {sign * SUPPLY} {sign * VGS_STEP}",
        "wrdata sweep.txt " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build_table(device, folder, lengths=DEFAULT_LENGTHS, vds=None, corner="tt", temperature=27.0,
                ngspice="ngspice"):
    """Run one DC sweep of every length in folder and return the table."""
    polarity(device)
    vds = default_vds(device) if vds is None else vds
    executable = shutil.which(ngspice)
    if executable is None:
        raise SimulationError(f"'{ngspice}' is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "sweep.cir"
    deck.write_text(write_deck(device, lengths, vds, corner, temperature, model_library()))
    output = folder / "sweep.txt"
    output.unlink(missing_ok=True)

    run = subprocess.run([executable, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise SimulationError(f"ngspice failed on {deck} (exit {run.returncode}):\n{tail}")

    try:
        vgs, values = read_wrdata(output)
    except (OSError, ValueError) as error:
        raise SimulationError(f"ngspice gave no usable sweep for {device}: {error}") from error
    if values.shape[1] != len(lengths) * len(QUANTITIES):
        raise SimulationError(f"expected {len(lengths) * len(QUANTITIES)} vectors, found {values.shape[1]}")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"the sweep of {device} holds NaN")

    table = Table(device, corner, temperature, vds)
    for index, length in enumerate(lengths):
        gm, gds, current, cgg = (np.abs(values[:, index * len(QUANTITIES) + column]) for column in range(4))
        table.curves[float(length)] = Curve(
            vgs=vgs,
            gm_id=gm / current,
            id_w=current / WIDTH * 1e6,
            gm_gds=gm / gds,
            vstar=2.0 * current / gm,
            cgg_w=cgg / WIDTH * 1e15,
        )
    return table


# CSV files

def csv_path(folder, device):
    return Path(folder) / f"{device}.csv"


def write_csv(table, folder):
    path = csv_path(folder, table.device)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# corner={table.corner} temperature={table.temperature:g} vds={table.vds:g}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for length, curve in sorted(table.curves.items()):
            for row in zip(curve.vgs, curve.gm_id, curve.id_w, curve.gm_gds, curve.vstar, curve.cgg_w):
                writer.writerow([f"{length:g}"] + [f"{value:.6g}" for value in row])
    return path


def read_csv(folder, device):
    polarity(device)
    path = csv_path(folder, device)
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table at {path}, build it with python3 -m panflf.gmid")
    lines = path.read_text().splitlines()
    settings = dict(item.split("=") for item in lines[0].lstrip("# ").split())
    rows = list(csv.reader(lines[1:]))
    if len(rows) < 2 or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path} is not a gm/ID table")
    data = np.array(rows[1:], dtype=float)

    table = Table(device, settings["corner"], float(settings["temperature"]), float(settings["vds"]))
    for length in np.unique(data[:, 0]):
        block = data[data[:, 0] == length]
        table.curves[float(length)] = Curve(*(block[:, column] for column in range(1, len(COLUMNS))))
    return table


def lookup(device, length, gm_id, folder=DEFAULT_OUT):
    """Current density (uA/um) and gm/gds from the stored table."""
    return read_csv(folder, device).lookup(length, gm_id)


def width_for(device, length, gm_id, current, folder=DEFAULT_OUT):
    """Width in um that carries current (A) at the given gm/ID, from the stored table."""
    return read_csv(folder, device).width_for(length, gm_id, current)


def build_all(out=DEFAULT_OUT, lengths=DEFAULT_LENGTHS, corner="tt", temperature=27.0):
    paths = []
    for device in DEVICES:
        table = build_table(device, Path(out) / "runs" / device, lengths, corner=corner, temperature=temperature)
        paths.append(write_csv(table, out))
    return paths


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m panflf.gmid")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--lengths", type=float, nargs="+", default=list(DEFAULT_LENGTHS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temperature", type=float, default=27.0)
    options = parser.parse_args(arguments)

    try:
        paths = build_all(options.out, options.lengths, options.corner, options.temperature)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

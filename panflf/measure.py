"""Measurements on ngspice output used by the panflf benches."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_PERIOD = 64


def whole_periods(time, signal, frequency, least, samples_per_period=SAMPLES_PER_PERIOD):
    """The last whole number of periods of frequency in the record, resampled uniformly.

    Returns the uniform times, the resampled signal and the number of periods.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the record holds NaN or infinite values")
    if time.size < 2 or np.any(np.diff(time) <= 0.0):
        raise ValueError("time must hold two or more strictly increasing samples")
    if frequency <= 0.0:
        raise ValueError("the frequency must be positive")

    periods = math.floor((time[-1] - time[0]) * frequency * (1.0 + 1e-9))
    if periods < least:
        raise ValueError(f"the record holds {(time[-1] - time[0]) * frequency:.2f} periods of {frequency:g} Hz, "
                         f"at least {least} are needed")

    count = periods * samples_per_period
    begin = time[-1] - periods / frequency
    uniform = begin + np.arange(count) * (periods / frequency) / count
    return uniform, CubicSpline(time, signal)(uniform), periods


def thd_db(time, signal, f0, harmonics=5):
    """THD in dB over the last whole number of periods of f0 in the record."""
    if harmonics < 2:
        raise ValueError("harmonics must be 2 or more")
    _, window, periods = whole_periods(time, signal, f0, 2, max(SAMPLES_PER_PERIOD, 4 * harmonics))
    window -= window.mean()

    # Harmonic bins
    spectrum = np.abs(np.fft.rfft(window))
    fundamental = spectrum[periods]
    if fundamental == 0.0:
        raise ValueError("no signal at f0")
    distortion = spectrum[[order * periods for order in range(2, harmonics + 1)]]
    return float(20.0 * np.log10(np.sqrt(np.sum(distortion**2)) / fundamental))


def tone_amplitude(time, signal, frequency, start=None):
    """Peak amplitude of the sine at frequency, over the last whole number of its periods after start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start is not None:
        kept = time >= start
        time, signal = time[kept], signal[kept]
    uniform, window, _ = whole_periods(time, signal, frequency, 1)
    return float(2.0 * abs(np.mean(window * np.exp(-2j * np.pi * frequency * uniform))))


def settle_time(time, signals, band, after=0.0, targets=None):
    """Time from after until the last sample at which any signal lies outside band of its target.

    Each signal's target is its final value unless targets is given, as anything
    that broadcasts to (signals, samples). A signal that ends outside its band
    has not settled, and that is an error.
    """
    time = np.asarray(time, dtype=float)
    signals = np.atleast_2d(np.asarray(signals, dtype=float))
    if signals.shape[-1] != time.size:
        signals = signals.T
    if time.size < 2 or np.any(np.diff(time) <= 0.0):
        raise ValueError("time must hold two or more strictly increasing samples")
    if not np.all(np.isfinite(signals)):
        raise ValueError("the record holds NaN or infinite values")
    if time[-1] <= after:
        raise ValueError("the record ends before the settling starts")
    targets = signals[:, -1:] if targets is None else np.broadcast_to(np.asarray(targets, dtype=float), signals.shape)
    outside = np.any(np.abs(signals - targets) > band, axis=0)
    if not outside.any():
        return 0.0
    last = time[np.nonzero(outside)[0][-1]]
    if last >= time[-2]:
        raise ValueError("a signal is still outside its band at the end of the record")
    return max(0.0, float(last - after))


def tone_gain_track(time, signal_in, signal_out, frequency):
    """Gain in dB of the tone at frequency, over one-period windows stepped by half a period.

    Returns the end time of each window and the gain there.
    """
    time = np.asarray(time, dtype=float)
    uniform, resampled_in, periods = whole_periods(time, signal_in, frequency, 2)
    resampled_out = CubicSpline(time, np.asarray(signal_out, dtype=float))(uniform)
    rotation = np.exp(-2j * np.pi * frequency * uniform)
    half = SAMPLES_PER_PERIOD // 2
    ends, gains = [], []
    for first in range(0, (2 * periods - 1) * half, half):
        window = slice(first, first + SAMPLES_PER_PERIOD)
        amplitude_in = abs(np.mean(resampled_in[window] * rotation[window]))
        if amplitude_in == 0.0:
            raise ValueError("no input tone at the frequency")
        amplitude_out = abs(np.mean(resampled_out[window] * rotation[window]))
        ends.append(uniform[first + SAMPLES_PER_PERIOD - 1])
        gains.append(20.0 * math.log10(max(amplitude_out, 1e-30) / amplitude_in))
    return np.array(ends), np.array(gains)


def startup_time(time, bias, reference, levels, tone_in, tone_out, after, bias_band, level_band,
                 frequency=1e6, gain_band=0.05, gain_limit=1.0):
    """Start-up time against the state that a working filter reaches.

    Bias lines settle within bias_band of their final values, every common-mode
    level within level_band of the reference, and the tone's gain within
    gain_band of its final value, which must itself lie within gain_limit dB of
    unity. Returns the latest of the three, counted from after.
    """
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    ends, gains = tone_gain_track(time, tone_in, tone_out, frequency)
    if abs(gains[-1]) > gain_limit:
        raise ValueError(f"the tone's final gain is {gains[-1]:.2f} dB, outside {gain_limit} dB of unity")
    parts = {
        "bias lines": lambda: settle_time(time, bias, bias_band, after),
        "common-mode levels": lambda: settle_time(time, levels, level_band, after, targets=reference),
        "tone gain": lambda: settle_time(ends, [gains], gain_band, after),
    }
    settled = []
    for name, part in parts.items():
        try:
            settled.append(part())
        except ValueError as error:
            detail = ""
            if name == "common-mode levels":
                offsets = ", ".join(f"{1e3 * (level[-1] - reference[-1]):+.1f}" for level in levels)
                detail = f" (final offsets from vref {offsets} mV)"
            raise ValueError(f"{name}: {error}{detail}") from None
    return max(settled)


def loop_gain(tv, ti):
    """Loop gain from a voltage and a current injection at the same break (Middlebrook's general result).

    tv is -v(driver side)/v(load side) with a voltage injected in series at the break;
    ti is -i(out of the driver)/i(into the load) with a current injected into the break.
    Either alone reads the loop gain only where one side's impedance dwarfs the other's.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, loop):
    """Least phase margin in degrees over the crossings of unity gain, and the frequency of that crossing.

    The loop gain is that of a negative feedback loop, so its phase starts near 0 at the
    lowest frequency, where its magnitude must exceed 1, and the margin is 180 deg plus
    its unwrapped phase where the magnitude crosses 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape:
        raise ValueError("frequency and loop gain must be one-dimensional and of equal length")
    if frequency.size < 2 or np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequency must hold two or more positive, strictly increasing points")
    if not np.all(np.isfinite(loop)):
        raise ValueError("the loop gain holds NaN or infinite values")
    magnitude = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90.0:
        raise ValueError(f"the loop gain's phase is {phase[0]:.1f} deg at the lowest frequency, not that of a negative feedback loop")
    if magnitude[0] <= 0.0:
        raise ValueError("the loop gain is not above 1 at the lowest frequency")
    crossings = np.nonzero(np.diff(np.sign(magnitude)) != 0)[0]
    if crossings.size == 0:
        raise ValueError("the loop gain does not fall through 1 over the frequency range")
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        margins.append((180.0 + phase[index] + share * (phase[index + 1] - phase[index]), 10.0**log_f))
    return min(margins)


def read_columns(path, width_ok, expected):
    """Rows of numbers from a text file, each of one width that width_ok accepts."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file at {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not width_ok(len(row)):
            raise ValueError(f"{path}:{number}: expected {expected}, found {len(row)} columns")
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(row)} columns where earlier lines have {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data")
    return np.array(rows)


def read_wrdata(path):
    """Scale and value columns of an ngspice wrdata file.

    Returns the first column and a two-dimensional array with one column per
    written vector (the odd columns of the file).
    """
    table = read_columns(path, lambda width: width >= 2 and width % 2 == 0, "pairs of columns")
    return table[:, 0], table[:, 1::2]


def read_complex(path):
    """Scale and complex value columns of an ngspice wrdata file of complex vectors.

    Returns the first column and a two-dimensional complex array with one column
    per written vector (each written as scale, real and imaginary columns).
    """
    table = read_columns(path, lambda width: width >= 3 and width % 3 == 0, "triples of columns")
    return table[:, 0], table[:, 1::3] + 1j * table[:, 2::3]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m panflf.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    thd = commands.add_parser("thd", help="THD of the first vector in a wrdata file")
    thd.add_argument("file", type=Path)
    thd.add_argument("f0", type=float)
    thd.add_argument("--start", type=float, default=None, help="ignore samples before this time (s)")
    thd.add_argument("--harmonics", type=int, default=5)
    tones = commands.add_parser("function", help="1 MHz gain and 30 MHz rejection from input and output vectors")
    tones.add_argument("file", type=Path)
    tones.add_argument("--start", type=float, required=True, help="ignore samples before this time (s)")
    settle = commands.add_parser("settle", help="settling time of every vector in a wrdata file")
    settle.add_argument("file", type=Path)
    settle.add_argument("--after", type=float, required=True, help="time the settling is counted from (s)")
    settle.add_argument("--band", type=float, required=True, help="band around the final value (V)")
    startup = commands.add_parser("startup", help="start-up time from bias lines, vref, common-mode levels and a tone")
    startup.add_argument("file", type=Path)
    startup.add_argument("--bias", type=int, required=True, help="number of bias-line vectors, first in the file")
    startup.add_argument("--after", type=float, required=True, help="time the settling is counted from (s)")
    startup.add_argument("--band", type=float, required=True, help="band of the bias lines around their final values (V)")
    startup.add_argument("--level-band", type=float, required=True, help="band of the common-mode levels around vref (V)")
    startup.add_argument("--tone", type=float, default=1e6, help="tone frequency (Hz)")
    loop = commands.add_parser("loop", help="phase margins from voltage and current injections, one break a file")
    loop.add_argument("files", type=Path, nargs="+", help="wrdata of two complex vectors, tv then ti")
    loop.add_argument("--names", nargs="+", required=True, help="one name for each file's break")
    options = parser.parse_args(arguments)

    try:
        if options.command == "loop":
            if len(options.files) != len(options.names):
                raise ValueError(f"{len(options.files)} files for {len(options.names)} names")
            least = None
            for path, name in zip(options.files, options.names):
                frequency, values = read_complex(path)
                if values.shape[1] != 2:
                    raise ValueError(f"{path}: expected two vectors, tv and ti, found {values.shape[1]}")
                margin, unity = phase_margin(frequency, loop_gain(values[:, 0], values[:, 1]))
                print(f"pm_deg_{name} = {margin:.2f}")
                print(f"unity_mhz_{name} = {1e-6 * unity:.2f}")
                least = margin if least is None else min(least, margin)
            print(f"pm_deg = {least:.2f}")
            return 0
        time, values = read_wrdata(options.file)
        if options.command == "thd":
            signal = values[:, 0]
            if options.start is not None:
                kept = time >= options.start
                time, signal = time[kept], signal[kept]
            print(f"thd_db = {thd_db(time, signal, options.f0, options.harmonics):.3f}")
        elif options.command == "function":
            if values.shape[1] != 2:
                raise ValueError("expected two vectors, the input and the output")
            low_in, high_in = (tone_amplitude(time, values[:, 0], frequency, options.start) for frequency in (1e6, 30e6))
            low_out, high_out = (tone_amplitude(time, values[:, 1], frequency, options.start) for frequency in (1e6, 30e6))
            print(f"gain_1m_db = {20 * math.log10(low_out / low_in):.3f}")
            print(f"reject_30m_db = {20 * math.log10((low_out / low_in) / (high_out / high_in)):.3f}")
        elif options.command == "settle":
            print(f"settle_us = {1e6 * settle_time(time, values.T, options.band, options.after):.4f}")
        else:
            # columns: bias lines, vref, common-mode levels, tone in, tone out
            if values.shape[1] < options.bias + 4:
                raise ValueError(f"expected {options.bias} bias lines, vref, levels and two tone vectors")
            bias = values[:, :options.bias].T
            reference = values[:, options.bias]
            levels = values[:, options.bias + 1:-2].T
            seconds = startup_time(time, bias, reference, levels, values[:, -2], values[:, -1], options.after,
                                   options.band, options.level_band, options.tone)
            print(f"settle_us = {1e6 * seconds:.4f}")
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

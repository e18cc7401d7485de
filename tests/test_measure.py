import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from panflf import measure

CASES = Path(__file__).parent / "cases"
F0 = 2e6


def uneven_time(periods, points_per_period=200, seed=1):
    """Time points with the uneven steps of an ngspice transient."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(periods * points_per_period))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * periods / (F0 * time[-1])


def tone(time, amplitudes, phases=None):
    phases = phases or [0.0] * len(amplitudes)
    return sum(
        amplitude * np.sin(2 * np.pi * order * F0 * time + phase)
        for order, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1)
    )


# THD

def test_pure_sine():
    time = uneven_time(5)
    assert measure.thd_db(time, 0.2 * np.sin(2 * np.pi * F0 * time) + 0.9, F0) < -100


def test_third_harmonic():
    time = uneven_time(5)
    assert measure.thd_db(time, tone(time, [1.0, 0.0, 0.02]), F0) == pytest.approx(-33.98, abs=0.1)


def test_second_and_third_harmonic():
    time = uneven_time(5)
    assert measure.thd_db(time, tone(time, [1.0, 0.01, 0.01]), F0) == pytest.approx(-36.99, abs=0.1)


@pytest.mark.parametrize("phase", [0.0, 0.7, 1.9, np.pi])
def test_harmonic_phase_does_not_matter(phase):
    time = uneven_time(4)
    signal = tone(time, [1.0, 0.0, 0.02], [0.3, 0.0, phase])
    assert measure.thd_db(time, signal, F0) == pytest.approx(-33.98, abs=0.1)


def test_partial_periods_are_dropped():
    time = uneven_time(3.4)
    assert measure.thd_db(time, tone(time, [1.0, 0.0, 0.02]), F0) == pytest.approx(-33.98, abs=0.1)


def test_short_record_raises():
    time = uneven_time(1.5)
    with pytest.raises(ValueError, match="periods"):
        measure.thd_db(time, tone(time, [1.0]), F0)


def test_decreasing_time_raises():
    time = uneven_time(3)
    with pytest.raises(ValueError):
        measure.thd_db(time[::-1], tone(time, [1.0]), F0)


def test_nan_raises():
    time = uneven_time(3)
    signal = tone(time, [1.0])
    signal[10] = np.nan
    with pytest.raises(ValueError):
        measure.thd_db(time, signal, F0)


# wrdata files

def test_read_two_vectors():
    time, values = measure.read_wrdata(CASES / "wrdata_two_vectors.txt")
    assert time == pytest.approx([0.0, 1e-9, 2e-9])
    assert values[:, 0] == pytest.approx([0.1, 0.2, 0.3])
    assert values[:, 1] == pytest.approx([-0.1, -0.2, -0.3])


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_empty_file_raises():
    with pytest.raises(ValueError, match="no data"):
        measure.read_wrdata(CASES / "wrdata_empty.txt")


def test_garbled_line_raises():
    with pytest.raises(ValueError, match=":3:"):
        measure.read_wrdata(CASES / "wrdata_garbled.txt")


# Command line

def test_command_prints_thd(tmp_path, capsys):
    time = uneven_time(6)
    signal = tone(time, [0.2, 0.0, 0.004])
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack([time, signal]), fmt="%.12e")

    assert measure.main(["thd", str(path), str(F0), "--start", str(1.0 / F0)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("thd_db = ")
    assert float(printed.split("=")[1]) == pytest.approx(-33.98, abs=0.1)


def test_command_reports_bad_file(tmp_path, capsys):
    assert measure.main(["thd", str(tmp_path / "absent.txt"), str(F0)]) == 1
    assert "error" in capsys.readouterr().err


def test_tone_amplitudes_of_two_tones():
    time = uneven_time(4, points_per_period=2000) / 2.0
    signal = 0.3 * np.sin(2 * np.pi * 1e6 * time + 0.4) + 0.1 * np.sin(2 * np.pi * 30e6 * time) + 0.05
    assert measure.tone_amplitude(time, signal, 1e6) == pytest.approx(0.3, rel=2e-3)
    assert measure.tone_amplitude(time, signal, 30e6) == pytest.approx(0.1, rel=2e-3)


def test_tone_amplitude_needs_a_period():
    time = np.linspace(0, 0.5e-6, 100)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1e6 * time), 1e6)


def test_function_command(tmp_path, capsys):
    time = np.linspace(0, 4e-6, 40001)
    source = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * np.sin(2 * np.pi * 30e6 * time)
    output = 0.05 * np.sin(2 * np.pi * 1e6 * time) + 0.0005 * np.sin(2 * np.pi * 30e6 * time)
    path = tmp_path / "function.txt"
    np.savetxt(path, np.column_stack([time, source, time, output]))
    assert measure.main(["function", str(path), "--start", "2e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["gain_1m_db"]) == pytest.approx(-6.02, abs=0.02)
    assert float(printed["reject_30m_db"]) == pytest.approx(40.0, abs=0.05)


def test_settle_time_takes_the_latest_signal():
    time = np.linspace(0, 10e-6, 10001)
    early = np.where(time < 3e-6, 0.5, 1.0)
    late = np.where(time < 6e-6, 0.2, 0.7)
    assert measure.settle_time(time, [early, late], 0.01, after=1e-6) == pytest.approx(5e-6, abs=2e-9)
    assert measure.settle_time(time, [late, early], 0.01, after=1e-6) == pytest.approx(5e-6, abs=2e-9)


def test_settle_time_counts_from_after():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1.0 - np.exp(-time / 1e-6)
    # inside 1% of the final value after ln(100) time constants
    assert measure.settle_time(time, [signal], 0.01 * (1 - np.exp(-10)), after=0.0) == pytest.approx(4.605e-6, rel=2e-3)


def test_settle_time_refuses_a_moving_signal():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        measure.settle_time(time, [np.sin(2 * np.pi * 1e6 * time)], 0.01)


def test_settle_command_reports_bad_file(tmp_path):
    assert measure.main(["settle", str(tmp_path / "absent.txt"), "--after", "0", "--band", "0.01"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-6 oops\n")
    assert measure.main(["settle", str(garbled), "--after", "0", "--band", "0.01"]) == 1


def startup_record(cm_offset=0.0, gain=1.0, settle=2e-6):
    """Bias line, vref, two common-mode levels and a 1 MHz tone through a filter that settles at settle."""
    time = np.linspace(0.0, 8e-6, 16001)
    ready = time >= settle
    bias = np.where(ready, 0.7, 0.2)
    reference = np.full_like(time, 1.0)
    levels = [np.where(ready, 1.0 + cm_offset, 0.4), np.where(time >= settle / 2, 1.0, 0.4)]
    tone_in = 0.05 * np.sin(2 * np.pi * 1e6 * time)
    tone_out = np.where(ready, gain, 0.1) * tone_in
    return time, [bias], reference, levels, tone_in, tone_out


def test_startup_time_takes_the_latest_part():
    time, bias, reference, levels, tone_in, tone_out = startup_record()
    # the tone's last window that still holds the old gain ends near 2.5 us
    assert measure.startup_time(time, bias, reference, levels, tone_in, tone_out, 1e-6, 0.005, 0.05) == pytest.approx(1.5e-6, abs=0.05e-6)
    late = np.where(time >= 4e-6, 1.0, 0.4)
    for order in ([late, levels[1]], [levels[1], late]):
        assert measure.startup_time(time, bias, reference, order, tone_in, tone_out, 1e-6, 0.005, 0.05) == pytest.approx(3e-6, abs=1e-9)


def test_startup_time_refuses_a_steady_wrong_common_mode():
    time, bias, reference, levels, tone_in, tone_out = startup_record(cm_offset=0.08)
    with pytest.raises(ValueError):
        measure.startup_time(time, bias, reference, levels, tone_in, tone_out, 1e-6, 0.005, 0.05)
    time, bias, reference, levels, tone_in, tone_out = startup_record(cm_offset=-0.08)
    with pytest.raises(ValueError):
        measure.startup_time(time, bias, reference, levels, tone_in, tone_out, 1e-6, 0.005, 0.05)


def test_startup_time_refuses_a_steady_wrong_gain():
    time, bias, reference, levels, tone_in, tone_out = startup_record(gain=0.5)
    with pytest.raises(ValueError):
        measure.startup_time(time, bias, reference, levels, tone_in, tone_out, 1e-6, 0.005, 0.05)
    time, bias, reference, levels, tone_in, tone_out = startup_record(gain=1.1)
    assert measure.startup_time(time, bias, reference, levels, tone_in, tone_out, 1e-6, 0.005, 0.05) < 2e-6


def test_tone_gain_track_reads_a_known_gain():
    time = np.linspace(0.0, 5e-6, 5001)
    tone_in = np.sin(2 * np.pi * 1e6 * time)
    ends, gains = measure.tone_gain_track(time, tone_in, 0.5 * np.cos(2 * np.pi * 1e6 * time), 1e6)
    assert np.allclose(gains, 20 * np.log10(0.5), atol=1e-3)
    assert ends[-1] == pytest.approx(5e-6, abs=2e-8)
    assert np.all(np.diff(ends) == pytest.approx(0.5e-6))


def test_startup_command_reads_its_columns(tmp_path):
    time, bias, reference, levels, tone_in, tone_out = startup_record()
    columns = [bias[0], reference, *levels, tone_in, tone_out]
    path = tmp_path / "startup.txt"
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    assert measure.main(["startup", str(path), "--bias", "1", "--after", "1e-6", "--band", "0.005", "--level-band", "0.05"]) == 0
    assert measure.main(["startup", str(path), "--bias", "6", "--after", "1e-6", "--band", "0.005", "--level-band", "0.05"]) == 1
    assert measure.main(["startup", str(tmp_path / "absent.txt"), "--bias", "1", "--after", "1e-6", "--band", "0.005", "--level-band", "0.05"]) == 1


# Loop gain from two injections, and phase margin

LOOP_F = np.logspace(3, 9, 961)


def delayed_pole(gain, pole, delay, frequency=LOOP_F):
    """A one-pole loop with a pure delay, whose margin is known in closed form."""
    return gain / (1 + 1j * frequency / pole) * np.exp(-2j * np.pi * frequency * delay)


def delayed_pole_margin(gain, pole, delay):
    unity = pole * math.sqrt(gain**2 - 1)
    return 180 - math.degrees(math.atan(unity / pole)) - 360 * unity * delay, unity


def test_phase_margin_of_a_delayed_pole():
    margin, unity = measure.phase_margin(LOOP_F, delayed_pole(100, 1e5, 5e-9))
    expected, expected_unity = delayed_pole_margin(100, 1e5, 5e-9)
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_phase_margin_refuses_a_swapped_sign():
    with pytest.raises(ValueError):
        measure.phase_margin(LOOP_F, -delayed_pole(100, 1e5, 5e-9))


def test_phase_margin_refuses_a_loop_without_a_crossing():
    with pytest.raises(ValueError):
        measure.phase_margin(LOOP_F, delayed_pole(0.5, 1e5, 0))
    with pytest.raises(ValueError):
        measure.phase_margin(LOOP_F, delayed_pole(1e6, 1e4, 0))
    with pytest.raises(ValueError):
        measure.phase_margin(LOOP_F, np.full(LOOP_F.size, np.nan))


def test_loop_gain_of_a_driver_loaded_by_its_load():
    """A transconductance loop whose driver impedance is close to its load's.

    The driver's Norton current is -G v(load); its output impedance zs and the load zl
    both hang on the break, so the loop gain is G (zs || zl). The voltage injection
    alone reads G zs + zs/zl.
    """
    s = 2j * np.pi * LOOP_F
    transconductance = 0.02 / (1 + s / (2 * np.pi * 0.5e6))
    zs = 5e3 / (1 + s * 5e3 * 0.1e-12)
    zl = 1 / (s * 0.5e-12)
    tv = transconductance * zs + zs / zl
    ti = transconductance * zl + zl / zs
    loop = transconductance * zs * zl / (zs + zl)
    assert np.allclose(measure.loop_gain(tv, ti), loop, rtol=1e-9)
    margin, _ = measure.phase_margin(LOOP_F, measure.loop_gain(tv, ti))
    voltage_only, _ = measure.phase_margin(LOOP_F, tv)
    assert margin == pytest.approx(measure.phase_margin(LOOP_F, loop)[0], abs=1e-6)
    assert voltage_only - margin > 10


def write_loop(path, tv, ti):
    np.savetxt(path, np.column_stack([LOOP_F, tv.real, tv.imag, LOOP_F, ti.real, ti.imag]))
    return str(path)


def test_loop_command_prints_the_least_margin(tmp_path, capsys):
    """Two breaks read alone (ti so large that tv stands), in both orders."""
    huge = np.full(LOOP_F.size, 1e12 + 0j)
    wide = write_loop(tmp_path / "wide.txt", delayed_pole(100, 1e5, 2e-9), huge)
    narrow = write_loop(tmp_path / "narrow.txt", delayed_pole(100, 1e5, 6e-9), huge)
    expected = delayed_pole_margin(100, 1e5, 6e-9)[0]
    for files, names in (([wide, narrow], ["a", "b"]), ([narrow, wide], ["b", "a"])):
        assert measure.main(["loop", *files, "--names", *names]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.2)
        assert float(printed["pm_deg_b"]) == pytest.approx(expected, abs=0.2)
        assert float(printed["pm_deg_a"]) > float(printed["pm_deg_b"]) + 10


def test_loop_command_refuses_bad_input(tmp_path):
    good = write_loop(tmp_path / "good.txt", delayed_pole(100, 1e5, 2e-9), delayed_pole(100, 1e5, 2e-9))
    assert measure.main(["loop", good, "--names", "a"]) == 0
    assert measure.main(["loop", good, "--names", "a", "b"]) == 1
    assert measure.main(["loop", str(tmp_path / "absent.txt"), "--names", "a"]) == 1
    assert measure.main(["loop", str(CASES / "wrdata_garbled.txt"), "--names", "a"]) == 1
    assert measure.main(["loop", str(CASES / "wrdata_two_vectors.txt"), "--names", "a"]) == 1


def test_two_injection_stanza_reads_a_known_loop(tmp_path, capsys):
    """The injections and ratios that benches/cmfb.sp writes, on a loop of known margin."""
    deck = tmp_path / "loop.sp"
    deck.write_text((CASES / "loop_two_injections.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    assert measure.main(["loop", str(tmp_path / "loop_x.txt"), "--names", "x"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(53.74, abs=0.3)
    assert float(printed["unity_mhz_x"]) == pytest.approx(39.9, abs=0.5)

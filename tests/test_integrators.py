import numpy as np
import pytest

from panflf.integrators import effective_taus, main, read_complex_wrdata, report
from panflf.prototype import specified_prototype

CUTOFF = 10e6


def chain_nodes(frequency, tau, loss, lag):
    """Node voltages of the FLF chain for u = 1, each integrator exp(-j lag) / (s tau + loss)."""
    s = 2j * np.pi * frequency / (2 * np.pi * CUTOFF)
    inverse = [np.exp(1j * lag[index]) * (s * tau[index] + loss[index]) for index in range(5)]
    nodes = [np.ones_like(s)]
    for index in range(4, 0, -1):
        nodes.insert(0, nodes[0] * inverse[index])
    scale = inverse[0] * nodes[0] + sum(nodes)
    return [node / scale for node in nodes]


def write_wrdata(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_recovers_known_taus_loss_and_lag():
    frequency = np.array([2e6, 10e6])
    tau = np.array([0.9, 0.6, 1.4, 1.6, 3.5])
    loss = np.array([0.02, 0.004, 0.0, 0.0, 0.0])
    lag = np.array([0.0, 0.0, 0.003, 0.0, -0.002])
    taus = effective_taus(frequency, np.ones(2), chain_nodes(frequency, tau, loss, lag), CUTOFF)
    for index in range(5):
        assert taus[index][1].real == pytest.approx(tau[index] * np.cos(lag[index]) + loss[index] * np.sin(lag[index]), rel=1e-6)
    # loss phase at w = 1 is -loss / tau; a lag shows as a positive angle
    assert np.angle(taus[0][1]) == pytest.approx(-np.arctan(0.02 / 0.9), rel=1e-6)
    assert np.angle(taus[1][0]) == pytest.approx(-np.arctan(0.004 / (0.2 * 0.6)), rel=1e-6)
    assert np.angle(taus[2][1]) == pytest.approx(0.003, rel=1e-6)
    assert np.angle(taus[4][1]) == pytest.approx(-0.002, rel=1e-6)


def test_report_against_prototype(tmp_path):
    frequency = np.array([1e6, 10e6])
    nominal = np.array(specified_prototype().tau)
    tau = nominal * np.array([1.1, 1.0, 1.0, 1.0, 0.5])
    nodes = chain_nodes(frequency, tau, np.zeros(5), np.zeros(5))
    path = tmp_path / "taus.txt"
    write_wrdata(path, frequency, [np.ones(2, dtype=complex)] + nodes)
    found, vectors = read_complex_wrdata(path, 6)
    lines = report(found, effective_taus(found, vectors[0], vectors[1:], CUTOFF), 10e6)
    values = dict(line.split(" = ") for line in lines)
    assert float(values["tau_ratio_1"]) == pytest.approx(1.1, rel=1e-4)
    assert float(values["tau_ratio_5"]) == pytest.approx(0.5, rel=1e-4)
    assert abs(float(values["phase_mrad_3"])) < 1e-6


def test_wrong_count_of_nodes_fails():
    with pytest.raises(ValueError):
        effective_taus(np.array([1e6]), np.ones(1), [np.ones(1)] * 4, CUTOFF)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 1 0 1e6 x 0\n")
    assert main([str(garbled)]) == 1
    short = tmp_path / "short.txt"
    short.write_text("1e6 1 0 1e6 1 0\n")
    assert main([str(short)]) == 1
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert main([str(empty)]) == 1

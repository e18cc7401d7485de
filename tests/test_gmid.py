import numpy as np
import pytest

from panflf import gmid

DEVICE = "sky130_fd_pr__nfet_01v8_lvt"


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return gmid.build_table(DEVICE, tmp_path_factory.mktemp("gmid_run"), lengths=[1.0])


@pytest.fixture(scope="module")
def curve(table):
    return table.curve(1.0)


def value_at(curve, vgs):
    return float(np.interp(vgs, curve.vgs, curve.gm_id))


# Simulated curve

def test_gm_id_falls_with_vgs(curve):
    assert np.all(np.diff(curve.gm_id) < 0.0)


def test_weak_inversion(curve):
    assert 25.0 < value_at(curve, 0.2) < 35.0


def test_moderate_inversion(curve):
    window = (curve.id_w >= 3.0) & (curve.id_w <= 4.0)
    assert window.any()
    assert np.all((curve.gm_id[window] > 10.0) & (curve.gm_id[window] < 14.0))


def test_derived_columns(curve):
    assert curve.vstar == pytest.approx(2.0 / curve.gm_id)
    assert np.all(curve.gm_gds > 0.0)
    assert np.all(curve.cgg_w > 0.0)


# Lookup

def test_lookup_inverts(table, curve):
    density, gain = table.lookup(1.0, 11.0)
    order = np.argsort(curve.id_w)
    assert np.interp(density, curve.id_w[order], curve.gm_id[order]) == pytest.approx(11.0, rel=0.02)
    assert gain > 1.0


def test_csv_round_trip(table, tmp_path):
    gmid.write_csv(table, tmp_path)
    assert gmid.lookup(DEVICE, 1.0, 11.0, folder=tmp_path) == pytest.approx(table.lookup(1.0, 11.0), rel=1e-4)
    density, _ = table.lookup(1.0, 11.0)
    assert gmid.width_for(DEVICE, 1.0, 11.0, 20e-6, folder=tmp_path) == pytest.approx(20.0 / density, rel=1e-4)


def test_lookup_outside_range_raises(table):
    with pytest.raises(ValueError):
        table.lookup(1.0, 60.0)


def test_untabulated_length_raises(table):
    with pytest.raises(ValueError, match="L = 2"):
        table.lookup(2.0, 11.0)


# Failures

def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gmid.SimulationError, match="not on PATH"):
        gmid.build_table(DEVICE, tmp_path / "run", lengths=[1.0])


def test_unknown_device_raises(tmp_path):
    with pytest.raises(ValueError, match="unknown device"):
        gmid.build_table("sky130_fd_pr__nfet_09v9", tmp_path, lengths=[1.0])


def test_failed_run_raises(tmp_path):
    with pytest.raises(gmid.SimulationError, match="ngspice failed"):
        gmid.build_table(DEVICE, tmp_path, lengths=[1.0], corner="no_such_corner")


def test_run_without_rows_raises(tmp_path):
    # A stand-in ngspice that exits cleanly but writes an empty sweep.
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n: > sweep.txt\n")
    fake.chmod(0o755)
    with pytest.raises(gmid.SimulationError, match="no usable sweep"):
        gmid.build_table(DEVICE, tmp_path / "run", lengths=[1.0], ngspice=str(fake))

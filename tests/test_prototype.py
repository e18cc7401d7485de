from pathlib import Path

import numpy as np
import pytest

from panflf import prototype as proto

CASES = Path(__file__).parent / "cases"
GARBLED = [line for line in (CASES / "garbled_functions.txt").read_text().splitlines() if line.strip()]


@pytest.fixture(scope="module")
def elliptic():
    return proto.specified_prototype()


# Parsing

def test_parser_reads_specified_function():
    numerator, denominator = proto.parse_transfer_function(proto.SPECIFIED_FUNCTION)
    assert numerator == pytest.approx([1, 0, 0.5962, 0, 0.0758])
    assert denominator == pytest.approx([1, 3.501, 5.558, 7.953, 4.58, 3.949])


def test_parser_accepts_compact_form():
    text = "H(s) = (0.0758s^4+0.5962s^2+1)/(3.949s^5+4.58s^4+7.953s^3+5.558s^2+3.501s+1)"
    assert proto.parse_transfer_function(text) == proto.parse_transfer_function(proto.SPECIFIED_FUNCTION)


@pytest.mark.parametrize("text", ["", "   ", None])
def test_missing_function_raises(text):
    with pytest.raises(ValueError):
        proto.prototype_from_text(text)


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_function_raises(text):
    with pytest.raises(ValueError):
        proto.prototype_from_text(text)


# Synthesis

def test_time_constants(elliptic):
    assert elliptic.tau == pytest.approx([0.862, 0.576, 1.431, 1.588, 3.501], rel=0.01)


def test_weights(elliptic):
    assert elliptic.alpha[1] == pytest.approx(0.0166, rel=0.01)
    assert elliptic.alpha[3] == pytest.approx(0.107, rel=0.01)
    assert elliptic.alpha[5] == pytest.approx(1.0, rel=0.01)


# Prototype figures

def test_cutoff_ratio(elliptic):
    assert proto.cutoff_ratio(elliptic) == pytest.approx(1.0431, rel=0.001)


def test_transmission_zeros(elliptic):
    assert proto.transmission_zeros(elliptic) == pytest.approx([1.557, 2.333], rel=0.001)


def test_passband_ripple(elliptic):
    assert proto.passband_ripple_db(elliptic) == pytest.approx(0.58, abs=0.02)


def test_stopband_attenuation(elliptic):
    assert proto.stopband_attenuation_db(elliptic) == pytest.approx(50.6, abs=0.3)


# Capacitor table

def test_capacitor_table(elliptic):
    table = proto.capacitor_table(elliptic, transconductance=300e-6, cutoff=10e6)
    picofarads = [table[index] * 1e12 for index in range(1, 6)]
    assert picofarads == pytest.approx([4.12, 2.75, 6.83, 7.58, 16.72], rel=0.01)


def test_small_transconductance_raises(elliptic):
    # C2 = 0.576 G / (2 pi 10 MHz) falls under 1.5 pF below about 164 uS.
    with pytest.raises(ValueError, match="C2"):
        proto.capacitor_table(elliptic, transconductance=150e-6)


def test_weight_transconductances(elliptic):
    weights = proto.weight_transconductances(elliptic, 300e-6)
    assert weights[5] == pytest.approx(300e-6)
    assert weights[1] == pytest.approx(0.0166 * 300e-6, rel=0.01)


# Response of the integrator chain

def test_lossless_response_matches_function(elliptic):
    w = np.array([0.0, 0.3, 0.9, 1.0, 1.3, 1.557, 2.0, 5.0])
    assert elliptic.response(w) == pytest.approx(elliptic.ideal_response(w), abs=1e-12)


def test_loss_and_phase_change_response(elliptic):
    w = np.array([0.5, 1.0])
    ideal = elliptic.response(w)
    assert not np.allclose(elliptic.response(w, loss=0.01), ideal)
    assert not np.allclose(elliptic.response(w, phase=0.01), ideal)
    assert elliptic.response(w, loss=[0.0] * 5, phase=np.zeros((5, 2))) == pytest.approx(ideal)

import math

import numpy as np
import pytest

from meas.response import at_frequency, attenuation_db, f3db, passband_db, peaking_db, transimpedance
from meas.spice import SimulationError


def lowpass(freq, f0=8e6, q=1 / math.sqrt(2), gain=20e3):
    x = np.asarray(freq) / f0
    return gain / (1 - x**2 + 1j * x / q)


def sweep(start=10e3, stop=200e6, per_decade=50):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


# BUTTERWORTH AT 8 MHZ

def test_butterworth_cutoff():
    freq = sweep()
    assert f3db(freq, lowpass(freq)) == pytest.approx(8e6, rel=5e-4)


def test_butterworth_passband_and_peaking():
    freq = sweep()
    response = lowpass(freq)
    assert passband_db(freq, response) == pytest.approx(20 * math.log10(20e3), abs=1e-3)
    assert peaking_db(freq, response) == 0.0


def test_gain_scales_passband_only():
    freq = sweep()
    assert passband_db(freq, lowpass(freq, gain=40e3)) == pytest.approx(92.041, abs=1e-3)
    assert f3db(freq, lowpass(freq, gain=40e3)) == pytest.approx(8e6, rel=5e-4)


def test_inverted_response_reads_the_same():
    freq = sweep()
    assert f3db(freq, -lowpass(freq)) == pytest.approx(f3db(freq, lowpass(freq)), rel=1e-12)


def test_cutoff_follows_f0():
    freq = sweep()
    assert f3db(freq, lowpass(freq, f0=4e6)) == pytest.approx(4e6, rel=5e-4)


# PEAKED RESPONSE

def test_q_of_one():
    freq = sweep(per_decade=200)
    response = lowpass(freq, q=1.0)
    assert peaking_db(freq, response) == pytest.approx(1.2494, abs=0.005)

    # relative to the passband, not to the peak: x^4 - x^2 - 1 = 0
    expected = 8e6 * math.sqrt((1 + math.sqrt(5)) / 2)
    assert f3db(freq, response) == pytest.approx(expected, rel=5e-4)


# TRANSIMPEDANCE AT ONE FREQUENCY

def test_transimpedance_at_cutoff_and_passband():
    freq = sweep()
    response = lowpass(freq)
    assert transimpedance(freq, response, 8e6) == pytest.approx(20e3 / math.sqrt(2), rel=1e-3)
    assert transimpedance(freq, response, 100e3) == pytest.approx(20e3, rel=1e-3)
    assert transimpedance(freq, response, 32e6) == pytest.approx(20e3 / math.sqrt(1 + 4**4), rel=2e-3)


def test_at_frequency_between_points():
    freq = np.array([1e5, 1e6, 1e7])
    density = np.array([1e-12, 2e-12, 4e-12])
    assert at_frequency(freq, density, 1e6) == pytest.approx(2e-12, rel=1e-12)
    assert at_frequency(freq, density, math.sqrt(1e6 * 1e7)) == pytest.approx(math.sqrt(8) * 1e-12, rel=1e-9)


def test_at_frequency_outside_the_sweep():
    freq = np.array([1e5, 1e6, 1e7])
    with pytest.raises(SimulationError):
        at_frequency(freq, np.ones(3), 2e7)
    with pytest.raises(SimulationError):
        at_frequency(freq, np.ones(3), 5e4)


# ATTENUATION AT TWICE THE CUTOFF

def test_attenuation_of_second_and_fourth_order():
    # a Butterworth of order n is 10 log(1 + 2^(2n)) down at twice its cutoff
    freq = sweep(per_decade=200)
    second = lowpass(freq)
    fourth = lowpass(freq, q=0.5412) * lowpass(freq, q=1.3066) / 20e3
    assert attenuation_db(freq, second, 16e6) == pytest.approx(10 * math.log10(17), abs=0.01)
    assert attenuation_db(freq, fourth, 16e6) == pytest.approx(10 * math.log10(257), abs=0.02)
    assert attenuation_db(freq, second, 1e6) == pytest.approx(0, abs=0.01)


def test_attenuation_outside_the_sweep():
    freq = sweep(stop=20e6)
    with pytest.raises(SimulationError):
        attenuation_db(freq, lowpass(freq), 32e6)


# BAD INPUT

def test_no_cutoff_inside_the_sweep():
    freq = sweep(stop=5e6)
    with pytest.raises(SimulationError, match="3 dB"):
        f3db(freq, lowpass(freq))


def test_non_finite_response():
    freq = sweep()
    response = lowpass(freq)
    response[10] = np.nan
    for figure in (f3db, passband_db, peaking_db):
        with pytest.raises(SimulationError):
            figure(freq, response)


def test_unsorted_or_mismatched_sweep():
    freq = sweep()
    response = lowpass(freq)
    with pytest.raises(SimulationError):
        f3db(freq[::-1], response[::-1])
    with pytest.raises(SimulationError):
        f3db(freq[:-1], response)

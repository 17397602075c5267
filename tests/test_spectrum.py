import math

import numpy as np
import pytest

from meas.spectrum import amplitudes, hd3_dbc
from meas.spice import SimulationError


def uneven_time(stop, largest_step=0.5e-9, seed=1):
    """Time points with random steps, as a simulator with a step limit writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05, 1.0, int(2.2 * stop / largest_step)) * largest_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


# HARMONICS

def test_third_harmonic_at_minus_60():
    time = uneven_time(7e-6)
    value = 0.2 + tone(time, 0.4, 1e6) + tone(time, 0.4e-3, 3e6, phase=0.7)
    assert hd3_dbc(time, value, 1e6, 5) == pytest.approx(-60.0, abs=0.05)


def test_fundamental_amplitude():
    time = uneven_time(7e-6)
    value = tone(time, 0.2, 1e6, phase=1.1) + tone(time, 0.02, 2e6)
    first, second = amplitudes(time, value, 1e6, 5, [1e6, 2e6])
    assert first == pytest.approx(0.2, rel=1e-4)
    assert second == pytest.approx(0.02, rel=1e-3)


def test_start_of_record_is_ignored():
    time = uneven_time(7e-6)
    settling = np.where(time < 1.9e-6, 5 * np.exp(-time / 0.3e-6), 0.0)
    value = settling + tone(time, 0.4, 1e6) + tone(time, 4e-5, 3e6)
    assert hd3_dbc(time, value, 1e6, 5) == pytest.approx(-80.0, abs=0.1)


def test_larger_harmonic_reads_positive():
    time = uneven_time(7e-6)
    value = tone(time, 0.1, 1e6) + tone(time, 0.2, 3e6)
    assert hd3_dbc(time, value, 1e6, 5) == pytest.approx(6.02, abs=0.01)


# TWO TONES

def test_two_tones_on_bins():
    time = uneven_time(8e-6)
    value = tone(time, 0.2, 1e6) + tone(time, 0.01, 32e6, phase=0.3)
    passed, stopped = amplitudes(time, value, 1e6, 5, [1e6, 32e6])
    assert 20 * math.log10(passed / stopped) == pytest.approx(26.02, abs=0.02)


# BAD INPUT

def test_record_shorter_than_window():
    time = uneven_time(4e-6)
    with pytest.raises(SimulationError, match="shorter"):
        hd3_dbc(time, tone(time, 1.0, 1e6), 1e6, 5)


def test_tone_off_bin():
    time = uneven_time(7e-6)
    with pytest.raises(SimulationError, match="bin"):
        amplitudes(time, tone(time, 1.0, 1e6), 1e6, 5, [1.5e6])


def test_tone_above_resampled_band():
    time = uneven_time(7e-6)
    with pytest.raises(SimulationError):
        amplitudes(time, tone(time, 1.0, 1e6), 1e6, 5, [1e9], points=1024)


def test_garbled_record():
    time = uneven_time(7e-6)
    value = tone(time, 1.0, 1e6)
    value[100] = np.nan
    with pytest.raises(SimulationError):
        hd3_dbc(time, value, 1e6, 5)
    with pytest.raises(SimulationError):
        hd3_dbc(time[::-1], tone(time, 1.0, 1e6), 1e6, 5)
    with pytest.raises(SimulationError):
        hd3_dbc(time[:-1], tone(time, 1.0, 1e6), 1e6, 5)

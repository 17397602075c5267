import math

import numpy as np
import pytest

from meas.fit import InputNoise, SecondOrder, fit_input_noise, fit_second_order
from meas.response import f3db
from meas.spice import SimulationError


def lowpass(freq, f0=8e6, q=0.72, gain=20e3, extra_pole=None):
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    response = gain * w0**2 / (s**2 + s * w0 / q + w0**2)
    if extra_pole:
        response = response / (1 + s / (2 * math.pi * extra_pole))
    return response


def sweep(start=100e3, stop=50e6, per_decade=100):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


# KNOWN RESPONSES

def test_known_response_comes_back():
    fit = fit_second_order(sweep(), lowpass(sweep()))
    assert fit.gain == pytest.approx(20e3, rel=1e-9)
    assert fit.f0 == pytest.approx(8e6, rel=1e-9)
    assert fit.q == pytest.approx(0.72, rel=1e-9)
    assert fit.rms_db < 1e-9


def test_far_guess_settles():
    fit = fit_second_order(sweep(), lowpass(sweep(), f0=12e6, q=0.6), guess=5e6)
    assert (fit.f0, fit.q) == (pytest.approx(12e6, rel=1e-9), pytest.approx(0.6, rel=1e-9))


def test_coarse_search_sweep():
    freq = sweep(10e3, 200e6, 50)
    fit = fit_second_order(freq, lowpass(freq, f0=6e6, q=0.7))
    assert (fit.f0, fit.q) == (pytest.approx(6e6, rel=1e-9), pytest.approx(0.7, rel=1e-9))


def test_extra_pole_keeps_the_cutoff():
    # An OTA pole at 200 MHz moves the -90 deg point by about 2%, but the
    # magnitude fit keeps the -3 dB frequency.
    freq = sweep()
    response = lowpass(freq, extra_pole=200e6)
    fit = fit_second_order(freq, response)
    assert fit.f3db() == pytest.approx(f3db(freq, response), rel=1e-3)


def test_fitted_cutoff_formula():
    assert SecondOrder(1, 8e6, 1 / math.sqrt(2)).f3db() == pytest.approx(8e6, rel=1e-12)
    freq = sweep()
    assert SecondOrder(1, 8e6, 0.9).f3db() == pytest.approx(f3db(freq, lowpass(freq, q=0.9)), rel=1e-3)


# WRONG PARAMETERS ARE SEEN

def test_doubled_q_is_seen():
    freq = sweep()
    fit = fit_second_order(freq, lowpass(freq, q=1.44))
    assert fit.q == pytest.approx(1.44, rel=1e-6)
    nominal = SecondOrder(20e3, 8e6, 0.72)
    assert abs(nominal.f3db() / fit.f3db() - 1) > 0.03


def test_f0_given_as_angular_frequency_is_seen():
    freq = sweep()
    fit = fit_second_order(freq, lowpass(freq))
    slipped = SecondOrder(fit.gain, 2 * math.pi * fit.f0, fit.q)
    assert abs(slipped.f3db() / f3db(freq, lowpass(freq)) - 1) > 0.03


def test_swapped_gain_and_f0_is_seen():
    freq = sweep(1e3, 50e6)
    fit = fit_second_order(freq, lowpass(freq, gain=8e6, f0=20e3))
    assert fit.gain == pytest.approx(8e6, rel=1e-9)
    assert fit.f0 == pytest.approx(20e3, rel=1e-9)


def test_swapped_noise_terms_are_seen():
    conductance, capacitance = 1 / 20e3, 8e-12
    true = InputNoise(current=1e-12, voltage=10e-9)
    points = [(f, true.density(f, conductance, capacitance)) for f in (1e6, 8e6)]
    fitted = fit_input_noise(points, conductance, capacitance)
    assert fitted.current == pytest.approx(1e-12, rel=1e-9)
    assert fitted.voltage == pytest.approx(10e-9, rel=1e-9)

    swapped = InputNoise(current=fitted.voltage, voltage=fitted.current)
    assert swapped.density(1e6, conductance, capacitance) > 100 * points[0][1]


# BAD INPUT FAILS

def test_too_few_points_in_band():
    freq = sweep(100e3, 50e6, 5)
    with pytest.raises(SimulationError, match="fewer than"):
        fit_second_order(freq, lowpass(freq))


def test_not_a_lowpass():
    freq = sweep()
    highpass = lowpass(freq) * (freq / 8e6) ** 2
    with pytest.raises(SimulationError):
        fit_second_order(freq, highpass, guess=8e6)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "zero"])
def test_garbled_response(garble):
    freq = sweep()
    response = lowpass(freq)
    if garble == "nan":
        response[40] = np.nan
    elif garble == "short":
        freq = freq[:-1]
    elif garble == "falling":
        freq = freq[::-1]
    elif garble == "zero":
        response[10] = 0
    with pytest.raises(SimulationError):
        fit_second_order(freq, response)


def test_empty_response():
    with pytest.raises(SimulationError):
        fit_second_order([], [])


@pytest.mark.parametrize("points", [
    [(1e6, 1e-12)],
    [(1e6, 1e-12), (1e6, 2e-12)],
    [(1e6, 2e-12), (8e6, 1e-12)],
    [(1e6, math.nan), (8e6, 2e-12)],
    [(1e6, "1e-12"), (8e6, 2e-12)],
    [(1e6, 1e-12), (8e6, 1e-9)],
])
def test_bad_noise_points(points):
    with pytest.raises(SimulationError):
        fit_input_noise(points, 1 / 20e3, 8e-12)

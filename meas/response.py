import math

import numpy as np

from meas.spice import SimulationError

HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))


def _checked(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise SimulationError("frequency and response differ in shape")
    if len(freq) < 2:
        raise SimulationError("a response needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise SimulationError("non-finite value in the response")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise SimulationError("frequencies must be positive and rising")
    if np.any(response == 0):
        raise SimulationError("zero magnitude in the response")
    return freq, response


def magnitude_db(response):
    return 20 * np.log10(np.abs(response))


def passband_db(freq, response):
    """Level at the lowest frequency of the sweep, in dB of the response's unit."""
    freq, response = _checked(freq, response)
    return float(magnitude_db(response)[0])


def peaking_db(freq, response):
    freq, response = _checked(freq, response)
    level = magnitude_db(response)
    return max(0.0, float(level.max() - level[0]))


def f3db(freq, response):
    """Half-power frequency below the peak, relative to the passband level."""
    freq, response = _checked(freq, response)
    level = magnitude_db(response)
    target = level[0] + HALF_POWER_DB
    peak = int(np.argmax(level))

    below = np.nonzero(level[peak:] < target)[0]
    if len(below) == 0:
        raise SimulationError(f"the response stays within 3 dB of the passband up to {freq[-1]:.4g} Hz")
    after = peak + int(below[0])
    before = after - 1

    # interpolate dB on log frequency
    span = level[after] - level[before]
    fraction = (target - level[before]) / span
    log_f = math.log(freq[before]) + fraction * (math.log(freq[after]) - math.log(freq[before]))
    return math.exp(log_f)


def at_frequency(freq, values, frequency):
    """Interpolate a positive quantity (magnitude, noise density) on log-log axes."""
    freq = np.asarray(freq, dtype=float)
    values = np.abs(np.asarray(values))
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
        raise SimulationError("frequency and values differ in shape or are too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise SimulationError("non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise SimulationError("frequencies must be positive and rising")
    if np.any(values <= 0):
        raise SimulationError("zero value cannot be interpolated on a log axis")

    # allow for the last digit of a frequency that ngspice computed
    tolerance = 1e-9 * frequency
    if not freq[0] - tolerance <= frequency <= freq[-1] + tolerance:
        raise SimulationError(f"{frequency:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    frequency = min(max(frequency, freq[0]), freq[-1])
    return float(np.exp(np.interp(math.log(frequency), np.log(freq), np.log(values))))


def attenuation_db(freq, response, frequency):
    """Level at one frequency below the passband level, in dB, positive for a filter's stopband."""
    freq, response = _checked(freq, response)
    return float(magnitude_db(response)[0] - 20 * math.log10(at_frequency(freq, response, frequency)))


def transimpedance(freq, response, frequency):
    """Magnitude of the response at one frequency, in Ohm for a response in Ohm."""
    freq, response = _checked(freq, response)
    return at_frequency(freq, response, frequency)

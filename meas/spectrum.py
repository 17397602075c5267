import math

import numpy as np

from meas.spice import SimulationError

BIN_TOLERANCE = 1e-6


def window(time, value, fundamental, periods, points):
    """Resample the last whole periods of a transient record onto a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SimulationError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SimulationError("non-finite value in the transient record")
    if np.any(np.diff(time) < 0):
        raise SimulationError("time steps go backwards")
    if periods < 1 or int(periods) != periods:
        raise SimulationError(f"the window must hold a whole number of periods, not {periods}")
    if fundamental <= 0:
        raise SimulationError("the fundamental must be positive")

    length = periods / fundamental
    start = time[-1] - length
    if start < time[0] - 1e-9 * length:
        raise SimulationError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than the {length:.4g} s window")

    # the window is periodic, so its end point is left out
    grid = start + np.arange(points) * (length / points)
    return np.interp(grid, time, value)


def amplitudes(time, value, fundamental, periods, frequencies, points=16384):
    """Peak amplitudes of the given tones over the last whole periods of the record."""
    samples = window(time, value, fundamental, periods, points)
    spectrum = np.fft.rfft(samples) / points
    length = periods / fundamental

    result = []
    for frequency in frequencies:
        position = frequency * length
        index = round(position)
        if abs(position - index) > BIN_TOLERANCE * max(1.0, position):
            raise SimulationError(f"{frequency:.6g} Hz is not on a bin of the {length:.4g} s window")
        if index < 1 or 2 * index >= points:
            raise SimulationError(f"{frequency:.6g} Hz is outside the resampled band")
        result.append(2 * abs(spectrum[index]))
    return np.array(result)


def harmonic_dbc(time, value, fundamental, periods, order, points=16384):
    first, harmonic = amplitudes(time, value, fundamental, periods,
                                 [fundamental, order * fundamental], points)
    if first == 0:
        raise SimulationError("no fundamental in the record")
    if harmonic == 0:
        raise SimulationError(f"harmonic {order} is exactly zero")
    return 20 * math.log10(harmonic / first)


def hd3_dbc(time, value, fundamental, periods, points=16384):
    return harmonic_dbc(time, value, fundamental, periods, 3, points)

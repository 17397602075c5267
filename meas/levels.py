"""Averages, peak levels and terminal stress from transient records."""
import math

import numpy as np

from meas.spice import SimulationError


def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or len(time) < 2 or any(wave.shape != time.shape for wave in waves):
        raise SimulationError("a level needs equal-length time and value vectors")
    if not all(np.all(np.isfinite(x)) for x in (time, *waves)):
        raise SimulationError("a record holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise SimulationError("a record goes back in time")
    return time, waves


def average(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoidal rule."""
    time, (value,) = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def highest(time, waves, start, stop):
    """Name and value of the wave with the largest magnitude between start and stop."""
    if not waves:
        raise SimulationError("no waves to compare")
    names = list(waves)
    time, values = _checked(time, *(waves[name] for name in names))
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise SimulationError(f"no point between {start:g} and {stop:g} s")
    peaks = {name: float(np.max(np.abs(value[inside]))) for name, value in zip(names, values)}
    name = max(peaks, key=lambda key: peaks[key])
    return name, peaks[name]


def largest_difference(time, terminals, pairs):
    """Largest voltage between two named terminals over the record, and that pair."""
    if not pairs:
        raise SimulationError("no terminal pairs to compare")
    missing = sorted({name for pair in pairs for name in pair} - set(terminals))
    if missing:
        raise SimulationError(f"no record of terminal {', '.join(missing)}")
    names = list(terminals)
    _, values = _checked(time, *(terminals[name] for name in names))
    values = dict(zip(names, values))
    worst, where = -math.inf, None
    for first, second in pairs:
        value = float(np.max(np.abs(values[first] - values[second])))
        if value > worst:
            worst, where = value, (first, second)
    return worst, where

"""Averages, peak levels and terminal stress from transient records."""
import math

import numpy as np

from meas.spice import SimulationError, checked_record


def average(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoidal rule."""
    time, (value,) = checked_record(time, (value,), "a level")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def highest(time, waves, start, stop):
    """Name and value of the wave with the largest magnitude between start and stop."""
    if not waves:
        raise SimulationError("no waves to compare")
    names = list(waves)
    time, values = checked_record(time, [waves[name] for name in names], "a level")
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
    _, values = checked_record(time, [terminals[name] for name in names], "a level")
    values = dict(zip(names, values))
    worst, where = -math.inf, None
    for first, second in pairs:
        value = float(np.max(np.abs(values[first] - values[second])))
        if value > worst:
            worst, where = value, (first, second)
    return worst, where


def glitch(time, value, start, stop, window):
    """Signed excursion of largest magnitude between start and stop from the average of
    value over the window that ends at start."""
    time, (value,) = checked_record(time, (value,), "a glitch")
    if not window > 0 or time[0] > start - window or time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"record spans {time[0]:.3g} to {time[-1]:.3g} s, not "
                              f"{start - window:.3g} to {stop:.3g} s")
    reference = average(time, value, start - window, start)
    inside = (time >= start) & (time <= stop)
    excursion = value[inside] - reference
    return float(excursion[np.argmax(np.abs(excursion))])


def largest(values):
    """Case and value of the largest magnitude in a {case: value} mapping."""
    if not values:
        raise SimulationError("no values to compare")
    for case, value in values.items():
        if not math.isfinite(value):
            raise SimulationError(f"value of {case} is {value}")
    case = max(values, key=lambda name: abs(values[name]))
    return case, values[case]


def at_most(value, bound):
    """Whether value is at most bound, both finite numbers."""
    if not (math.isfinite(value) and math.isfinite(bound)):
        raise SimulationError(f"cannot compare {value} with {bound}")
    return value <= bound

import math
from dataclasses import dataclass

import numpy as np

from meas.spice import SimulationError

FREQUENCIES_MHZ = (2, 5)


def figure_names():
    """The matching bench's figures: the shared code, then phase and gain at each frequency."""
    names = ["code"]
    for mhz in FREQUENCIES_MHZ:
        names += [f"phase_{mhz}mhz_deg", f"gain_{mhz}mhz_db"]
    return names


def _checked(freq, first, second):
    freq = np.asarray(freq, dtype=float)
    first = np.asarray(first)
    second = np.asarray(second)
    if freq.ndim != 1 or freq.shape != first.shape or freq.shape != second.shape or len(freq) < 1:
        raise SimulationError("frequency and the two responses differ in shape")
    if not all(np.all(np.isfinite(values)) for values in (freq, first, second)):
        raise SimulationError("non-finite value in a response")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise SimulationError("frequencies must be positive and rising")
    if np.any(first == 0) or np.any(second == 0):
        raise SimulationError("zero magnitude in a response")
    return freq, first, second


def point(freq, frequency):
    """Index of the sweep point at frequency; a frequency between points fails."""
    # allow for the last digit of a frequency that ngspice computed
    found = np.nonzero(np.abs(np.asarray(freq, dtype=float) - frequency) <= 1e-9 * frequency)[0]
    if len(found) != 1:
        raise SimulationError(f"the sweep has no point at {frequency:.6g} Hz")
    return int(found[0])


def wrapped_deg(phase):
    """A phase in degrees, wrapped into (-180, 180]."""
    phase = math.fmod(phase, 360.0)
    if phase <= -180:
        phase += 360
    elif phase > 180:
        phase -= 360
    return phase


def difference(freq, first, second, frequency):
    """Phase in degrees and gain in dB of the second response against the first, at frequency."""
    freq, first, second = _checked(freq, first, second)
    index = point(freq, frequency)
    ratio = complex(second[index] / first[index])
    return wrapped_deg(math.degrees(math.atan2(ratio.imag, ratio.real))), 20 * math.log10(abs(ratio))


# STATISTICS OVER SEEDS

@dataclass
class Spread:
    count: int
    mean: float
    sigma: float  # sample standard deviation
    largest: float  # the value farthest from zero, with its sign
    largest_seed: int


def spread(values):
    """Spread of {seed: value} over at least two seeds."""
    if len(values) < 2:
        raise SimulationError(f"a spread needs at least two seeds, got {len(values)}")
    seeds = sorted(values)
    try:
        numbers = np.array([values[seed] for seed in seeds], dtype=float)
    except (TypeError, ValueError):
        raise SimulationError("a value among the seeds is not a number")
    if not np.all(np.isfinite(numbers)):
        raise SimulationError("non-finite value among the seeds")
    farthest = int(np.argmax(np.abs(numbers)))
    return Spread(count=len(numbers), mean=float(numbers.mean()), sigma=float(numbers.std(ddof=1)),
                  largest=float(numbers[farthest]), largest_seed=seeds[farthest])

import math

import numpy as np

from meas.levels import average
from meas.spice import SimulationError, checked_record, read_table, real_vectors

CM_TOLERANCE = 0.05
DIFF_TOLERANCE = 0.02
CM_FRACTION = 0.33
UNSETTLED_US = 1000.0


def settle_time(time, v1p, v1n, outp, outn, vdd, start, stop,
                cm_tolerance=CM_TOLERANCE, diff_tolerance=DIFF_TOLERANCE):
    """Seconds from start until both OTAs' outputs stay settled to the end of the record.

    Settled means each OTA's output common mode within cm_tolerance of 0.33 vdd and its
    differential output within diff_tolerance of zero, both in volts. A common mode held
    anywhere else, such as at vdd by a latched filter, never settles, and math.inf is
    returned. The record must reach stop, and the instant is interpolated between the last
    sample out of tolerance and the next.
    """
    time, waves = checked_record(time, (v1p, v1n, outp, outn), "settling")
    if not all(math.isfinite(tolerance) and tolerance > 0 for tolerance in (cm_tolerance, diff_tolerance)):
        raise SimulationError(f"settling tolerances must be positive, not {cm_tolerance} and {diff_tolerance}")
    if time[-1] < stop * (1 - 1e-9) or time[0] > start:
        raise SimulationError(f"record spans {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")

    # CONDITIONS
    v1p, v1n, outp, outn = waves
    target = CM_FRACTION * vdd
    checks = [
        ((v1p + v1n) / 2, target, cm_tolerance),
        ((outp + outn) / 2, target, cm_tolerance),
        (v1p - v1n, 0.0, diff_tolerance),
        (outp - outn, 0.0, diff_tolerance),
    ]
    bad = np.zeros(len(time), dtype=bool)
    for wave, centre, tolerance in checks:
        bad |= np.abs(wave - centre) > tolerance
    bad &= time >= start

    # LAST EXCURSION
    if not bad.any():
        return 0.0
    k = np.flatnonzero(bad)[-1]
    if k == len(time) - 1:
        return math.inf
    instant = time[k]
    for wave, centre, tolerance in checks:
        if abs(wave[k] - centre) > tolerance:
            edge = centre + math.copysign(tolerance, wave[k] - centre)
            fraction = (wave[k] - edge) / (wave[k] - wave[k + 1])
            instant = max(instant, time[k] + fraction * (time[k + 1] - time[k]))
    return max(instant - start, 0.0)


RECORD_VECTORS = ("time", "v(xdut.v1p)", "v(xdut.v1n)", "v(outp)", "v(outn)")


def read_record(path):
    """Time and the four output voltages that the startup bench writes."""
    return real_vectors(read_table(path), RECORD_VECTORS, path)


def worst(times):
    """Case and settling time of the slowest case in a {case: seconds} mapping."""
    if not times:
        raise SimulationError("no settling times to compare")
    for case, value in times.items():
        if math.isnan(value) or value < 0:
            raise SimulationError(f"settling time of {case} is {value}")
    case = max(times, key=lambda name: times[name])
    return case, times[case]


def microseconds(seconds):
    """Settling time for printing, with an unsettled case shown as UNSETTLED_US."""
    return seconds * 1e6 if math.isfinite(seconds) else UNSETTLED_US


def settle_to_final(time, value, start, stop, tolerance, window):
    """Seconds from start until value stays within tolerance of its final level, the average
    over the window that ends at stop.

    A value that leaves the band inside that window has no final level yet, and math.inf is
    returned. The instant is interpolated as in settle_time.
    """
    time, (value,) = checked_record(time, (value,), "settling")
    if not (math.isfinite(tolerance) and tolerance > 0 and window > 0):
        raise SimulationError(f"settling needs a positive tolerance and window, not {tolerance} and {window}")
    if time[-1] < stop * (1 - 1e-9) or time[0] > start or stop - window < start:
        raise SimulationError(f"record spans {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} "
                              f"to {stop:.3g} s with a {window:.3g} s final window")
    final = average(time, value, stop - window, stop)

    # LAST EXCURSION
    inside = (time >= start) & (time <= stop)
    bad = inside & (np.abs(value - final) > tolerance)
    if not bad.any():
        return 0.0
    k = np.flatnonzero(bad)[-1]
    if time[k] >= stop - window or k == len(time) - 1:
        return math.inf
    edge = final + math.copysign(tolerance, value[k] - final)
    fraction = (value[k] - edge) / (value[k] - value[k + 1])
    return max(time[k] + fraction * (time[k + 1] - time[k]) - start, 0.0)

import numpy as np

from meas.spice import SimulationError, read_table


class LoopError(ValueError):
    pass


def loop_gain(v_drive, v_load, i_probe, i_injected):
    """Loop gain T from a voltage-injection run and a current-injection run at one break.

    The break is a 0 V source written `V... load drive`, so i_probe is ngspice's current
    into the load side of it. v_drive and v_load come from the run that drives that source,
    i_probe from the run that injects i_injected into the load side. This is Middlebrook's
    combination of the two return ratios, which is exact for a break with any source and
    load impedances: T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    v_drive, v_load, i_probe = (np.asarray(x, dtype=complex) for x in (v_drive, v_load, i_probe))
    i_drive = -i_probe
    i_load = i_drive + i_injected
    return_v = -v_drive / v_load

    # Ti = -i_drive / i_load is multiplied out because i_load is zero into an ideal gate
    return (-return_v * i_drive - i_load) / (return_v * i_load - i_drive + 2 * i_load)


def voltage_loop_gain(v_drive, v_load):
    """Plain voltage-injection return ratio, exact only when the load impedance is much the higher."""
    return -np.asarray(v_drive, dtype=complex) / np.asarray(v_load, dtype=complex)


def margin(freq, gain):
    """Unity-gain frequency and phase margin in degrees of the loop gain T(f).

    The margin is 180 deg plus the phase where |T| falls through 1, interpolated in log
    frequency and wrapped into (-180, 180]. The wrap matters for a loop whose sign is
    positive at DC (phase 180 deg there), as a common-mode loop is when an outer path is
    stronger than it with the loop broken. Its open-loop system then has a right-half-plane
    pole, and the margin is still the angle between T and -1 at the crossing. When |T|
    crosses 1 more than once, the last crossing going down is taken. A sweep in which |T|
    never falls through 1, or that ends with |T| above 1, raises LoopError.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise LoopError("frequency and loop gain must be equal-length vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise LoopError("loop gain is exactly zero: the injection did not reach the loop")

    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    down = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if len(down) == 0:
        raise LoopError("|T| never falls through 1 in the sweep")
    if level[-1] >= 0:
        raise LoopError("|T| ends the sweep above 1")

    k = down[-1]
    fraction = level[k] / (level[k] - level[k + 1])
    log_f = np.log10(freq)
    unity = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    phase_margin = (180.0 + phase_unity) % 360.0
    if phase_margin > 180.0:
        phase_margin -= 360.0
    return unity, phase_margin


def worst(margins):
    """Key and value of the smallest phase margin in a {key: degrees} mapping."""
    if not margins:
        raise LoopError("no phase margins to compare")
    key = min(margins, key=lambda name: margins[name])
    if not np.isfinite(margins[key]):
        raise LoopError(f"phase margin of {key} is not finite")
    return key, margins[key]


def read_break(path, drive, load, probe, signs):
    """Frequency and the combined drive voltage, load voltage and probe current of one run.

    drive, load and probe name one wrdata vector for each half of the break, and each half
    is weighted by its sign (+1, -1 for a differential break) and the halves averaged.
    """
    table = read_table(path)
    for name in ("frequency", *drive, *load, *probe):
        if name not in table:
            raise SimulationError(f"{path}: no vector {name}")

    def combine(names):
        return sum(sign * table[name] for sign, name in zip(signs, names)) / len(signs)

    freq = np.real(table["frequency"])
    return freq, combine(drive), combine(load), combine(probe)

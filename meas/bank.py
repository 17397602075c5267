"""Capacitance of a capacitor bank's side from its AC current, and the code ratio's error."""
import math

from meas.spice import SimulationError


def capacitance_pf(current, frequency, amplitude=1.0):
    """Top-to-bottom capacitance in pF from the complex current into the held bottom node."""
    if not (frequency > 0 and amplitude > 0):
        raise SimulationError(f"frequency {frequency} and amplitude {amplitude} must be positive")
    value = complex(current).imag / (2 * math.pi * frequency * amplitude) * 1e12
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"capacitance {value} pF is not a positive number")
    return value


def ratio_error_pct(drawn, schematic, low=0, high=7):
    """Worst side's error of the high-code to low-code ratio, drawn against schematic.

    drawn and schematic map each side to {code: pF}.
    """
    if not drawn or set(drawn) != set(schematic):
        raise SimulationError(f"sides differ: drawn {sorted(drawn)}, schematic {sorted(schematic)}")
    worst = 0.0
    for side in drawn:
        try:
            ratio = drawn[side][high] / drawn[side][low]
            reference = schematic[side][high] / schematic[side][low]
        except KeyError as missing:
            raise SimulationError(f"side {side} has no code {missing}")
        worst = max(worst, abs(ratio / reference - 1) * 100)
    return worst

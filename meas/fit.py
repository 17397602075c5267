"""Second-order low-pass and input-noise fits for the biquad's model."""
import math
from dataclasses import dataclass

import numpy as np

from meas.response import _checked, f3db
from meas.spice import SimulationError

WINDOW = (0.3, 1.5)  # fit band, in units of f0
LEAST_POINTS = 8


@dataclass(frozen=True)
class SecondOrder:
    gain: float  # passband magnitude, in the response's unit
    f0: float    # Hz
    q: float
    rms_db: float = 0.0  # fit residual over the window

    def magnitude(self, freq):
        x = np.asarray(freq, dtype=float) / self.f0
        return self.gain / np.sqrt((1 - x**2) ** 2 + (x / self.q) ** 2)

    def f3db(self):
        """Half-power frequency of the fitted response, relative to its DC gain."""
        a = 1 - 1 / (2 * self.q**2)
        return self.f0 * math.sqrt(a + math.sqrt(a * a + 1))


def fit_second_order(freq, response, window=WINDOW, guess=None):
    """Gain, f0 and Q fitted to the magnitude between window[0] f0 and window[1] f0.

    1/|H|^2 of a second-order low-pass is a0 + a1 f^2 + a2 f^4, so the fit is
    linear, with each point weighted by its own level to keep the error relative.
    The phase is never used, because the OTA loops move it near f0.
    """
    freq, response = _checked(freq, response)
    magnitude = np.abs(response)
    f0 = guess if guess is not None else f3db(freq, response)
    if not (math.isfinite(f0) and f0 > 0):
        raise SimulationError(f"no starting f0: {f0!r}")

    for _ in range(20):
        inside = (freq >= window[0] * f0) & (freq <= window[1] * f0)
        if np.count_nonzero(inside) < LEAST_POINTS:
            raise SimulationError(f"fewer than {LEAST_POINTS} points between {window[0]} and {window[1]} f0"
                                  f" (f0 {f0:.4g} Hz)")
        level = 1 / magnitude[inside] ** 2
        square = (freq[inside] / f0) ** 2
        rows = np.column_stack([np.ones_like(square), square, square**2]) / level[:, None]
        (a0, a1, a2), *_ = np.linalg.lstsq(rows, np.ones_like(square), rcond=None)

        if not (a0 > 0 and a2 > 0):
            raise SimulationError("the response is not a second-order low-pass inside the fit band")
        damping = a1 / math.sqrt(a0 * a2) + 2  # 1/Q^2
        if not damping > 0:
            raise SimulationError("the fitted response has no real Q")
        fitted = SecondOrder(gain=1 / math.sqrt(a0), f0=float(f0 * (a0 / a2) ** 0.25), q=1 / math.sqrt(damping))
        converged = abs(fitted.f0 - f0) <= 1e-9 * f0
        f0 = fitted.f0
        if converged:
            break
    else:
        raise SimulationError("the fit band did not settle")

    inside = (freq >= window[0] * f0) & (freq <= window[1] * f0)
    residual = 20 * np.log10(magnitude[inside] / fitted.magnitude(freq[inside]))
    return SecondOrder(fitted.gain, fitted.f0, fitted.q, float(np.sqrt(np.mean(residual**2))))


# INPUT NOISE

@dataclass(frozen=True)
class InputNoise:
    current: float  # white input current, A/rtHz
    voltage: float  # input voltage noise, V/rtHz

    def density(self, frequency, conductance, capacitance):
        """Input-referred current noise, A/rtHz, with the voltage noise through G + sC."""
        admittance = conductance**2 + (2 * math.pi * frequency * capacitance) ** 2
        return math.sqrt(self.current**2 + self.voltage**2 * admittance)


def fit_input_noise(points, conductance, capacitance):
    """White current and voltage noise from input-referred noise at two frequencies.

    points holds two (frequency, A/rtHz) pairs. The voltage noise acts through
    the input node's admittance, conductance + s capacitance.
    """
    points = sorted(points)
    if len(points) != 2:
        raise SimulationError(f"the noise fit needs two frequencies, got {len(points)}")
    (low, noise_low), (high, noise_high) = points
    values = (low, noise_low, high, noise_high, conductance, capacitance)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise SimulationError(f"noise fit inputs must be positive numbers: {values}")
    if high <= low:
        raise SimulationError("the two noise frequencies are the same")

    omega_low, omega_high = 2 * math.pi * low, 2 * math.pi * high
    slope = (noise_high**2 - noise_low**2) / (omega_high**2 - omega_low**2)
    if slope <= 0:
        raise SimulationError("input noise does not rise with frequency")
    voltage = math.sqrt(slope) / capacitance
    white = noise_low**2 - voltage**2 * (conductance**2 + (omega_low * capacitance) ** 2)
    if white <= 0:
        raise SimulationError("input noise rises faster than a voltage noise through a capacitance")
    return InputNoise(math.sqrt(white), voltage)

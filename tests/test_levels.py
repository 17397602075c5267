import math

import numpy as np
import pytest

from meas.levels import at_most, average, glitch, highest, largest, largest_difference
from meas.spice import SimulationError

TIME = np.linspace(0, 4e-6, 4001)


# AVERAGE

def test_average_of_a_ramp():
    # 1 uA rising to 3 uA over the window averages 2 uA, not the 3 uA at its end
    current = 1e-6 + 2e-6 * TIME / 4e-6
    assert average(TIME, current, 0, 4e-6) == pytest.approx(2e-6, rel=1e-9)


def test_average_of_half_a_window():
    # a 10 uA step at 2 us gives 10 uA over 2 to 4 us and 5 uA over the whole record
    current = np.where(TIME >= 2e-6, 10e-6, 0.0)
    assert average(TIME, current, 2e-6, 4e-6) == pytest.approx(10e-6, rel=1e-6)
    assert average(TIME, current, 0, 4e-6) == pytest.approx(5e-6, rel=1e-3)


def test_average_needs_points_in_the_window():
    with pytest.raises(SimulationError):
        average(TIME, TIME, 5e-6, 6e-6)


def test_average_rejects_garbled_records():
    with pytest.raises(SimulationError):
        average(TIME, TIME[:-1], 0, 1e-6)
    with pytest.raises(SimulationError):
        average(TIME, np.full_like(TIME, math.nan), 0, 1e-6)
    with pytest.raises(SimulationError):
        average(TIME[::-1], TIME, 0, 1e-6)


# HIGHEST

def test_highest_finds_the_largest_magnitude():
    # outp dips to -30 mV, which beats inp's 20 mV peak, and the window holds both
    waves = {"inp": 0.02 * np.sin(2 * np.pi * 1e6 * TIME), "outp": np.where(TIME > 1e-6, -0.03, 0.0)}
    assert highest(TIME, waves, 0, 4e-6) == ("outp", pytest.approx(0.03))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_highest_in_both_orders(order):
    values = {"a": np.full_like(TIME, 0.01), "b": np.full_like(TIME, -0.04)}
    waves = {name: values[name] for name in order}
    assert highest(TIME, waves, 0, 4e-6) == ("b", pytest.approx(0.04))


def test_highest_keeps_to_its_window():
    # a 1 V spike before the window must not count
    wave = np.where(TIME < 1e-6, 1.0, 0.005)
    assert highest(TIME, {"x": wave}, 2e-6, 4e-6)[1] == pytest.approx(0.005)


def test_highest_rejects_missing_input():
    with pytest.raises(SimulationError):
        highest(TIME, {}, 0, 1e-6)
    with pytest.raises(SimulationError):
        highest(TIME, {"x": TIME}, 5e-6, 6e-6)
    with pytest.raises(SimulationError):
        highest(TIME, {"x": TIME[:10]}, 0, 1e-6)


# LARGEST DIFFERENCE

PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))


def test_largest_difference_of_a_device():
    # gate falls to 0.2 V while the source stays at 1.4 V: 1.2 V gate to source,
    # against 0.9 V gate to drain and 0.3 V drain to source
    terminals = {
        "gate": np.where(TIME > 1e-6, 0.2, 0.6),
        "drain": np.full_like(TIME, 1.1),
        "source": np.full_like(TIME, 1.4),
    }
    value, pair = largest_difference(TIME, terminals, PAIRS)
    assert value == pytest.approx(1.2)
    assert pair == ("gate", "source")


@pytest.mark.parametrize("swap", [False, True])
def test_largest_difference_in_both_orders(swap):
    low, high = np.zeros_like(TIME), np.full_like(TIME, 1.5)
    terminals = {"gate": high if swap else low, "drain": low if swap else high, "source": np.full_like(TIME, 0.7)}
    value, pair = largest_difference(TIME, terminals, PAIRS)
    assert value == pytest.approx(1.5)
    assert pair == ("gate", "drain")


def test_largest_difference_rejects_a_missing_terminal():
    with pytest.raises(SimulationError):
        largest_difference(TIME, {"gate": TIME, "source": TIME}, PAIRS)
    with pytest.raises(SimulationError):
        largest_difference(TIME, {"gate": TIME, "drain": TIME, "source": TIME}, ())


# GLITCH

SWITCH = 2e-6


def test_glitch_of_a_dip_keeps_its_sign():
    # the common mode sits at 0.6 V with 1 mV of 1 MHz ripple and dips by 150 mV at the switch
    after = np.clip(TIME - SWITCH, 0, None)
    wave = 0.6 + 1e-3 * np.sin(2 * np.pi * 1e6 * TIME) - np.where(TIME >= SWITCH, 0.15 * np.exp(-after / 50e-9), 0)
    assert glitch(TIME, wave, SWITCH, 4e-6, 1e-6) == pytest.approx(-0.15, abs=2e-3)
    assert glitch(TIME, 1.2 - wave, SWITCH, 4e-6, 1e-6) == pytest.approx(0.15, abs=2e-3)


def test_glitch_is_taken_from_the_level_before_the_switch():
    # 0.5 V before and 0.58 V after: the step is the glitch, not the distance from zero
    wave = np.where(TIME > SWITCH, 0.58, 0.5)
    assert glitch(TIME, wave, SWITCH, 4e-6, 1e-6) == pytest.approx(0.08)


def test_glitch_rejects_missing_input():
    wave = np.full_like(TIME, 0.6)
    with pytest.raises(SimulationError):
        glitch(TIME, wave, SWITCH, 5e-6, 1e-6)  # the record ends at 4 us
    with pytest.raises(SimulationError):
        glitch(TIME, wave, SWITCH, 4e-6, 3e-6)  # no record before 0 s
    with pytest.raises(SimulationError):
        glitch(TIME, wave, SWITCH, 4e-6, 0.0)
    with pytest.raises(SimulationError):
        glitch(TIME, np.where(TIME > 3e-6, np.nan, wave), SWITCH, 4e-6, 1e-6)
    with pytest.raises(SimulationError):
        glitch(TIME, wave[:-1], SWITCH, 4e-6, 1e-6)


# LARGEST AND AT MOST

def test_largest_in_both_orders():
    assert largest({"together": 0.12, "range_late": -0.17}) == ("range_late", -0.17)
    assert largest({"together": -0.17, "range_late": 0.12}) == ("together", -0.17)
    assert largest({"together": 0.05, "range_late": 0.2}) == ("range_late", 0.2)


def test_largest_rejects_bad_values():
    with pytest.raises(SimulationError):
        largest({})
    with pytest.raises(SimulationError):
        largest({"together": math.nan, "range_late": 0.1})


def test_at_most_both_ways():
    assert at_most(38.3, 2120.0)
    assert not at_most(2120.0, 38.3)
    assert at_most(2.0, 2.0)
    assert not at_most(-1.0, -2.0)
    with pytest.raises(SimulationError):
        at_most(math.nan, 2.0)
    with pytest.raises(SimulationError):
        at_most(1.0, math.inf)

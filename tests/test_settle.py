import math

import numpy as np
import pytest

from meas.settle import UNSETTLED_US, microseconds, read_record, settle_time, settle_to_final, worst
from meas.spice import SimulationError

VDD = 1.8
TARGET = 0.33 * VDD
TIME = np.linspace(0, 21e-6, 21001)
START, STOP = 1e-6, 21e-6


def outputs(cm1, cm2, diff1, diff2):
    return cm1 + diff1 / 2, cm1 - diff1 / 2, cm2 + diff2 / 2, cm2 - diff2 / 2


def decay(amplitude, tau):
    after = np.clip(TIME - START, 0, None)
    return amplitude * np.exp(-after / tau)


# KNOWN WAVEFORMS

def test_common_mode_sets_the_time():
    # OTA 2's common mode starts 0.3 V high with a 1 us time constant and leaves the
    # 50 mV band at ln(6) us, after every other condition has settled.
    waves = outputs(TARGET + decay(0.1, 0.2e-6), TARGET + decay(0.3, 1e-6),
                    decay(0.2, 0.5e-6), decay(-0.1, 0.2e-6))
    expected = 1e-6 * math.log(0.3 / 0.05)
    assert settle_time(TIME, *waves, VDD, START, STOP) == pytest.approx(expected, abs=2e-9)


def test_differential_sets_the_time():
    # OTA 1's differential output starts 0.4 V off and leaves the 20 mV band at 3 ln(20) us.
    waves = outputs(TARGET + decay(-0.3, 1e-6), TARGET, decay(-0.4, 3e-6), np.zeros_like(TIME))
    expected = 3e-6 * math.log(0.4 / 0.02)
    assert settle_time(TIME, *waves, VDD, START, STOP) == pytest.approx(expected, abs=2e-9)


def test_ringing_counts_its_last_excursion():
    ring = decay(0.2, 1e-6) * np.cos(2 * np.pi * 2e6 * (TIME - START))
    waves = outputs(TARGET + ring, TARGET, np.zeros_like(TIME), np.zeros_like(TIME))
    settle = settle_time(TIME, *waves, VDD, START, STOP)
    last = TIME[np.abs(ring) > 0.05][-1] - START
    assert settle == pytest.approx(last, abs=2e-9)
    assert 1.0e-6 < settle < 1.4e-6


def test_settled_before_start_is_zero():
    waves = outputs(TARGET + np.where(TIME < 0.5e-6, 0.5, 0.0), TARGET,
                    np.zeros_like(TIME), np.zeros_like(TIME))
    assert settle_time(TIME, *waves, VDD, START, STOP) == 0.0


def test_wrong_target_never_settles():
    waves = outputs(np.full_like(TIME, 0.5 * VDD), TARGET, np.zeros_like(TIME), np.zeros_like(TIME))
    assert settle_time(TIME, *waves, VDD, START, STOP) == math.inf


def test_latched_at_vdd_fails():
    flat = np.full_like(TIME, VDD)
    waves = outputs(flat, flat, np.zeros_like(TIME), np.zeros_like(TIME))
    settle = settle_time(TIME, *waves, VDD, START, STOP)
    assert settle == math.inf
    assert microseconds(settle) == UNSETTLED_US > 5


def test_late_step_is_caught():
    step = np.where(TIME > 15e-6, 0.03, 0.0)
    waves = outputs(np.full_like(TIME, TARGET), TARGET, np.zeros_like(TIME), step)
    assert settle_time(TIME, *waves, VDD, START, STOP) == math.inf


# OWN TOLERANCES

def test_tight_differential_band_sets_the_time():
    # OTA 2's differential output decays from 0.4 V with a 1 us time constant, so it leaves a
    # 4 mV band at ln(100) us, where the default 20 mV band would give ln(20) us.
    waves = outputs(TARGET + decay(0.1, 0.5e-6), TARGET, np.zeros_like(TIME), decay(0.4, 1e-6))
    expected = 1e-6 * math.log(0.4 / 0.004)
    settle = settle_time(TIME, *waves, VDD, START, STOP, cm_tolerance=0.02, diff_tolerance=0.004)
    assert settle == pytest.approx(expected, abs=2e-9)
    assert settle_time(TIME, *waves, VDD, START, STOP) == pytest.approx(1e-6 * math.log(20), abs=2e-9)


def test_tight_common_mode_band_sets_the_time():
    # OTA 1's common mode sits 0.3 V low and leaves a 20 mV band at 2 ln(15) us.
    waves = outputs(TARGET + decay(-0.3, 2e-6), TARGET, decay(0.1, 0.2e-6), np.zeros_like(TIME))
    expected = 2e-6 * math.log(0.3 / 0.02)
    settle = settle_time(TIME, *waves, VDD, START, STOP, cm_tolerance=0.02, diff_tolerance=0.004)
    assert settle == pytest.approx(expected, abs=2e-9)


def test_residual_outside_tight_band_never_settles():
    residual = np.full_like(TIME, 0.01)
    waves = outputs(np.full_like(TIME, TARGET), TARGET, residual, np.zeros_like(TIME))
    assert settle_time(TIME, *waves, VDD, START, STOP) == 0.0
    settle = settle_time(TIME, *waves, VDD, START, STOP, cm_tolerance=0.02, diff_tolerance=0.004)
    assert settle == math.inf


def test_bad_tolerances_raise():
    flat = np.full_like(TIME, TARGET)
    for cm_tolerance, diff_tolerance in ((0.0, 0.004), (0.02, -0.004), (float("nan"), 0.004)):
        with pytest.raises(SimulationError):
            settle_time(TIME, flat, flat, flat, flat, VDD, START, STOP,
                        cm_tolerance=cm_tolerance, diff_tolerance=diff_tolerance)


# WORST CASE

def test_worst_either_order():
    assert worst({"ramp1us": 1.2e-6, "allvdd": 3.4e-6}) == ("allvdd", 3.4e-6)
    assert worst({"ramp1us": 3.4e-6, "allvdd": 1.2e-6}) == ("ramp1us", 3.4e-6)
    assert worst({"ramp1us": math.inf, "allvdd": 1.2e-6}) == ("ramp1us", math.inf)
    assert worst({"ramp1us": 1.2e-6, "allvdd": math.inf}) == ("allvdd", math.inf)


def test_worst_rejects_bad_values():
    with pytest.raises(SimulationError):
        worst({})
    with pytest.raises(SimulationError):
        worst({"ramp1us": float("nan"), "allvdd": 1e-6})


# BAD RECORDS

def test_short_record_raises():
    waves = outputs(np.full_like(TIME, TARGET), TARGET, np.zeros_like(TIME), np.zeros_like(TIME))
    with pytest.raises(SimulationError):
        settle_time(TIME[:10000], *(wave[:10000] for wave in waves), VDD, START, STOP)


def test_nan_and_mismatched_vectors_raise():
    flat = np.full_like(TIME, TARGET)
    with pytest.raises(SimulationError):
        settle_time(TIME, np.where(TIME > 5e-6, np.nan, flat), flat, flat, flat, VDD, START, STOP)
    with pytest.raises(SimulationError):
        settle_time(TIME, flat[:-1], flat, flat, flat, VDD, START, STOP)


def test_missing_record_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_record(tmp_path / "absent.txt")


def test_garbled_record_raises(tmp_path):
    path = tmp_path / "startup.txt"
    header = " time v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)\n"
    path.write_text(header + " 0 0.5 0.5 0.5\n")
    with pytest.raises(SimulationError):
        read_record(path)
    path.write_text(header + " 0 0.5 0.5 0.5 x\n")
    with pytest.raises(SimulationError):
        read_record(path)
    path.write_text(" time v(xdut.v1p) v(xdut.v1n) v(outp)\n 0 0.5 0.5 0.5\n")
    with pytest.raises(SimulationError):
        read_record(path)
    path.write_text(header + " 0 0.5 0.5 0.5 0.5\n 1e-9 0.5 0.5 0.5 0.5\n")
    time, *waves = read_record(path)
    assert list(time) == [0, 1e-9]


# SETTLING TO A FINAL LEVEL

SWITCH = 2e-6
CM = 0.6


def glitch_wave(amplitude, tau, final=CM):
    after = np.clip(TIME - SWITCH, 0, None)
    return np.where(TIME >= SWITCH, final + amplitude * np.exp(-after / tau), CM)


def test_decay_leaves_the_band():
    # 150 mV decaying with 50 ns leaves a 5 mV band at 50 ln(30) ns
    expected = pytest.approx(50e-9 * math.log(0.15 / 0.005), abs=2e-9)
    assert settle_to_final(TIME, glitch_wave(0.15, 50e-9), SWITCH, STOP, 0.005, 1e-6) == expected
    assert settle_to_final(TIME, glitch_wave(-0.15, 50e-9), SWITCH, STOP, 0.005, 1e-6) == expected
    wider = pytest.approx(50e-9 * math.log(0.15 / 0.01), abs=2e-9)
    assert settle_to_final(TIME, glitch_wave(0.15, 50e-9), SWITCH, STOP, 0.01, 1e-6) == wider


def test_final_level_is_the_last_window():
    # the level moves from 0.6 V to 0.62 V: the time is to the new level, and a 0.6 V target would
    # never be reached
    expected = 80e-9 * math.log(0.1 / 0.005)
    wave = glitch_wave(0.1, 80e-9, final=0.62)
    assert settle_to_final(TIME, wave, SWITCH, STOP, 0.005, 1e-6) == pytest.approx(expected, abs=2e-9)


def test_ripple_inside_the_band_is_settled():
    wave = CM + 0.002 * np.sin(2 * np.pi * 2e6 * TIME)
    assert settle_to_final(TIME, wave, SWITCH, STOP, 0.005, 1e-6) == 0.0


def test_drift_in_the_last_window_never_settles():
    wave = CM + 0.02 * np.clip(TIME - SWITCH, 0, None) / 1e-6
    assert settle_to_final(TIME, wave, SWITCH, STOP, 0.005, 1e-6) == math.inf


def test_excursion_in_the_last_window_never_settles():
    # a 20 mV bump 0.5 us before the end leaves the final level undefined
    wave = CM + np.where((TIME > 20.3e-6) & (TIME < 20.5e-6), 0.02, 0.0)
    assert settle_to_final(TIME, wave, SWITCH, STOP, 0.005, 1e-6) == math.inf
    assert settle_to_final(TIME, wave, SWITCH, STOP, 0.005, 0.4e-6) == pytest.approx(20.5e-6 - SWITCH, abs=2e-9)


def test_settling_rejects_bad_input():
    wave = glitch_wave(0.15, 50e-9)
    for tolerance, window in ((0.0, 1e-6), (math.nan, 1e-6), (0.005, 0.0), (0.005, 30e-6)):
        with pytest.raises(SimulationError):
            settle_to_final(TIME, wave, SWITCH, STOP, tolerance, window)
    with pytest.raises(SimulationError):
        settle_to_final(TIME[:5000], wave[:5000], SWITCH, STOP, 0.005, 1e-6)
    with pytest.raises(SimulationError):
        settle_to_final(TIME, np.where(TIME > 3e-6, np.nan, wave), SWITCH, STOP, 0.005, 1e-6)

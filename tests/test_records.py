import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "corners"))
from records import biquad_parts, passive_deck, rms, scaled  # noqa: E402

import numpy as np  # noqa: E402

from meas.spice import SimulationError  # noqa: E402

FIT = {"gain": 20e3, "f0": 8e6, "q": 0.72}
NOMINAL = {"rfb": 10e3, "r2": 3.4e3, "rq": 6.4e3}


def passives(res_scale=1.0, cap_scale=1.0):
    resistors = {(0.0, 27): NOMINAL, (1.0, 85): {name: value * res_scale for name, value in NOMINAL.items()}}
    banks = {(step, bank, 3): value * (cap_scale if step else 1.0)
             for step in (0.0, 1.0) for bank, value in (("c1", 5.8e-12), ("c2", 1.9e-12))}
    return resistors, banks


# MOVING A FIT

def test_base_point_leaves_the_fit():
    resistors, banks = passives()
    moved = scaled(FIT, resistors, banks, 3, (0.0, 0.0, 27))
    assert moved == pytest.approx(FIT, rel=1e-12)


def test_rc_product_sets_f0():
    resistors, banks = passives(res_scale=1.1, cap_scale=1.05)
    moved = scaled(FIT, resistors, banks, 3, (1.0, 1.0, 85))
    assert moved["f0"] == pytest.approx(8e6 / (1.1 * 1.05), rel=1e-12)
    assert moved["q"] == pytest.approx(0.72, rel=1e-12)
    assert moved["gain"] == pytest.approx(22e3, rel=1e-12)


def test_other_base_point():
    resistors, banks = passives(res_scale=1.2)
    moved = scaled(FIT, resistors, banks, 3, (0.0, 0.0, 27), base=(1.0, 0.0, 85))
    assert moved["f0"] == pytest.approx(8e6 * 1.2, rel=1e-12)


# NETLIST AND HEADER

def test_filter_parts_are_read():
    parts = biquad_parts()
    assert set(parts) == {"rfb", "r2", "rq", "c1", "c2"}
    assert all(float(parts[name]) > 0 for name in ("rfb", "r2", "rq"))


def test_unexpected_header_fails():
    with pytest.raises(SimulationError):
        passive_deck(".temp 27\n.include parameters_res_nom.spice\n", "low", 85, biquad_parts())


# INTEGRATED NOISE

def test_white_noise_integrates():
    freq = np.linspace(100e3, 100e6, 1001)
    table = {"frequency": freq, "onoise_spectrum": np.full_like(freq, 10e-9)}
    assert rms(table) == pytest.approx(10e-9 * math.sqrt(100e6 - 100e3), rel=1e-9)

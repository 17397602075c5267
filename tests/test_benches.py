import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))


def pwl_points(text):
    body = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    return np.array([float(value) for value in body]).reshape(-1, 2)


def at(points, time):
    return np.interp(time, points[:, 0], points[:, 1])


# BURST

def test_burst_polarity_width_and_level():
    import burst

    points = pwl_points(burst.transducer())
    first, second = burst.STARTS
    middle = burst.EDGE + burst.WIDTH / 2
    # the source runs from inn to inp, so +1 mA drives inp up first and inn up second
    assert at(points, first + middle) == pytest.approx(1e-3)
    assert at(points, second + middle) == pytest.approx(-1e-3)
    assert at(points, first - 1e-9) == 0 and at(points, second - 1e-9) == 0
    assert at(points, first + 2 * burst.EDGE + burst.WIDTH + 1e-9) == 0
    # full current for exactly the width, between the ramps
    flat = points[np.isclose(np.abs(points[:, 1]), 1e-3)]
    assert flat[1, 0] - flat[0, 0] == pytest.approx(200e-9)


def test_burst_starts_leave_room_to_recover():
    import burst

    first, second = burst.STARTS
    assert second - (first + burst.WIDTH + 2 * burst.EDGE) >= 2 * 2e-6


def test_burst_watches_both_pairs():
    import burst

    nets = burst.pair_nets()
    for ota in ("xota1", "xota2"):
        assert {f"xdut.xcore.{ota}.tail", f"xdut.xcore.{ota}.gp", f"xdut.xcore.{ota}.gn"} <= set(nets)
    assert {"inp", "inn", "xdut.yp", "xdut.yn"} <= set(nets)


# POWER-DOWN

def test_pd_falls_once_at_wake():
    import powerdown

    vdd = 1.8
    points = pwl_points(powerdown.PD_SOURCE.replace("{vdd}", str(vdd)))
    assert at(points, 0) == vdd and at(points, powerdown.WAKE - 1e-9) == vdd
    assert at(points, powerdown.WAKE + 2e-9) == 0
    assert powerdown.AVERAGE[1] <= powerdown.WAKE


def test_next_stage_wakes_with_the_filter():
    import powerdown

    vdd = 1.8
    points = pwl_points(powerdown.NEXT_SOURCE.replace("{0.33*vdd}", str(0.33 * vdd)))
    assert at(points, powerdown.WAKE - 1e-9) == 0
    assert at(points, powerdown.WAKE + 2e-9) == pytest.approx(0.33 * vdd)

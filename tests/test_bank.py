import math
import re
import sys
from pathlib import Path

import pytest

from meas.bank import capacitance_pf, ratio_error_pct
from meas.spice import SimulationError

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))


# CAPACITANCE

def test_current_of_a_known_capacitor():
    current = 2j * math.pi * 1e6 * 7.48e-12 * 0.5
    assert capacitance_pf(current, 1e6, 0.5) == pytest.approx(7.48, rel=1e-12)


@pytest.mark.parametrize("current", [-2j * math.pi * 1e6 * 1e-12, 0, float("nan")])
def test_reversed_or_missing_current_fails(current):
    with pytest.raises(SimulationError):
        capacitance_pf(current, 1e6)


# RATIO ERROR

SCHEMATIC = {"p": {0: 4.40, 7: 7.48}, "n": {0: 4.40, 7: 7.48}}


def test_worst_side_in_both_orders():
    drawn = {"p": {0: 4.40, 7: 7.48 * 1.004}, "n": {0: 4.40 * 1.02, 7: 7.48}}
    assert ratio_error_pct(drawn, SCHEMATIC) == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-9)
    swapped = {"p": drawn["n"], "n": drawn["p"]}
    assert ratio_error_pct(swapped, SCHEMATIC) == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-9)


def test_equal_banks_have_no_error():
    assert ratio_error_pct(SCHEMATIC, SCHEMATIC) == 0.0


def test_swapped_codes_are_caught():
    drawn = {side: {0: codes[7], 7: codes[0]} for side, codes in SCHEMATIC.items()}
    assert ratio_error_pct(drawn, SCHEMATIC) > 40


@pytest.mark.parametrize("drawn", [{}, {"p": SCHEMATIC["p"]}, {"p": {0: 4.4}, "n": SCHEMATIC["n"]}])
def test_missing_side_or_code_fails(drawn):
    with pytest.raises(SimulationError):
        ratio_error_pct(drawn, SCHEMATIC)


# PIN MAPS

def test_pin_maps_follow_the_port_order():
    import bank_ratio

    expected = {
        "c1bank": {"v1p": "tn", "v1n": "tp", "inp": "bp", "inn": "bn", "vss": "0"},
        "c2bank": {"outp": "tn", "outn": "tp", "yp": "bp", "yn": "bn", "range_b": "vdd", "vdd": "vdd", "vss": "0"},
    }
    for cell, pins in bank_ratio.PINS.items():
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, flags=re.M | re.I).group(1).split()
        nodes = pins.format(tp="tp", tn="tn", bp="bp", bn="bn", trim="trim").split()
        assert len(nodes) == len(ports)
        mapping = dict(zip(ports, nodes))
        for port, node in expected[cell].items():
            assert mapping[port] == node
        assert all(mapping[f"trim{bit}"] == "trim" for bit in range(3))

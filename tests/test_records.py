import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "corners"))
from records import (best_codes, biquad_parts, passive_deck, percent_words, read_passives, rms, scaled,  # noqa: E402
                     worst)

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
    assert set(parts) == {"rfb", "r2", "rq", "r2_branch", "r2_switch", "rq_branch", "rq_switch", "c1", "c2"}
    for name in ("rfb", "r2", "rq", "r2_branch", "rq_branch"):
        assert parts[name].startswith("sky130_fd_pr__res_high_po_")
    assert parts["r2_branch"].startswith("sky130_fd_pr__res_high_po_1p41 l=")
    for name in ("r2_switch", "rq_switch"):
        assert parts[name].startswith("sky130_fd_pr__nfet_01v8_lvt w=")
        assert ";" not in parts[name]


def test_missing_range_switch_fails():
    text = (Path(__file__).parent.parent / "cells/biquad.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("Xs2rp "))
    with pytest.raises(SimulationError, match="Xs2rp"):
        biquad_parts(without)


def test_range_networks_in_the_deck():
    header = ".temp 27\n.include parameters_res_nom.spice\n.include parameters_cap_nom.spice\n"
    _, body, control = passive_deck(header, "low", 27, biquad_parts())
    assert "Vrange range 0 dc 1.8" in body.splitlines()
    assert "Xr2_16_switch r2_16_mid range r2_16_y 0 sky130_fd_pr__nfet_01v8_lvt w=60" in body
    assert "Xrq_16_branch rq_16 rq_16_mid 0 sky130_fd_pr__res_high_po_1p41 l=45.2" in body
    assert 'echo "range16 $step $&r2_16 $&rq_16"' in control


def test_unexpected_header_fails():
    with pytest.raises(SimulationError):
        passive_deck(".temp 27\n.include parameters_res_nom.spice\n", "low", 85, biquad_parts())


# PASSIVE RUN LOG

LOG = """resistors 0 10000 3400 6400
range16 0 434 1540
resistors 0.5 11000 3740 7040
range16 0.5 520.8 1617
bank c1_3 0 5.8e-12
bank c2_3 0.5 2.0e-12
"""


def test_passive_log_is_read_for_both_ranges():
    ranged, banks = read_passives(LOG, -1)
    assert ranged[8] == {0.0: {"rfb": 10000, "r2": 3400, "rq": 6400}, -0.5: {"rfb": 11000, "r2": 3740, "rq": 7040}}
    assert ranged[16][-0.5] == {"rfb": 11000, "r2": 520.8, "rq": 1617}
    assert banks == {(0.0, "c1", 3): 5.8e-12, (-0.5, "c2", 3): 2.0e-12}


def test_range_network_moves_f0():
    ranged, _ = read_passives(LOG, 1)
    resistors = {(step, 27): values for step, values in ranged[16].items()}
    banks = {(0.0, bank, 3): 1e-12 for bank in ("c1", "c2")}
    moved = scaled(FIT, resistors, banks, 3, (0.5, 0.0, 27))
    assert moved["f0"] == pytest.approx(8e6 / math.sqrt(1.1 * 1.2), rel=1e-12)
    assert moved["q"] == pytest.approx(0.72 * 1.05 / math.sqrt(1.1 * 1.2), rel=1e-12)
    assert moved["gain"] == pytest.approx(22e3, rel=1e-12)


@pytest.mark.parametrize("log", [
    LOG.replace("range16 0.5 520.8 1617\n", ""),
    LOG.replace("520.8", "-520.8"),
    LOG.replace("520.8", "nan"),
    LOG.replace("520.8", "garbled"),
    LOG.replace("bank c1_3 0 5.8e-12", "bank c1_3 0 0"),
])
def test_bad_passive_log_fails(log):
    with pytest.raises(SimulationError):
        read_passives(log, 1)


# BEST CODE AND WORST POINT

# -3 dB frequency of each code at one point, falling with code
CUTOFFS = {0: 21.0e6, 1: 18.9e6, 2: 17.2e6, 3: 15.8e6, 4: 14.6e6, 5: 13.5e6, 6: 8.3e6, 7: 7.9e6}


def test_best_code_is_nearest_the_range_cutoff():
    point = (0.0, 0.0, 27)
    cutoffs = {(point, code): value for code, value in CUTOFFS.items()}
    assert best_codes(cutoffs, [point], 16e6)[point] == (3, pytest.approx(1.25, rel=1e-9))
    assert best_codes(cutoffs, [point], 8e6)[point] == (7, pytest.approx(1.25, rel=1e-9))


def test_worst_point_in_either_order():
    results = {(0.0, 0.0, 27): (3, 1.2), (1.0, 1.0, 85): (1, 5.3), (-1.0, -1.0, -20): (7, 4.9)}
    for points in (list(results), list(results)[::-1]):
        assert worst(results, points) == (1.0, 1.0, 85)
    assert worst(results, [(0.0, 0.0, 27), (-1.0, -1.0, -20)]) == (-1.0, -1.0, -20)


def test_worst_of_nothing_fails():
    with pytest.raises(SimulationError):
        worst({})


# INTEGRATED NOISE

def test_white_noise_integrates():
    freq = np.linspace(100e3, 100e6, 1001)
    table = {"frequency": freq, "onoise_spectrum": np.full_like(freq, 10e-9)}
    assert rms(table) == pytest.approx(10e-9 * math.sqrt(100e6 - 100e3), rel=1e-9)


@pytest.mark.parametrize("values, words", [
    ([4.0, 2.1], "2.1 to 4.0% above"),
    ([-2.1, -4.0], "2.1 to 4.0% below"),
    ([0.5, -1.0], "1.0% below to 0.5% above"),
])
def test_percent_words_in_either_order(values, words):
    assert percent_words(values) == words
    assert percent_words(values[::-1]) == words

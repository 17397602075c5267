import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "corners"))
from records import (best_codes, leaf_netlists, passive_deck, percent_words, read_passives, rms, scaled,  # noqa: E402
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

NETLISTS = [Path(f"/built/{leaf}.spice") for leaf in ("c1bank", "c2bank", "rnet")]
HEADER = ".temp 27\n.include parameters_res_nom.spice\n.include parameters_cap_nom.spice\n"


def test_missing_leaf_netlist_fails(tmp_path):
    (tmp_path / "c1bank.spice").write_text("")
    with pytest.raises(SimulationError, match="c2bank"):
        leaf_netlists(tmp_path)


def test_passive_deck_reads_the_leaves():
    text, body, _ = passive_deck(HEADER, "low", 85, NETLISTS)
    assert ".temp 85" in text and "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    for path in NETLISTS:
        assert f".include {path}" in body.splitlines()


def test_each_resistor_has_its_own_instance():
    _, body, _ = passive_deck(HEADER, "low", 27, NETLISTS)
    lines = body.splitlines()
    assert "Xrfb 0 rfb_inn rfb_outp rfb rfb_v1p rfb_v1n rfb_yp rfb_yn 0 0 rnet" in lines
    assert "Xr2 r2_inp r2_inn r2_outp r2_outn r2 r2_v1n 0 r2_yn 0 0 rnet" in lines
    assert "Xr2_16 r2_16_inp r2_16_inn r2_16_outp r2_16_outn r2_16 r2_16_v1n r2_16_y r2_16_yn range 0 rnet" in lines


def test_banks_at_every_code():
    _, body, control = passive_deck(HEADER, "low", 27, NETLISTS)
    assert "Xc1_5 held top_c1_5 bottom_c1_5 held gc1_5_0 gc1_5_1 gc1_5_2 0 c1bank" in body
    assert "Xc2_7 held top_c2_7 bottom_c2_7 held_c2_7 gc2_7_0 gc2_7_1 gc2_7_2 range range 0 c2bank" in body
    assert "Vgc1_5_1 gc1_5_1 0 dc 0.0" in body and "Vgc1_5_2 gc1_5_2 0 dc 1.8" in body
    assert 'echo "range16 $step $&r2_16 $&rq_16"' in control


def test_unexpected_header_fails():
    with pytest.raises(SimulationError):
        passive_deck(".temp 27\n.include parameters_res_nom.spice\n", "low", 85, NETLISTS)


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

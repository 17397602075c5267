import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from model import MODEL_ANALYSIS, analysis, model_card, model_filter  # noqa: E402

from meas.spice import SimulationError  # noqa: E402

PARAMS = {
    "vdd": 1.62,
    "fit": {"gain": 20e3, "f0": 16e6, "q": 0.73},
    "rin": 36.0,
    "cin": 2.9e-12,
    "noise": {"current": 0.92e-12, "voltage": 8.8e-9},
}


def card_values(card):
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", card)}


def model_parameters():
    text = (ROOT / "model/biquad.va").read_text()
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.M))


# PARAMETER SETS

def test_16_mhz_card_sets_its_own_parameters():
    values = card_values(model_card({**PARAMS, "range_mhz": 16}))
    assert values["w0_16"] == pytest.approx(2 * math.pi * 16e6, rel=1e-9)
    assert values["rt_16"] == pytest.approx(20e3, rel=1e-9)
    assert values["q_16"] == pytest.approx(0.73, rel=1e-9)
    assert values["in_16"] == pytest.approx(0.92e-12, rel=1e-6)
    assert values["en_16"] == pytest.approx(8.8e-9, rel=1e-6)
    assert values["vdd"] == pytest.approx(1.62)
    assert values["vcm"] == pytest.approx(0.33 * 1.62, rel=1e-6)
    assert not {"rt", "w0", "q", "rin", "cin", "in", "en"} & set(values)


def test_8_mhz_card_leaves_the_16_mhz_set():
    values = card_values(model_card({**PARAMS, "range_mhz": 8}))
    assert values["w0"] == pytest.approx(2 * math.pi * 16e6, rel=1e-9)
    assert not [key for key in values if key.endswith("_16")]


@pytest.mark.parametrize("range_mhz", [8, 16])
def test_card_names_only_model_parameters(range_mhz):
    values = card_values(model_card({**PARAMS, "range_mhz": range_mhz}).split(" biquad ", 1)[1])
    assert set(values) <= model_parameters()


@pytest.mark.parametrize("params", [{**PARAMS, "range_mhz": 12}, PARAMS])
def test_unknown_range_fails(params):
    with pytest.raises(SimulationError):
        model_card(params)


# RANGE PIN

def test_range_pin_is_driven_like_the_transistors():
    lines = model_filter({**PARAMS, "range_mhz": 16}, suffix="_4")
    assert "Vrange_4 range_drive_4 0 dc {vdd}" in lines
    assert "Rrange_4 range_drive_4 range_4 1k" in lines
    assert lines[-1] == "Nfilter_4 inp_4 inn_4 outp_4 outn_4 range_4 filter_4"
    assert "Vrange range_drive 0 dc 0" in model_filter({**PARAMS, "range_mhz": 8})


def test_noise_points_follow_the_range():
    assert "noise v(outp,outn) Iin lin 2 1e+06 1.6e+07" in analysis(MODEL_ANALYSIS, 16e6)
    assert "noise v(outp,outn) Iin lin 2 1e+06 8e+06" in analysis(MODEL_ANALYSIS, 8e6)

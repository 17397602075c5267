from pathlib import Path

import pytest

from meas.netlist import subckt_transistors
from meas.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def test_extracted_form_by_nets():
    devices = subckt_transistors((CASES / "ota_extracted_form.spice").read_text(), "ota")
    assert [device.name for device in devices] == ["x0", "x1", "x2", "x3", "x4", "x5", "x6"]
    x5 = devices[5]
    assert (x5.drain, x5.gate, x5.source, x5.bulk) == ("cmfb", "cms", "ctail", "ctail")
    assert x5.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert [device.name for device in devices if device.shorted] == ["x6"]


def test_drain_and_source_in_either_order():
    devices = subckt_transistors((CASES / "ota_extracted_form.spice").read_text(), "ota")
    assert (devices[0].drain, devices[0].source) == ("gp", "vss")
    assert (devices[2].drain, devices[2].source) == ("vss", "gp")
    assert devices[0].ends == devices[2].ends == {"gp", "vss"}
    assert not devices[2].shorted


def test_continuation_lines_join():
    text = ".subckt ota a b\nXm1 d g s b\n+ sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    (device,) = subckt_transistors(text, "ota")
    assert (device.name, device.gate) == ("xm1", "g")


def test_missing_or_empty_subckt_raises():
    text = (CASES / "ota_extracted_form.spice").read_text()
    with pytest.raises(SimulationError):
        subckt_transistors(text, "amp")
    with pytest.raises(SimulationError):
        subckt_transistors(text.replace(".ends", ""), "ota")
    with pytest.raises(SimulationError):
        subckt_transistors(".subckt ota a b\nR1 a b 1k\n.ends\n", "ota")

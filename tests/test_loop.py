import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.loop import LoopError, loop_gain, margin, read_break, voltage_loop_gain, worst
from meas.spice import SimulationError

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import stability  # noqa: E402

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def known_loop_gain(freq):
    # Return ratio of the transconductor in known_loop.sp, by nodal analysis with the
    # controlled source replaced by a unit test current leaving node drive.
    gm, ro, co, rf, cmid, rs, cs = 1e-3, 30e3, 2e-12, 2e3, 2e-12, 2e3, 1e-12
    gain = []
    for f in freq:
        s = 2j * np.pi * f
        admittance = np.array([
            [1 / ro + s * co + 1 / rf, -1 / rf, 0],
            [-1 / rf, 1 / rf + s * cmid + 1 / rs, -1 / rs],
            [0, -1 / rs, 1 / rs + s * cs],
        ])
        voltage = np.linalg.solve(admittance, np.array([-1, 0, 0]))
        gain.append(gm * -voltage[2])
    return np.array(gain)


# TIAN'S METHOD ON A SIMULATED LOOP

@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known_loop")
    deck = CASES / "known_loop.sp"
    log = folder / "known_loop.log"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT, timeout=120)
    assert result.returncode == 0, log.read_text()
    names = dict(drive=["v(drive)"], load=["v(load)"], probe=["i(vbrk)"], signs=[1])
    return (read_break(folder / "known_loop_voltage.txt", **names),
            read_break(folder / "known_loop_current.txt", **names))


def test_tian_matches_analysis(known_runs):
    (freq, v_drive, v_load, _), (_, _, _, i_probe) = known_runs
    measured = loop_gain(v_drive, v_load, i_probe, 1.0)
    expected = known_loop_gain(freq)
    assert np.allclose(measured, expected, rtol=1e-4)

    unity, phase_margin = margin(freq, measured)
    unity_expected, margin_expected = margin(freq, expected)
    assert 50 < margin_expected < 60
    assert phase_margin == pytest.approx(margin_expected, abs=0.5)
    assert unity == pytest.approx(unity_expected, rel=0.01)


def test_voltage_injection_alone_is_off(known_runs):
    (freq, v_drive, v_load, _), _ = known_runs
    _, margin_voltage = margin(freq, voltage_loop_gain(v_drive, v_load))
    _, margin_expected = margin(freq, known_loop_gain(freq))
    assert margin_voltage - margin_expected > 5


# PHASE MARGIN OF KNOWN LOOP GAINS

FREQ = np.logspace(3, 11, 801)


def test_single_pole():
    dc, pole = 1000.0, 1e5
    gain = dc / (1 + 1j * FREQ / pole)
    unity, phase_margin = margin(FREQ, gain)
    assert unity == pytest.approx(pole * np.sqrt(dc**2 - 1), rel=1e-3)
    assert phase_margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(dc**2 - 1))), abs=0.05)


def test_two_poles():
    dc, pole1, pole2 = 1000.0, 1e5, 50e6
    gain = dc / ((1 + 1j * FREQ / pole1) * (1 + 1j * FREQ / pole2))
    # |T|^2 = 1 is a quadratic in w^2 for two poles
    a, b = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2
    w2 = (-b + np.sqrt(b**2 + 4 * a * (dc**2 - 1))) / (2 * a)
    expected = 180 - np.degrees(np.arctan(np.sqrt(w2) / pole1) + np.arctan(np.sqrt(w2) / pole2))
    unity, phase_margin = margin(FREQ, gain)
    assert unity == pytest.approx(np.sqrt(w2), rel=1e-3)
    assert phase_margin == pytest.approx(expected, abs=0.1)
    assert 30 < phase_margin < 50


def test_positive_sign_at_dc():
    # An unstable open-loop pole at p1 gives T(0) = -dc, and the closed loop is stable
    # with a margin of atan(w/p1) - atan(w/p2).
    dc, pole1, pole2 = 100.0, 1e6, 100e6
    gain = dc / ((1j * FREQ / pole1 - 1) * (1 + 1j * FREQ / pole2))
    unity, phase_margin = margin(FREQ, gain)
    expected = np.degrees(np.arctan(unity / pole1) - np.arctan(unity / pole2))
    assert phase_margin == pytest.approx(expected, abs=0.1)
    assert 30 < phase_margin < 60

    gain = -dc / (1 + 1j * FREQ / pole1)
    _, phase_margin = margin(FREQ, gain)
    assert phase_margin == pytest.approx(-np.degrees(np.arctan(np.sqrt(dc**2 - 1))), abs=0.1)


def test_last_downward_crossing_is_taken():
    gain = 1000 / (1 + 1j * FREQ / 1e5)
    bump = 1 + 100 * np.exp(-np.log10(FREQ / 3e9) ** 2 / 0.01)
    unity, _ = margin(FREQ, gain * bump)
    assert unity > 2e9


def test_no_crossing_raises():
    with pytest.raises(LoopError):
        margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e5))
    with pytest.raises(LoopError):
        margin(FREQ, np.full(len(FREQ), 10.0 + 0j))


def test_ending_above_unity_raises():
    gain = 1000 / (1 + 1j * FREQ / 1e5)
    rise = 1 + (FREQ / 1e9) ** 2
    with pytest.raises(LoopError):
        margin(FREQ, gain * rise)


def test_bad_vectors_raise():
    gain = 1000 / (1 + 1j * FREQ / 1e5)
    with pytest.raises(LoopError):
        margin(FREQ, np.where(FREQ > 1e8, np.nan, gain))
    with pytest.raises(LoopError):
        margin(FREQ[::-1], gain)
    with pytest.raises(LoopError):
        margin(FREQ[:-1], gain)


# WORST CODE

def test_worst_either_order():
    assert worst({"code0": 61.0, "code7": 52.5}) == ("code7", 52.5)
    assert worst({"code0": 52.5, "code7": 61.0}) == ("code0", 52.5)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(LoopError):
        worst({})
    with pytest.raises(LoopError):
        worst({"code0": float("nan"), "code7": 50.0})


# SIMULATOR OUTPUT

NAMES = dict(drive=["v(a)"], load=["v(b)"], probe=["i(vbrk)"], signs=[1])


def test_differential_halves_combine(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" frequency v(ap) v(ap) v(an) v(an) v(bp) v(bp) v(bn) v(bn) i(vp) i(vp) i(vn) i(vn)\n"
                    " 1e6 0.5 0 -0.5 0 2 0 -2 0 1 0 -1 0\n")
    freq, drive, load, probe = read_break(path, ["v(ap)", "v(an)"], ["v(bp)", "v(bn)"],
                                          ["i(vp)", "i(vn)"], [1, -1])
    assert freq[0] == 1e6
    assert (drive[0], load[0], probe[0]) == (0.5, 2, 1)


def test_missing_output_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_break(tmp_path / "absent.txt", **NAMES)


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" frequency v(a) v(a) v(b) v(b) i(vbrk) i(vbrk)\n 1e3 1 0 2 0 oops 0\n")
    with pytest.raises(SimulationError):
        read_break(path, **NAMES)
    path.write_text(" frequency v(a) v(a) v(b) v(b) i(vbrk) i(vbrk)\n 1e3 1 0 2 0 nan 0\n")
    with pytest.raises(SimulationError):
        read_break(path, **NAMES)
    path.write_text(" frequency v(a) v(a) v(b) v(b)\n 1e3 1 0 2 0\n")
    with pytest.raises(SimulationError):
        read_break(path, **NAMES)
    path.write_text("")
    with pytest.raises(SimulationError):
        read_break(path, **NAMES)


# BREAKS IN THE NETLIST TEXT

OTA = """* cells
.subckt ota inp inn outp outn vcm ibias vdd vss
Xmc1 cmfb cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
Xmcd1 cmfb cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
Xmstp gp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=6 l=1
Xmstn gn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1
.ends
"""


def test_cmfb_break_moves_only_the_steering_gates():
    text, count = stability.ota_with_cmfb_break(OTA)
    assert count == 2
    assert text.startswith(OTA)
    copy = text[len(OTA):]
    assert ".subckt ota_loop inp inn outp outn vcm ibias vdd vss\n" in copy
    assert "Vbrk_cmfb cmfb_brk cmfb dc 0 ac 0" in copy
    assert "Ibrk_cmfb 0 cmfb_brk dc 0 ac 0" in copy
    assert "Xmstp gp cmfb_brk vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1" in copy
    assert "Xmstn gn cmfb_brk vss" in copy
    assert "Xmcd1 cmfb cmfb vss" in copy


def test_cmfb_break_ignores_device_names():
    renamed = OTA.replace("Xmstp", "X17").replace("Xmstn", "M3").replace("Xmcd1", "X2")
    text, count = stability.ota_with_cmfb_break(renamed)
    assert count == 2
    assert "X17 gp cmfb_brk vss" in text and "M3 gn cmfb_brk vss" in text
    assert "X2 cmfb cmfb vss" in text


def test_cmfb_break_on_extracted_form():
    # A flat netlist as extraction writes it: renumbered, split fingers and parasitics.
    text, count = stability.ota_with_cmfb_break((CASES / "ota_extracted_form.spice").read_text())
    assert count == 4
    block = text[text.index(".subckt ota_loop"):]
    assert block.count(" cmfb_brk ") == 4 + 2
    assert "C5 cmfb vss 1.1f" in block


@pytest.mark.parametrize("path", [ROOT / "cells" / "ota.spice", ROOT / "build" / "extracted" / "ota.spice"],
                         ids=["schematic", "extracted"])
def test_cmfb_break_on_the_ota(path):
    # The extracted netlist is written by make extract, which make test runs first.
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract")
    text, count = stability.ota_with_cmfb_break(path.read_text())
    block = text[text.index(".subckt ota_loop"):]
    gates = [line for line in block.splitlines() if line[:1] in "XxMm" and line.split()[2:3] == ["cmfb_brk"]]
    assert count == len(gates) >= 2
    assert all("nfet" in line for line in gates)


def test_missing_break_point_raises():
    with pytest.raises(SimulationError):
        stability.ota_with_cmfb_break(OTA.replace("gp cmfb", "gp bn").replace("gn cmfb", "gn bn"))
    with pytest.raises(SimulationError):
        stability.ota_with_cmfb_break(OTA.replace(".subckt ota ", ".subckt amp "))
    with pytest.raises(SimulationError):
        stability.ota_with_cmfb_break(OTA.replace("Xmc1 cmfb cms", "Xmc1 cmfb_brk cms"))


def test_input_breaks_need_both_otas():
    core = (ROOT / "cells" / "core.spice").read_text()
    text = stability.core_with_breaks(core)
    assert text.startswith(".subckt core_loop inp inn ") and text.splitlines()[0].endswith(" vss")
    assert "Xota1 inp_brk inn_brk v1p v1n" in text
    assert any(line.startswith("Xota2 yp_brk yn_brk ") and line.endswith(" ota_loop") for line in text.splitlines())
    assert "Vbrk_yn yn_brk yn dc 0 ac 0" in text
    with pytest.raises(SimulationError):
        stability.core_with_breaks(core.replace("Xota2 yp yn", "Xota2 yn yp"))
    with pytest.raises(SimulationError):
        stability.core_with_breaks(core.replace("Xota1", "Xamp1"))


def read_cell(cell):
    return (ROOT / "cells" / f"{cell}.spice").read_text()


def loop_subckts(text):
    """Each .subckt line of a loop netlist, and its instance lines, by subcircuit name."""
    cells, name = {}, None
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:1] == [".subckt"]:
            name = tokens[1]
            cells[name] = [line]
        elif name and tokens[:1] and tokens[0][0] in "Xx":
            cells[name].append(line)
    return cells


def test_biquad_loop_uses_the_broken_core():
    from common import TOPS

    cells = loop_subckts(stability.loop_netlist(TOPS["biquad"], read_cell))
    assert set(cells) == {"core_loop", "biquad_loop"}
    xcore = next(line for line in cells["biquad_loop"] if line.startswith("Xcore "))
    assert xcore.endswith(" core_loop")


def test_chain_loop_breaks_each_section_alone():
    from common import TOPS

    cells = loop_subckts(stability.loop_netlist(TOPS["aaf4"], read_cell))
    assert set(cells) == {"core_loop", "biquad_a_loop", "biquad_b_loop", "aaf4_loop"}
    for section in ("a", "b"):
        xcore = next(line for line in cells[f"biquad_{section}_loop"] if line.startswith("Xcore "))
        assert xcore.endswith(" core_loop")
    assert any(line.startswith("Xa ") and line.endswith(" biquad_a_loop") for line in cells["aaf4_loop"])
    assert any(line.startswith("Xb ") and line.endswith(" biquad_b_loop") for line in cells["aaf4_loop"])
    assert any(line.startswith("Xrin ") and line.endswith(" rin") for line in cells["aaf4_loop"])


def test_chain_loop_needs_its_instances():
    from common import TOPS

    def swapped(cell):
        return read_cell(cell).replace(" biquad_b\n", " biquad_a\n")

    with pytest.raises(SimulationError):
        stability.loop_netlist(TOPS["aaf4"], swapped)


def test_loop_vectors_follow_the_section():
    from common import TOPS

    a, b = TOPS["aaf4"].sections
    assert stability.vectors("ota1", b)["drive"] == ["v(xdut.binp)", "v(xdut.binn)"]
    assert stability.vectors("ota1", b)["probe"] == ["i(v.xdut.xb.xcore.vbrk_inp)", "i(v.xdut.xb.xcore.vbrk_inn)"]
    assert stability.vectors("ota2", a)["drive"] == ["v(xdut.xa.yp)", "v(xdut.xa.yn)"]
    assert stability.vectors("cmfb1", a)["load"] == ["v(xdut.xa.xcore.xota1.cmfb_brk)"]
    (biquad,) = TOPS["biquad"].sections
    assert stability.vectors("ota1", biquad)["drive"] == ["v(inp)", "v(inn)"]
    assert stability.vectors("ota2", biquad)["load"] == ["v(xdut.xcore.yp_brk)", "v(xdut.xcore.yn_brk)"]


def test_chain_figures_take_the_worse_section():
    margins = {("a", 0): 70.0, ("a", 7): 60.0, ("b", 0): 58.0, ("b", 7): 65.0}
    unity = {("a", 0): 1e6, ("a", 7): 2e6, ("b", 0): 3e6, ("b", 7): 4e6}
    figures = stability.figures_of("ota1", margins, unity)
    assert (figures["pm_ota1_deg"], figures["ugf_ota1_mhz"]) == (58.0, 3.0)
    assert (figures["pm_ota1_code0_deg"], figures["pm_ota1_code7_deg"]) == (58.0, 60.0)
    assert figures["ugf_ota1_code7_mhz"] == 2.0
    swapped = {("b" if section == "a" else "a", code): value for (section, code), value in margins.items()}
    assert stability.figures_of("ota1", swapped, unity)["ugf_ota1_mhz"] == 1.0


def test_injections_reach_one_section_alone():
    from common import TOPS

    first, second = TOPS["aaf4"].sections
    ota2 = stability.injections("ota2", second)
    assert ota2["v"] == [("v.xdut.xb.xcore.vbrk_yp", 1), ("v.xdut.xb.xcore.vbrk_yn", -1)]
    assert ota2["i"] == [("i.xdut.xb.xcore.ibrk_yp", 1), ("i.xdut.xb.xcore.ibrk_yn", -1)]
    assert stability.injections("cmfb1", first)["v"] == [("v.xdut.xa.xcore.xota1.vbrk_cmfb", 1)]
    biquad = TOPS["biquad"].sections[0]
    assert stability.injections("ota1", biquad)["i"][0] == ("i.xdut.xcore.ibrk_inp", 1)


def test_control_drives_one_loop_at_a_time():
    from common import TOPS

    section = TOPS["biquad"].sections[0]
    names = {loop: stability.vectors(loop, section) for loop in stability.LOOPS}
    sources = {loop: stability.injections(loop, section) for loop in stability.LOOPS}
    lines = stability.control(names, sources, [section]).splitlines()
    assert not any(line.startswith(("reset", "alterparam")) for line in lines)
    sweeps = [k for k, line in enumerate(lines) if line == stability.SWEEP]
    assert len(sweeps) == len(stability.CODES) * len(stability.LOOPS) * 2
    # between two sweeps every source driven for the first is set back to 0
    first = lines[sweeps[0] + 1:sweeps[1]]
    assert "alter @v.xdut.xcore.vbrk_inp[acmag] = 0" in first and "alter @v.xdut.xcore.vbrk_inn[acmag] = 0" in first
    assert lines[sweeps[0] - 1] == "alter @v.xdut.xcore.vbrk_inn[acmag] = -1"

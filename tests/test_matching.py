import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from meas.matching import difference, figure_names, spread, wrapped_deg
from meas.spice import SimulationError

# The record is loaded by its path, because benches/ holds a bench of the same name.
_path = Path(__file__).parent.parent / "corners" / "matching.py"
_spec = importlib.util.spec_from_file_location("matching_record", _path)
record = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(record)
Bench, Call, collect, nominal_check, read_run, shared_code = (
    record.Bench, record.Call, record.collect, record.nominal_check, record.read_run, record.shared_code)

FREQ = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])


def rc(pole_hz, gain=1.0):
    return gain / (1 + 1j * FREQ / pole_hz)


# TWO-CHANNEL FIXTURE

def test_second_channel_has_its_own_source_bias_and_load():
    from benches.common import fixture

    one, two = fixture(range_mhz=16), fixture(range_mhz=16, channels=2)
    assert fixture(range_mhz=16, channels=1) == one
    lines = two.splitlines()
    assert lines[:len(one.splitlines()) - 1] == one.splitlines()[:-1]  # all but the nodeset
    for line in ["Ibias_2 vdd ibias_2 dc 20u", "Iin_2 inn_2 inp_2 dc 0 ac 1", "Cinp_2 inp_2 0 1e-11",
                 "Rloadp_2 outp_2 vnext_2 10k", "Vnext_2 vnext_2 0 {0.33*vdd}",
                 "Xdut_2 inp_2 inn_2 outp_2 outn_2 trim0 trim1 trim2 range range_b pd pd_b ibias_2 vdd vss biquad"]:
        assert line in lines
    assert sum(line.startswith(("Vdd ", "Vtrim0 ", "Vrange ", "Vpd ", "Bpd_b ")) for line in lines) == 5
    nodeset = lines[-1].split()
    assert "v(xdut_2.v1p)={0.33*vdd}" in nodeset and "v(xdut.v1p)={0.33*vdd}" in nodeset
    assert len(nodeset) == 1 + 2 * 8


@pytest.mark.parametrize("channels", [0, -1, 1.5])
def test_fixture_refuses_channel_counts(channels):
    from benches.common import fixture

    with pytest.raises(ValueError):
        fixture(channels=channels)


# PHASE AND GAIN DIFFERENCE

def test_two_rc_responses():
    # poles at 10 and 20 MHz: atan(5/10) - atan(5/20) = 12.53 deg, and the gain ratio of 2 is 6.02 dB
    phase, gain = difference(FREQ, rc(10e6), rc(20e6, gain=2.0), 5e6)
    assert phase == pytest.approx(math.degrees(math.atan(0.5) - math.atan(0.25)), abs=1e-9)
    assert phase == pytest.approx(12.529, abs=1e-3)
    assert gain == pytest.approx(20 * math.log10(2 * abs(rc(20e6)[4]) / abs(rc(10e6)[4])), abs=1e-9)


def test_swapped_channels_change_sign():
    forward = difference(FREQ, rc(10e6), rc(20e6, gain=2.0), 2e6)
    backward = difference(FREQ, rc(20e6, gain=2.0), rc(10e6), 2e6)
    assert forward[0] > 0 and forward[1] > 0
    assert backward == pytest.approx((-forward[0], -forward[1]), abs=1e-12)


def test_phase_is_wrapped_across_180():
    first = np.full(len(FREQ), np.exp(1j * math.radians(179)))
    second = np.full(len(FREQ), np.exp(1j * math.radians(-179)))
    assert difference(FREQ, first, second, 2e6)[0] == pytest.approx(2, abs=1e-9)
    assert difference(FREQ, second, first, 2e6)[0] == pytest.approx(-2, abs=1e-9)


@pytest.mark.parametrize("phase, wrapped", [(0, 0), (180, 180), (-180, 180), (190, -170), (-190, 170),
                                            (540, 180), (-361, -1)])
def test_wrapping(phase, wrapped):
    assert wrapped_deg(phase) == pytest.approx(wrapped)


def test_frequency_between_points_fails():
    with pytest.raises(SimulationError, match="no point"):
        difference(FREQ, rc(10e6), rc(20e6), 2.5e6)


@pytest.mark.parametrize("freq, first, second", [
    (FREQ[:-1], rc(10e6), rc(20e6)),
    (FREQ, rc(10e6), rc(20e6)[:-1]),
    (FREQ, np.where(FREQ == 5e6, np.nan, rc(10e6)), rc(20e6)),
    (FREQ, rc(10e6), np.where(FREQ == 5e6, 0, rc(20e6))),
    (FREQ[::-1], rc(10e6), rc(20e6)),
])
def test_garbled_responses_fail(freq, first, second):
    with pytest.raises(SimulationError):
        difference(freq, first, second, 5e6)


# SPREAD OVER SEEDS

def test_spread():
    result = spread({1: 1.0, 2: 2.0, 3: 3.0, 4: 6.0})
    assert result.count == 4
    assert result.mean == pytest.approx(3.0)
    assert result.sigma == pytest.approx(math.sqrt(14 / 3))  # sample sigma, not population


@pytest.mark.parametrize("values, largest, seed", [
    ({1: 0.2, 2: -0.5}, -0.5, 2),
    ({1: -0.5, 2: 0.2}, -0.5, 1),
    ({1: 0.4, 2: -0.3, 3: 0.1}, 0.4, 1),
    ({1: 0.1, 2: -0.3, 3: 0.4}, 0.4, 3),
])
def test_farthest_from_zero_in_both_orders(values, largest, seed):
    result = spread(values)
    assert (result.largest, result.largest_seed) == (largest, seed)


@pytest.mark.parametrize("values", [{}, {1: 0.3}, {1: 0.3, 2: math.nan}, {1: 0.3, 2: "x"}])
def test_spread_refuses(values):
    with pytest.raises(SimulationError):
        spread(values)


# RUN FOLDERS

NAMES = figure_names()
GOOD = "code = 3\nphase_2mhz_deg = 0.19037\ngain_2mhz_db = 0.066283\nphase_5mhz_deg = -0.409136\ngain_5mhz_db = 1e-3\n"


def write_run(folder, seed, log=GOOD):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "command.log").write_text(log)


def test_figures_are_read(tmp_path):
    write_run(tmp_path / "run", 7)
    figures = read_run(tmp_path / "run", 7, NAMES)
    assert figures["phase_5mhz_deg"] == -0.409136
    assert figures["gain_5mhz_db"] == 1e-3


@pytest.mark.parametrize("log, reason", [
    (GOOD + "Warning: something\n", "unparsed line"),
    (GOOD.replace("0.19037", "0.19O37"), "not a number"),
    (GOOD.replace("0.19037", "nan"), "not finite"),
    (GOOD + "gain_5mhz_db = 2e-3\n", "printed twice"),
    (GOOD.replace("gain_2mhz_db = 0.066283\n", ""), "printed no gain_2mhz_db"),
    (GOOD + "peaking_db = 0.1\n", "unexpected figures"),
    ("", "printed no"),
    ("matching: the sweep has no point at 5e+06 Hz\n", "unparsed line"),
])
def test_garbled_logs_fail(tmp_path, log, reason):
    write_run(tmp_path / "run", 7, log)
    with pytest.raises(SimulationError, match=reason):
        read_run(tmp_path / "run", 7, NAMES)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="no run folder"):
        read_run(tmp_path / "absent", 1, NAMES)


def fake_call(tmp_path, text, returncode=0):
    return Call(tmp_path, returncode, text, 1.0)


def test_failed_and_missing_seeds_are_listed(tmp_path):
    folder = tmp_path / "spec" / "matching"
    write_run(folder / "tt_sample_1", 1)
    write_run(folder / "tt_sample_2", 2, "matching: no convergence\n")
    write_run(folder / "tt_sample_4", 4)
    write_run(folder / "tt_sample_9", 9)
    text = "matching tt mismatch: 2 of 4 runs failed: the command of bench matching exited with 1\n"
    bench = collect(fake_call(tmp_path, text, 1), "matching", 4, NAMES)
    assert sorted(bench.runs) == [1, 4]
    assert any(entry.startswith("matching seed 2: unparsed line") for entry in bench.failures)
    assert any(entry.startswith("matching seed 3: no run folder") for entry in bench.failures)
    assert any("unexpected run folder tt_sample_9" in entry for entry in bench.failures)
    assert len(bench.failures) == 3


# CHECKS ACROSS RUNS

def bench_with(name, runs):
    return Bench(name, runs=runs)


def test_nominal_difference_is_judged():
    clean = {"code": 3, "phase_2mhz_deg": -1e-10, "gain_2mhz_db": 1e-11}
    largest, failures = nominal_check({8: bench_with("matching", {None: clean})})
    assert largest == {"deg": 1e-10, "db": 1e-11}
    assert failures == []
    _, failures = nominal_check({8: bench_with("matching", {None: {**clean, "phase_2mhz_deg": 0.01}})})
    assert len(failures) == 1 and "phase_2mhz_deg" in failures[0]
    largest, _ = nominal_check({8: bench_with("matching", {})})
    assert largest is None


def test_code_must_match_the_pick():
    matched = {8: bench_with("matching", {1: {"code": 3}, 2: {"code": 3}})}
    nominal = {8: bench_with("matching", {None: {"code": 3}})}
    assert shared_code(matched, nominal, {8: bench_with("cutoff", {None: {"code": 3}})}) == (3, [])
    code, failures = shared_code(matched, nominal, {8: bench_with("cutoff", {None: {"code": 4}})})
    assert code == 3 and "picks code 4" in failures[0]
    code, failures = shared_code({8: bench_with("matching", {1: {"code": 3}, 2: {"code": 5}})}, nominal, {})
    assert code is None and failures


# PAGE

def figures(phase, gain, code=3):
    return {"code": code, **{f"phase_{mhz}mhz_deg": phase for mhz in (2, 5)},
            **{f"gain_{mhz}mhz_db": gain for mhz in (2, 5)}}


def test_page_counts_and_lists_a_failed_seed():
    matched = {mhz: bench_with(name, {1: figures(0.1, 0.01), 2: figures(-0.3, 0.02), 4: figures(0.2, -0.03)})
               for mhz, name in ((8, "matching"), (16, "matching_16"))}
    nominal = {mhz: bench_with(name, {None: figures(1e-10, 1e-11)})
               for mhz, name in ((8, "matching"), (16, "matching_16"))}
    picks = {mhz: bench_with(name, {None: {"code": 3}}) for mhz, name in ((8, "cutoff"), (16, "cutoff_16"))}
    sources = {leaf: "schematic" for leaf in record.BLOCKS}
    text, faults = record.page(matched, nominal, picks, sources, ("1.8", "27"), 4,
                               ["matching seed 3: no run folder"], schematic=True)
    assert faults == 1
    assert "| 8 MHz | 5 MHz | 3 of 4 | +0.000 deg | 0.265 deg | -0.300 deg (seed 2) |" in text
    assert "- matching seed 3: no run folder" in text
    assert "trim code 3, the code that the trim search picks" in text
    assert "Every leaf ran from its schematic" in text and "--samples 4 --schematic" in text
    assert text.startswith("This file is generated by `make matching` (corners/matching.py)")


def test_page_says_when_the_pick_differs():
    matched = {8: bench_with("matching", {1: figures(0.1, 0.01), 2: figures(-0.3, 0.02)})}
    nominal = {8: bench_with("matching", {})}
    picks = {8: bench_with("cutoff", {None: {"code": 4}})}
    sources = {leaf: "extracted by Magic" for leaf in record.BLOCKS}
    text, faults = record.page(matched, nominal, picks, sources, ("1.8", "27"), 2, [])
    assert faults == 1
    assert "did not pick it" in text and "picks code 4" in text
    assert "without mismatch failed" in text
    assert "Every leaf ran from its extracted layout." in text and "--schematic" not in text

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.spice import SimulationError, check_log, read_table

CASES = Path(__file__).parent / "cases"


# WRDATA FILES

def test_complex_columns_from_ngspice():
    table = read_table(CASES / "ac_rc.txt")
    assert set(table) == {"frequency", "zdiff"}
    assert np.iscomplexobj(table["zdiff"])

    # 2 kOhm parallel with 1 pF
    expected = 2e3 / (1 + 2j * math.pi * table["frequency"] * 2e3 * 1e-12)
    assert np.allclose(table["zdiff"], expected, rtol=1e-9)
    assert table["frequency"][0] == 1e6


def test_real_columns(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text(" time                vdiff\n 0.0  1.0\n 1e-9  -2.5e-3\n")
    table = read_table(path)
    assert table["time"].tolist() == [0.0, 1e-9]
    assert table["vdiff"].tolist() == [1.0, -2.5e-3]
    assert not np.iscomplexobj(table["vdiff"])


def test_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="no simulator output"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time vdiff\n",
    " time vdiff\n 0.0 1.0\n 1e-9\n",
    " time vdiff\n 0.0 1.0\n 1e-9 1.0 2.0\n",
    " time vdiff\n 0.0 1.0\n 1e-9 1.0e\n",
    " time vdiff\n 0.0 nan\n",
    " time vdiff\n 0.0 inf\n",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_table(path)


# LOGS

@pytest.mark.parametrize("line", [
    "Error: parameter 'code' not found,",
    "  Error on line 12 : bad syntax",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "Warning: singular matrix:  check node outp",
    "noise simulation(s) aborted",
    "Fatal error: out of memory",
    "unrecognized parameter (bogus) - ignored",
])
def test_log_errors(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(f"Circuit: * cutoff\n{line}\nNo. of Data Rows : 351\n")
    with pytest.raises(SimulationError):
        check_log(path)


def test_clean_log(tmp_path):
    path = tmp_path / "run.log"
    text = "Circuit: * cutoff\nUsing SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 351\n"
    path.write_text(text)
    assert check_log(path) == text


def test_missing_log(tmp_path):
    with pytest.raises(SimulationError):
        check_log(tmp_path / "absent.log")


# TRIM PICK INSIDE NGSPICE

def run_pick(folder, scale, start_code, *target):
    """Search files of the falling ladder times scale, then a deck that picks from them."""
    from benches.common import TRIM_PULSE, pick_control
    from test_trim import FALLING, write_response

    for code, f0 in FALLING.items():
        write_response(folder / f"search_code{code}.txt", scale * f0)
    deck = folder / "pick.sp"
    deck.write_text("\n".join([
        "* pick",
        "Vdd vdd 0 1.8",
        *(f"Vtrim{bit} t{bit} 0 dc {1.8 * (start_code >> bit & 1):g} pulse(0 {1.8 * (start_code >> bit & 1):g} {TRIM_PULSE})"
          for bit in range(3)),
        *(f"Rtrim{bit} t{bit} 0 1k" for bit in range(3)),
        ".control",
        "set num_threads=1",
        "op",
        pick_control(*target),
        "op",
        "let picked = (v(t0) + 2 * v(t1) + 4 * v(t2)) / 1.8",
        "echo picked = $&picked",
        "tran 1n 4n",
        "let late = (v(t0)[length(v(t0)) - 1] + 2 * v(t1)[length(v(t1)) - 1] + 4 * v(t2)[length(v(t2)) - 1]) / 1.8",
        "echo picked in a transient = $&late",
        ".endc",
        ".end",
        "",
    ]))
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True).stdout


def test_pick_sets_the_code(tmp_path):
    log = run_pick(tmp_path, 1, 7)
    assert "analysis_code = 2" in log
    assert "picked = 2\n" in log
    assert "picked in a transient = 2\n" in log


def test_pick_for_the_16mhz_range(tmp_path):
    log = run_pick(tmp_path, 2, 0, 16e6)
    assert "analysis_code = 2" in log
    assert "picked = 2\n" in log


def test_pick_for_16mhz_files_at_the_8mhz_target(tmp_path):
    log = run_pick(tmp_path, 2, 0)
    assert "analysis_code = 7" in log


# BENCH RANGE

def test_bench_range():
    from benches.common import bench_range

    assert bench_range([]) == 8
    assert bench_range(["--range", "16"]) == 16
    assert bench_range(["--range", "8"]) == 8


@pytest.mark.parametrize("argv", [["--range", "12"], ["--range"], ["--range", "sixteen"], ["16"]])
def test_bench_range_refuses(argv):
    from benches.common import bench_range

    with pytest.raises(SystemExit):
        bench_range(argv)


@pytest.mark.parametrize("range_mhz, range_pins, levels", [
    (8, None, ("0", "{vdd}")),
    (16, None, ("{vdd}", "0")),
    (8, "low", ("0", "0")),
    (16, "high", ("{vdd}", "{vdd}")),
])
def test_range_pin_drivers(range_mhz, range_pins, levels):
    from benches.common import fixture

    lines = fixture(range_mhz=range_mhz, range_pins=range_pins).splitlines()
    for pin, level in zip(("range", "range_b"), levels):
        assert f"V{pin} {pin}_drive 0 dc {level} pulse(0 {level} 0 1n 1n 1 2)" in lines
        assert f"R{pin} {pin}_drive {pin} 1k" in lines
    assert "Xdut inp inn outp outn trim0 trim1 trim2 range range_b pd pd_b ibias vdd vss biquad" in lines


def test_pick_fails_without_search(tmp_path):
    from benches.common import TRIM_PULSE, pick_control

    deck = tmp_path / "pick.sp"
    deck.write_text("\n".join([
        "* pick",
        ".param code=7",
        "Vcode set 0 {code}",
        "Rcode set 0 1k",
        ".control",
        "set num_threads=1",
        "op",
        pick_control(),
        "echo after the pick",
        ".endc",
        ".end",
        "",
    ]))
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True).stdout
    assert "after the pick" not in log
    assert "no trim code was picked" in log

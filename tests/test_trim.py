import math

import numpy as np
import pytest

from benches.common import search
from meas.spice import SimulationError
from meas.trim import best_code, error_pct

# falling with code, as added capacitance lowers the cutoff
FALLING = {0: 9.69e6, 1: 8.76e6, 2: 7.98e6, 3: 7.33e6, 4: 6.77e6, 5: 6.30e6, 6: 5.88e6, 7: 5.52e6}
RISING = {code: FALLING[7 - code] for code in range(8)}


# ERROR

def test_error_both_sides():
    assert error_pct(8.4e6) == pytest.approx(5.0, rel=1e-12)
    assert error_pct(7.6e6) == pytest.approx(5.0, rel=1e-12)
    assert error_pct(8e6) == 0.0


# BEST CODE

@pytest.mark.parametrize("cutoffs, expected", [(FALLING, 2), (RISING, 5)])
def test_best_code_in_any_order(cutoffs, expected):
    ascending = sorted(cutoffs.items())
    descending = ascending[::-1]
    for given in (dict(ascending), dict(descending), ascending, descending):
        code, error = best_code(given)
        assert code == expected
        assert error == pytest.approx(100 * 0.02e6 / 8e6, rel=1e-9)


def test_nearest_code_wins_over_lower_code():
    cutoffs = {code: 5e6 for code in range(8)}
    cutoffs[6] = 8.1e6
    cutoffs[1] = 7.8e6
    for given in (sorted(cutoffs.items()), sorted(cutoffs.items(), reverse=True)):
        assert best_code(given)[0] == 6


def test_tie_goes_to_lower_code():
    cutoffs = {code: 5e6 for code in range(8)}
    cutoffs[3] = 8.4e6
    cutoffs[6] = 7.6e6
    for given in (sorted(cutoffs.items()), sorted(cutoffs.items(), reverse=True)):
        assert best_code(given) == (3, pytest.approx(5.0))


# INCOMPLETE SEARCH

def test_empty_search():
    with pytest.raises(SimulationError):
        best_code({})


def test_missing_code():
    cutoffs = dict(FALLING)
    del cutoffs[5]
    with pytest.raises(SimulationError, match="missing"):
        best_code(cutoffs)


def test_unknown_code():
    with pytest.raises(SimulationError):
        best_code({**FALLING, 8: 8e6})


def test_repeated_code():
    with pytest.raises(SimulationError, match="twice"):
        best_code(list(FALLING.items()) + [(2, 8e6)])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -8e6, 0.0, None, "8e6x"])
def test_invalid_cutoff(bad):
    with pytest.raises(SimulationError):
        best_code({**FALLING, 4: bad})


# SEARCH OVER SIMULATOR FILES

def write_response(path, f0):
    freq = 10e3 * 10 ** (np.arange(0, 4.31, 0.02))
    x = freq / f0
    response = 20e3 / (1 - x**2 + 1j * x * math.sqrt(2))
    rows = [" frequency           zdiff               zdiff"]
    rows += [f" {f:.12e}  {h.real:.12e}  {h.imag:.12e}" for f, h in zip(freq, response)]
    path.write_text("\n".join(rows) + "\n")


def test_search_files(tmp_path):
    for code, f0 in FALLING.items():
        write_response(tmp_path / f"search_code{code}.txt", f0)
    code, error, cutoffs = search(tmp_path)
    assert code == 2
    assert cutoffs[0] == pytest.approx(9.69e6, rel=1e-3)
    assert error == pytest.approx(0.25, abs=0.05)


def test_search_missing_file(tmp_path):
    for code, f0 in FALLING.items():
        if code != 6:
            write_response(tmp_path / f"search_code{code}.txt", f0)
    with pytest.raises(SimulationError, match="search_code6"):
        search(tmp_path)


def test_search_garbled_file(tmp_path):
    for code, f0 in FALLING.items():
        write_response(tmp_path / f"search_code{code}.txt", f0)
    path = tmp_path / "search_code3.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="search_code3"):
        search(tmp_path)


def test_search_real_valued_file(tmp_path):
    for code, f0 in FALLING.items():
        write_response(tmp_path / f"search_code{code}.txt", f0)
    (tmp_path / "search_code1.txt").write_text(" frequency           zdiff\n 1e6  2e3\n 2e6  1e3\n")
    with pytest.raises(SimulationError, match="complex"):
        search(tmp_path)


def test_search_for_the_16mhz_range(tmp_path):
    doubled = {code: 2 * f0 for code, f0 in FALLING.items()}
    for code, f0 in doubled.items():
        write_response(tmp_path / f"search_code{code}.txt", f0)
    code, error, _ = search(tmp_path, target=16e6)
    assert code == 2
    assert error == pytest.approx(0.25, abs=0.05)

    # the 8 MHz target on the same files lands at the slow end
    assert search(tmp_path)[0] == 7

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "corners"))
from crossings import Run  # noqa: E402
from trim_table import CORNERS, RANGES, page, worst_peaking  # noqa: E402


def figures(best=3, peaking=0.1):
    values = {"code": best}
    for code in range(8):
        values[f"f3db_code{code}_mhz"] = 12.0 - code
        values[f"peaking_code{code}_db"] = peaking * (7 - code)
    return values


def full_runs(**kwargs):
    return {(bench, corner): Run(bench, corner, figures=figures(**kwargs))
            for bench in RANGES.values() for corner in CORNERS}


def test_every_code_and_the_best_in_bold():
    text, failures = page(full_runs())
    assert failures == 0
    assert "| 3 | **9.00 MHz, 0.40 dB** | **9.00 MHz, 0.40 dB** |" in text
    assert "| 0 | 12.00 MHz, 0.70 dB | 12.00 MHz, 0.70 dB |" in text
    assert "## 8 MHz range" in text and "## 16 MHz range" in text
    assert "Every run printed its figures." in text


def test_codes_over_one_db_are_listed():
    text, failures = page(full_runs(peaking=0.2))
    assert failures == 0
    assert "- tt, code 0: 1.40 dB" in text
    assert "- ss, code 1: 1.20 dB" in text
    assert "code 2:" not in text.split("## 16 MHz range")[0].split("| 7 |")[1]


def test_worst_away_from_the_best_code_in_both_orders():
    low, high = figures(best=0), figures(best=7, peaking=0.05)
    assert worst_peaking({"tt": low, "ff": high}) == (pytest.approx(0.6), "tt", 1)
    assert worst_peaking({"ff": high, "tt": low}) == (pytest.approx(0.6), "tt", 1)
    high["peaking_code2_db"] = 2.5
    assert worst_peaking({"tt": low, "ff": high}) == (2.5, "ff", 2)
    assert worst_peaking({"ff": high, "tt": low}) == (2.5, "ff", 2)
    assert worst_peaking({}) is None


def test_failed_run_and_missing_figure_are_listed():
    runs = full_runs()
    runs[("cutoff", "ff")] = Run("cutoff", "ff", failure="signoff exited with 2: no netlist")
    del runs[("cutoff_16", "tt")].figures["peaking_code5_db"]
    text, failures = page(runs)
    assert failures == 2
    assert "- cutoff at ff: signoff exited with 2: no netlist" in text
    assert "- cutoff_16 at tt: printed no peaking_code5_db" in text
    assert "| 3 | **9.00 MHz, 0.40 dB** | **9.00 MHz, 0.40 dB** | failed |" in text

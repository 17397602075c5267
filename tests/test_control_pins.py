import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "corners"))
from crossings import Run  # noqa: E402
from range_pins import CORNERS, STATES, benches, page  # noqa: E402

ROWS = [
    {"name": "pm_ota1", "figure": "stability.pm_ota1_deg", "min": 55, "unit": "deg"},
    {"name": "startup", "figure": "startup.settle_us", "max": 5, "unit": "us"},
]


def full_runs(pm=70.0, settle=1.0):
    runs = {}
    for state in STATES:
        names = benches(state)
        for corner in CORNERS:
            cutoff = {f"f3db_code{code}_mhz": 12.0 - code for code in range(8)}
            cutoff["peaking_code3_db"] = 0.0
            runs[(names["cutoff"], corner)] = Run(names["cutoff"], corner, figures=cutoff)
            runs[(names["stability"], corner)] = Run(names["stability"], corner, figures={"pm_ota1_deg": pm})
            runs[(names["startup"], corner)] = Run(names["startup"], corner, figures={"settle_us": settle})
    return runs


def test_every_state_met():
    text, faults = page(full_runs(), ROWS)
    assert faults == 0
    assert "## Range and range_b both at 0 V" in text and "## Range and range_b both at vdd" in text
    assert "| tt | 12.00 | 11.00 | 10.00 | 9.00 | 8.00 | 7.00 | 6.00 | 5.00 | 0.00 dB |" in text
    assert "| pm_ota1 | stability_pins_low.pm_ota1_deg | at least 55 deg | 70 met | 70 met | 70 met | 70 met |" in text
    assert "Every run printed its figures and met every judged row." in text


def test_missed_margin_and_failed_run_are_listed():
    runs = full_runs(pm=40.0)
    runs[("startup_pins_high", "ff")] = Run("startup_pins_high", "ff", failure="signoff exited with 2")
    text, faults = page(runs, ROWS)
    failures = text.split("## Failures")[1]
    assert "- pm_ota1 at ss: 40 deg against at least 55 deg" in failures
    assert "- startup_pins_high at ff: signoff exited with 2" in failures
    assert faults == 2 * len(CORNERS) + 1


def test_missing_peaking_fails():
    runs = full_runs()
    del runs[("cutoff_pins_low", "tt")].figures["peaking_code3_db"]
    text, faults = page(runs, ROWS)
    assert "- cutoff_pins_low at tt: printed no peaking_code3_db" in text
    assert faults == 1

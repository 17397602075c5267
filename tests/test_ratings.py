import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path[:0] = [str(ROOT / "corners"), str(ROOT / "benches")]
from crossings import Run  # noqa: E402
from protection import change, page as protection_page  # noqa: E402
from ratings import PEAKS_MA, largest_safe, page as ratings_page, parse  # noqa: E402

from meas.spice import SimulationError  # noqa: E402

CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
           {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"}]


def line(bench, corner, peak, stress):
    return (f"{bench} {corner} peak_ma={float(peak)}: difference_v=0.75, highest_v=1.07, lowest_v=0.2, "
            f"pair_stress_v={stress}, recover_us=0.25, code=3")


def sweep_text(bench, corner, stresses):
    return "\n".join(line(bench, corner, peak, stress) for peak, stress in zip(PEAKS_MA, stresses)) + "\n"


# RATINGS

def test_sweep_lines_are_read():
    stresses = [1.4 + 0.05 * k for k in range(len(PEAKS_MA))]
    sweep, failure = parse(sweep_text("burst", "tt", stresses) + "row burst_rails, met\n", "burst", "tt")
    assert failure == ""
    assert sweep[1.5]["pair_stress_v"] == pytest.approx(1.45)
    assert sorted(sweep) == [float(peak) for peak in PEAKS_MA]


def test_sweep_of_another_corner_or_range_is_not_read():
    stresses = [1.4] * len(PEAKS_MA)
    assert parse(sweep_text("burst_16", "tt", stresses), "burst", "tt")[1]
    assert parse(sweep_text("burst", "ss_hot", stresses), "burst", "tt")[1]


def test_missing_and_garbled_sweeps_fail():
    stresses = [1.4] * len(PEAKS_MA)
    text = sweep_text("burst", "tt", stresses)
    assert "no figures at 32 mA" in parse("\n".join(text.splitlines()[:-1]), "burst", "tt")[1]
    assert "unparsed" in parse(text.replace("pair_stress_v=1.4", "pair_stress_v=abc", 1), "burst", "tt")[1]
    assert "unparsed" in parse(text.replace("pair_stress_v=1.4, ", "", 1), "burst", "tt")[1]


def test_largest_safe_stops_at_the_first_overstress():
    # 4 mA overstresses, so 6 mA passing again does not count
    sweep = {1.0: {"pair_stress_v": 1.5}, 2.0: {"pair_stress_v": 1.9}, 4.0: {"pair_stress_v": 2.1},
             6.0: {"pair_stress_v": 1.97}}
    assert largest_safe(sweep) == 2.0
    assert largest_safe({1.0: {"pair_stress_v": 1.99}}) is None
    assert largest_safe({2.0: {"pair_stress_v": 1.98}, 1.0: {"pair_stress_v": 1.5}}) == 2.0


def test_ratings_page_names_the_smallest_safe_burst():
    rising = [1.4 + 0.1 * k for k in range(len(PEAKS_MA))]  # 1.98 V is passed at the seventh peak
    flat = [1.5] * len(PEAKS_MA)
    results = {}
    for bench in ("burst", "burst_16"):
        results[(bench, "tt")] = parse(sweep_text(bench, "tt", flat), bench, "tt")
        results[(bench, "ss_hot")] = parse(sweep_text(bench, "ss_hot", rising), bench, "ss_hot")
    text, faults = ratings_page(CORNERS, results)
    assert faults == 0
    assert f"at least {max(PEAKS_MA):g} mA" in text
    assert f"The smallest safe burst is {PEAKS_MA[5]:g} mA, at ss_hot" in text


def test_ratings_page_lists_a_failed_run():
    flat = [1.5] * len(PEAKS_MA)
    results = {(bench, name): parse(sweep_text(bench, name, flat), bench, name)
               for bench in ("burst", "burst_16") for name in ("tt", "ss_hot")}
    results[("burst_16", "ss_hot")] = ({}, "signoff exited with 2")
    text, faults = ratings_page(CORNERS, results)
    assert faults == 1
    assert "- burst_16 at ss_hot failed: signoff exited with 2" in text
    assert "The smallest safe burst" not in text


# PROTECTION

def test_change_signs():
    # HD3 from -88.0 to -87.2 dBc is 0.8 dB worse; noise from 1.10 to 1.12 pA is 1.8% more
    assert change("hd3_dbc", -87.2, -88.0) == pytest.approx(0.8)
    assert change("hd3_dbc", -88.0, -87.2) == pytest.approx(-0.8)
    assert change("input_pa", 1.12, 1.10) == pytest.approx(1.818, abs=1e-3)
    assert change("input_pa", 1.10, 1.12) == pytest.approx(-1.786, abs=1e-3)


def protection_runs(hd3_with, noise_with):
    runs = {}
    for corner in ("tt", "ss"):
        for suffix in ("", "_16"):
            for variant, hd3, noise in (("", hd3_with, noise_with), ("_without_clamp", -88.0, 1.10)):
                runs[(f"distortion{suffix}{variant}", corner)] = Run("d", corner, figures={"hd3_dbc": hd3})
                runs[(f"noise{suffix}{variant}", corner)] = Run("n", corner, figures={"input_pa": noise})
    return runs


def test_protection_page_within_bounds():
    text, faults = protection_page(["tt", "ss"], protection_runs(-87.5, 1.11))
    assert faults == 0
    assert "+0.50 dB" in text and "+0.91%" in text


def test_protection_page_marks_a_change_over_its_bound():
    text, faults = protection_page(["tt", "ss"], protection_runs(-86.9, 1.13))
    assert faults == 8  # both figures at both corners in both ranges
    assert "- distortion at tt: +1.10 dB, against under 1 dB" in text


def test_protection_page_lists_a_missing_figure():
    runs = protection_runs(-87.5, 1.11)
    runs[("noise_16_without_clamp", "ss")] = Run("noise_16_without_clamp", "ss", failure="exited with 1")
    text, faults = protection_page(["tt", "ss"], runs)
    assert faults == 1
    assert "- noise_16_without_clamp at ss failed: exited with 1" in text


# BENCH OPTIONS

def test_bench_options():
    from common import bench_options

    assert bench_options([]) == (8, False, None, None, "biquad")
    assert bench_options(["--range", "16", "--without-clamp"]) == (16, True, None, None, "biquad")
    assert bench_options(["--range-pins", "high"], equal_pins=True) == (8, False, "high", None, "biquad")
    with pytest.raises(SystemExit):
        bench_options(["--without"])
    with pytest.raises(SystemExit):
        bench_options(["--range-pins", "high"])  # a bench that does not take the equal states
    with pytest.raises(SystemExit):
        bench_options(["--range-pins", "middle"], equal_pins=True)


def test_copy_without_the_clamp(tmp_path):
    from common import cell_file

    assert cell_file({"without_clamp": False}, "biquad") == ROOT / "cells" / "biquad.spice"
    assert cell_file({"without_clamp": True, "dir": tmp_path}, "core") == ROOT / "cells" / "core.spice"
    copy = cell_file({"without_clamp": True, "dir": tmp_path}, "biquad")
    text = copy.read_text()
    original = (ROOT / "cells" / "biquad.spice").read_text()
    assert " clamp\n" not in text and " clamp\n" in original
    assert len(original.splitlines()) == len(text.splitlines())


def test_copy_needs_exactly_one_clamp(tmp_path, monkeypatch):
    import common

    fake = tmp_path / "cells"
    fake.mkdir()
    (fake / "biquad.spice").write_text(".subckt biquad a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setattr(common, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        common.cell_file({"without_clamp": True, "dir": tmp_path}, "biquad")

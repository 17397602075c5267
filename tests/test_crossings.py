import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "corners"))
from crossings import (CHAIN, CHAIN_BENCHES, CHAIN_CONFIG, CONFIG, CROSSING_CORNERS, PROJECT, ROOT, Range, Run,  # noqa: E402
                       bounds, chain_section, crossings_page, hd3_table, judged_rows, least_margin, load, meets,
                       overload_page, parse, range_benches, with_chain)

LIMITS = {"spec": [
    {"name": "cutoff", "figure": "cutoff.error_pct", "max": 6, "unit": "%"},
    {"name": "transimpedance", "figure": "transimpedance.passband_dbohm", "min": 84, "max": 88},
    {"name": "cutoff_mismatch", "figure": "cutoff.error_pct", "max": 6, "samples": 20},
    {"name": "power", "figure": "power.supply_mw", "max": 8},
]}
PROJECT_ROWS = {"spec": [
    {"name": "ota_saturation_margin", "figure": "operating.critical_margin_mv", "min": 50},
    {"name": "cutoff_16", "figure": "cutoff_16.error_pct", "max": 6, "unit": "%"},
    {"name": "transimpedance_16", "figure": "transimpedance_16.passband_dbohm", "min": 84, "max": 88},
    {"name": "cutoff_mismatch_16", "figure": "cutoff_16.error_pct", "max": 6, "samples": 20},
]}
CORNERS = [{"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"},
           {"name": "ff_cold", "process": "ff", "vdd": 1.98, "temp": -20, "res": "low", "cap": "low"}]


# PARSING

def test_figures_are_read():
    text = "transimpedance ss_hot: passband_dbohm=87.343, code=3\nNot a sign-off.\n"
    run = parse(text, 0, "transimpedance", "ss_hot")
    assert run.failure == ""
    assert run.figures == {"passband_dbohm": 87.343, "code": 3.0}


def test_negative_and_exponent_values():
    run = parse("offset ff_cold: ota_mv=-1.6209e-11, output_cm_error_mv=-4.5061\n", 0, "offset", "ff_cold")
    assert run.figures == {"ota_mv": -1.6209e-11, "output_cm_error_mv": -4.5061}


def test_failed_run_keeps_its_reason():
    text = "startup ss_hot: the command of bench startup exited with 1: no convergence\n"
    run = parse(text, 1, "startup", "ss_hot")
    assert run.figures == {}
    assert "exited with 1: no convergence" in run.failure


def test_missed_row_keeps_its_figures():
    text = ("startup ss_typical_passives: settle_us=1000, settle_allvdd_us=1.19\n"
            "row startup, missed on the schematic: 1000 us (at most 5) at ss_typical_passives\n")
    run = parse(text, 1, "startup", "ss_typical_passives")
    assert run.failure == ""
    assert run.figures == {"settle_us": 1000.0, "settle_allvdd_us": 1.19}
    assert "exited with 1" in parse(text.splitlines()[0], 1, "startup", "ss_typical_passives").failure
    assert "exited with 2" in parse(text, 2, "startup", "ss_typical_passives").failure


def test_refused_run_keeps_its_reason():
    run = parse("SIGNOFF ERROR: another run is using it\n", 2, "cutoff", "ss_hot")
    assert "another run is using it" in run.failure


def test_missing_and_garbled_lines_fail():
    assert parse("Not a sign-off.\n", 0, "cutoff", "ss_hot").failure
    assert parse("cutoff ff_cold: error_pct=1\n", 0, "cutoff", "ss_hot").failure
    assert parse("cutoff ss_hot: error_pct=abc\n", 0, "cutoff", "ss_hot").failure
    assert parse("cutoff ss_hot: error_pct=nan\n", 0, "cutoff", "ss_hot").failure
    assert parse("cutoff ss_hot: error_pct 1.2\n", 0, "cutoff", "ss_hot").failure
    assert parse("cutoff ss_hot: a=1, a=2\n", 0, "cutoff", "ss_hot").failure
    assert parse("cutoff ss_hot: a=1\ncutoff ss_hot: a=1\n", 0, "cutoff", "ss_hot").failure


# LIMITS

def test_rows_follow_the_benches_once():
    rows = judged_rows(LIMITS, ("cutoff", "transimpedance"))
    assert [row["name"] for row in rows] == ["cutoff", "transimpedance"]


def test_bounds_and_judgement():
    low, both = {"min": 55, "unit": "deg"}, {"min": 84, "max": 88}
    assert bounds(low) == "at least 55 deg"
    assert bounds(both) == "84 to 88"
    assert meets(55, low) and not meets(54.9, low)
    assert meets(88, both) and not meets(88.1, both) and not meets(83.9, both)
    assert not meets(-math.inf, low)


def test_ranges_have_twins_except_the_blocks_alone():
    assert range_benches(8)[-2:] == ("offset", "clamp")
    assert range_benches(16) == ("cutoff_16", "transimpedance_16", "stability_16", "startup_16",
                                 "noise_16", "distortion_16", "powerdown_16", "burst_16")


def test_each_range_reads_its_own_rows():
    assert [row["name"] for row in judged_rows(PROJECT_ROWS, range_benches(16))] == ["cutoff_16", "transimpedance_16"]
    assert judged_rows(LIMITS, range_benches(16)) == []
    assert judged_rows(PROJECT_ROWS, range_benches(8)) == []


def test_project_configurations_hold_the_twins():
    rows = judged_rows(load(PROJECT), range_benches(16))
    assert {row["figure"].split(".")[0] for row in rows} == set(range_benches(16))
    benches = {bench["name"]: bench.get("command", bench.get("deck")) for bench in load(CONFIG)["bench"]}
    assert benches["overload_16"].endswith("benches/overload.py --range 16")
    assert "--range" not in benches["overload"]
    assert (ROOT / "benches" / "overload.py").exists()


# PAGES

FALLING_16 = {0: 19.38, 1: 17.52, 2: 15.96, 3: 14.66, 4: 13.54, 5: 12.60, 6: 11.76, 7: 11.04}
RISING_16 = {code: FALLING_16[7 - code] for code in range(8)}


def cutoff(frequencies, code, error, **more):
    return {"error_pct": error, "code": code, **{f"f3db_code{c}_mhz": f for c, f in frequencies.items()}, **more}


def band(mhz, benches, rows):
    return Range(mhz, benches, judged_rows(rows, benches), "the rows")


def test_failed_run_is_listed_never_blank():
    runs = {
        ("cutoff", "ss_hot"): Run("cutoff", "ss_hot", figures=cutoff({c: f / 2 for c, f in FALLING_16.items()}, 2, 7.5)),
        ("cutoff", "ff_cold"): Run("cutoff", "ff_cold", failure="signoff exited with 1: timestep too small"),
        ("transimpedance", "ss_hot"): Run("transimpedance", "ss_hot", figures={"passband_dbohm": 86.0}),
        ("transimpedance", "ff_cold"): Run("transimpedance", "ff_cold", figures={}),
    }
    page, faults = crossings_page(CORNERS, [band(8, ("cutoff", "transimpedance"), LIMITS)], runs)
    assert page.splitlines()[0].startswith("This file is generated by `make crossings`")
    assert "| cutoff | cutoff.error_pct | at most 6 % | **7.5 missed** | failed to run |" in page
    assert "| 86 met | no figure |" in page
    failures = page.split("## Failures")[1]
    assert "- cutoff at ff_cold failed to run: signoff exited with 1: timestep too small" in failures
    assert "- transimpedance at ff_cold printed no passband_dbohm." in failures
    assert "- cutoff at ss_hot: 7.5 % against at most 6 %" in failures
    assert faults == 3


def test_sixteen_megahertz_rows_and_trim_table():
    runs = {
        ("cutoff_16", "ss_hot"): Run("cutoff_16", "ss_hot", figures=cutoff(FALLING_16, 2, 0.25)),
        ("cutoff_16", "ff_cold"): Run("cutoff_16", "ff_cold", figures=cutoff(RISING_16, 5, 0.25)),
        ("transimpedance_16", "ss_hot"): Run("transimpedance_16", "ss_hot", figures={"passband_dbohm": 88.5}),
        ("transimpedance_16", "ff_cold"): Run("transimpedance_16", "ff_cold", figures={"passband_dbohm": 84.2}),
    }
    page, faults = crossings_page(CORNERS, [band(16, ("cutoff_16", "transimpedance_16"), PROJECT_ROWS)], runs)
    assert "## 16 MHz range" in page and "## 8 MHz range" not in page
    assert "| ss_hot | 19.38 | 17.52 | **15.96** | 14.66 | 13.54 | 12.60 | 11.76 | 11.04 | 2 | 0.25% |" in page
    assert "| ff_cold | 11.04 | 11.76 | 12.60 | 13.54 | 14.66 | **15.96** | 17.52 | 19.38 | 5 | 0.25% |" in page
    assert "| transimpedance_16 | transimpedance_16.passband_dbohm | 84 to 88 | **88.5 missed** | 84.2 met |" in page
    assert "- transimpedance_16 at ss_hot: 88.5 against 84 to 88" in page.split("## Failures")[1]
    assert faults == 1


def test_trim_pick_far_from_the_range_target_fails():
    # The same table read against 8 MHz instead of 16 MHz would make code 7 the nearest.
    for table, picked, nearest in ((FALLING_16, 7, 2), (RISING_16, 2, 5)):
        runs = {("cutoff_16", name): Run("cutoff_16", name, figures=cutoff(table, picked, 0.25))
                for name in ("ss_hot", "ff_cold")}
        page, faults = crossings_page(CORNERS, [band(16, ("cutoff_16",), PROJECT_ROWS)], runs)
        assert f"- cutoff_16 at ss_hot picked code {picked}, but code {nearest} is nearest 16 MHz" in page
        assert faults == 2


def test_missing_or_garbled_trim_table_fails():
    incomplete = cutoff(FALLING_16, 2, 0.25)
    del incomplete["f3db_code4_mhz"]
    runs = {
        ("cutoff_16", "ss_hot"): Run("cutoff_16", "ss_hot", figures=incomplete),
        ("cutoff_16", "ff_cold"): Run("cutoff_16", "ff_cold", figures=cutoff({**FALLING_16, 6: -11.76}, 2, 0.25)),
    }
    page, faults = crossings_page(CORNERS, [band(16, ("cutoff_16",), PROJECT_ROWS)], runs)
    assert "- cutoff_16 at ss_hot printed no f3db_code4_mhz." in page
    assert "- cutoff_16 at ff_cold printed no usable trim table" in page
    assert page.count("| no figure |") == 2
    assert faults == 2


def test_bench_without_a_row_fails():
    runs = {(bench, name): Run(bench, name, figures=cutoff(FALLING_16, 2, 0.25, input_pa=1.0))
            for bench in ("cutoff_16", "noise_16") for name in ("ss_hot", "ff_cold")}
    page, faults = crossings_page(CORNERS, [band(16, ("cutoff_16", "noise_16"), PROJECT_ROWS)], runs)
    assert "- No row in the rows judges the noise_16 bench." in page
    assert faults == 1


def overload_runs(recover_8, recover_16):
    runs = {}
    for bench, times in (("overload", recover_8), ("overload_16", recover_16)):
        for name, recover in zip(("ss_hot", "ff_cold"), times):
            runs[(bench, name)] = Run(bench, name, figures={
                "recover_us": recover, "settle_before_us": 0.002, "burst_peak_diff_v": 1.2})
    return runs


def test_slowest_recovery_in_both_orders():
    page, faults = overload_page(CORNERS, overload_runs((0.56, 0.29), (0.31, 0.47)))
    eight, sixteen = page.split("## 16 MHz range")
    assert "The slowest recovery is 0.56 us, at ss_hot." in eight
    assert "The slowest recovery is 0.47 us, at ff_cold." in sixteen
    assert "Every run printed its figures, and the filter recovered everywhere." in page
    assert faults == 0


TRANSMIT_ROWS = {"spec": [
    {"name": "burst_difference", "figure": "burst.difference_v", "max": 0.9, "unit": "V"},
    {"name": "wake_16", "figure": "powerdown_16.wake_us", "max": 2, "unit": "us"},
]}


def test_transmit_rows_are_judged_in_the_overload_page():
    runs = overload_runs((0.56, 0.29), (0.31, 0.47))
    for name, value in (("ss_hot", 0.95), ("ff_cold", 0.67)):
        runs[("burst", name)] = Run("burst", name, figures={"difference_v": value})
        runs[("powerdown_16", name)] = Run("powerdown_16", name, figures={"wake_us": 0.6})
    page, faults = overload_page(CORNERS, runs, ranges=(8, 16), rows=TRANSMIT_ROWS)
    assert "**0.95 missed**" in page and "0.67 met" in page
    assert "- burst_difference at ss_hot: 0.95 V against at most 0.9 V" in page.split("## Failures")[1]
    assert faults == 1


def test_rows_bound_to_named_corners_are_left_out_elsewhere():
    rows = {"spec": [
        {"name": "pd_current", "figure": "powerdown.current_ua", "max": 10, "unit": "uA"},
        {"name": "pd_current_typical", "figure": "powerdown.current_ua", "max": 1, "unit": "uA", "corners": ["tt"]},
        {"name": "pd_level", "figure": "powerdown.level_mv", "max": 50, "corners": ["tt", "ss_hot"]},
    ]}
    runs = {(bench, name): Run(bench, name, figures={"current_ua": 7.1, "level_mv": 60 if name == "ff_cold" else 20})
            for bench in ("powerdown",) for name in ("ss_hot", "ff_cold")}
    for name in ("ss_hot", "ff_cold"):
        falling = {code: f / 2 for code, f in FALLING_16.items()}
        runs[("cutoff", name)] = Run("cutoff", name, figures=cutoff(falling, 2, 0.25))
    page, faults = crossings_page(CORNERS, [band(8, ("powerdown",), rows)], runs)
    assert "pd_current_typical" not in page
    assert "7.1 met" in page
    assert "| pd_level | powerdown.level_mv | at most 50 | 20 met | not bound here |" in page
    assert faults == 0


def test_failed_transmit_run_is_listed():
    runs = overload_runs((0.56, 0.29), (0.31, 0.47))
    for name in ("ss_hot", "ff_cold"):
        runs[("burst", name)] = Run("burst", name, figures={"difference_v": 0.7})
        runs[("powerdown_16", name)] = Run("powerdown_16", name, figures={"wake_us": 0.6})
    runs[("powerdown_16", "ff_cold")] = Run("powerdown_16", "ff_cold", failure="signoff exited with 1: no convergence")
    page, faults = overload_page(CORNERS, runs, ranges=(8, 16), rows=TRANSMIT_ROWS)
    assert "- powerdown_16 at ff_cold failed to run: signoff exited with 1: no convergence" in page
    assert faults == 1


def test_unrecovered_overload_is_marked():
    runs = overload_runs((1000, 0.29), (0.31, 0.47))
    runs[("overload", "ss_hot")].figures["burst_peak_diff_v"] = 1.26
    page, faults = overload_page(CORNERS, runs)
    assert "| 1000 us | 0.002 us | 1.26 V | **never recovered** |" in page
    assert "| 0.29 us | 0.002 us | 1.2 V | recovered |" in page
    assert "The filter never recovered at ss_hot." in page
    assert "- overload at ss_hot never recovered from the burst." in page.split("## Failures")[1]
    assert faults == 1

    del runs[("overload_16", "ff_cold")].figures["recover_us"]
    page, faults = overload_page(CORNERS, runs)
    assert "- overload_16 at ff_cold failed to run: printed no recover_us" in page
    assert "The slowest recovery is 0.31 us, at ss_hot." in page.split("## 16 MHz range")[1]
    assert faults == 2

    runs[("overload_16", "ss_hot")] = Run("overload_16", "ss_hot", failure="signoff exited with 2: no report")
    page, faults = overload_page(CORNERS, runs)
    assert "No corner printed a recovery time." in page
    assert faults == 3


def test_hd3_of_both_ranges_side_by_side():
    runs = {}
    for name, hd3_8, hd3_16 in (("ss_hot", -88.0, -86.5), ("ff_cold", -90.0, -85.0)):
        runs[("distortion", name)] = Run("distortion", name, figures={"hd3_dbc": hd3_8})
        runs[("distortion_16", name)] = Run("distortion_16", name, figures={"hd3_dbc": hd3_16})
    table, wider, absent = hd3_table(["ss_hot", "ff_cold"], runs)
    assert "| ss_hot | -88.0 dBc | -86.5 dBc | +1.5 dB |" in table
    assert "| ff_cold | -90.0 dBc | -85.0 dBc | +5.0 dB |" in table
    assert len(wider) == 1 and wider[0].startswith("HD3 of the 16 MHz range at ff_cold is +5.0 dB")
    assert absent == []


def test_hd3_without_a_figure_fails():
    runs = {("distortion", name): Run("distortion", name, figures={"hd3_dbc": -88.0}) for name in ("ss_hot", "ff_cold")}
    runs[("distortion_16", "ss_hot")] = Run("distortion_16", "ss_hot", figures={"hd3_dbc": -87.0})
    runs[("distortion_16", "ff_cold")] = Run("distortion_16", "ff_cold", failure="signoff exited with 2")
    table, wider, absent = hd3_table(["ss_hot", "ff_cold"], runs)
    assert "| ff_cold | | | no figure |" in table
    assert absent == ["HD3 of both ranges at ff_cold: a distortion run printed no hd3_dbc."]
    assert wider == []


# FOURTH-ORDER CHAIN

CHAIN_ROWS = {"spec": [
    {"name": "cutoff_16", "figure": "cutoff_16.error_pct", "max": 6, "unit": "%"},
    {"name": "peaking_16", "figure": "cutoff_16.peaking_db", "max": 1, "unit": "dB"},
    {"name": "attenuation_16", "figure": "cutoff_16.attenuation_db", "min": 21, "unit": "dB"},
    {"name": "cutoff_mismatch_16", "figure": "cutoff_16.error_pct", "max": 6, "samples": 20, "corners": ["tt"]},
    {"name": "pm_ota1_16", "figure": "stability_16.pm_ota1_deg", "min": 55, "unit": "deg"},
    {"name": "pm_ota2_16", "figure": "stability_16.pm_ota2_deg", "min": 55, "unit": "deg"},
    {"name": "pm_cmfb1_16", "figure": "stability_16.pm_cmfb1_deg", "min": 45, "unit": "deg"},
    {"name": "pm_cmfb2_16", "figure": "stability_16.pm_cmfb2_deg", "min": 45, "unit": "deg"},
]}


def margins(a, b):
    """Stability figures of both sections, a and b mapping each loop to its margins at codes 0 and 7."""
    figures = {}
    for loop in a:
        for section, values in (("a", a[loop]), ("b", b[loop])):
            figures.update({f"pm_{loop}_{section}_code{code}_deg": value for code, value in zip((0, 7), values)})
        figures[f"pm_{loop}_deg"] = min(*a[loop], *b[loop])
    return figures


STABLE = {"ota1": (70.0, 62.8), "ota2": (79.4, 76.3), "cmfb1": (55.2, 52.3), "cmfb2": (58.0, 57.5)}
STABLE_B = {"ota1": (71.6, 67.3), "ota2": (72.3, 67.1), "cmfb1": (56.0, 54.0), "cmfb2": (57.2, 56.8)}


def chain_runs(stability_b=STABLE_B):
    runs = {}
    for name, picked in (("ss_hot", 2), ("ff_cold", 5)):
        table = FALLING_16 if name == "ss_hot" else RISING_16
        runs[("cutoff_16", name)] = Run("cutoff_16", name, figures=cutoff(table, picked, 0.25, peaking_db=0.04,
                                                                           f3db_mhz=15.96, attenuation_db=23.2))
        runs[("stability_16", name)] = Run("stability_16", name, figures=margins(STABLE, stability_b))
    return runs


def chain_band():
    return Range(16, CHAIN_BENCHES[16], judged_rows(CHAIN_ROWS, CHAIN_BENCHES[16]), "the chain's rows")


def test_least_margin_names_its_section_and_code_in_both_orders():
    figures = {"pm_ota2_a_code0_deg": 79.4, "pm_ota2_a_code7_deg": 76.3, "pm_ota2_b_code0_deg": 72.3,
               "pm_ota2_b_code7_deg": 67.1, "pm_ota2_deg": 67.1, "pm_ota1_b_code7_deg": 40.0}
    assert least_margin(figures, "ota2") == (67.1, "b", 7)
    swapped = {"pm_ota2_a_code0_deg": 67.1, "pm_ota2_a_code7_deg": 72.3, "pm_ota2_b_code0_deg": 76.3,
               "pm_ota2_b_code7_deg": 79.4}
    assert least_margin(swapped, "ota2") == (67.1, "a", 0)
    assert least_margin({"pm_ota2_deg": 67.1}, "ota2") is None


def test_chain_table_judges_each_corner():
    page, faults = chain_section(CORNERS, [chain_band()], chain_runs())
    text = "\n".join(page)
    assert "| Limit | | | at most 6 % | at most 1 dB | at least 21 dB | at least 55 deg | at least 55 deg " \
           "| at least 45 deg | at least 45 deg |" in text
    assert ("| ss_hot | 2 | 15.96 MHz | 0.25% | 0.04 dB | 23.2 dB | 62.8 deg (A, code 7) | 67.1 deg (B, code 7) "
            "| 52.3 deg (A, code 7) | 56.8 deg (B, code 7) |") in text
    assert "0 of 14 values missed their limit." in text
    assert "Every chain run printed every figure and met every limit." in text
    assert faults == 0


def test_chain_misses_are_listed():
    runs = chain_runs(stability_b={**STABLE_B, "ota2": (50.2, 53.0), "cmfb1": (44.0, 56.0)})
    runs[("cutoff_16", "ff_cold")].figures["attenuation_db"] = 19.4
    page, faults = chain_section(CORNERS, [chain_band()], runs)
    text = "\n".join(page)
    assert "**50.2 deg (B, code 0) missed**" in text and "**44.0 deg (B, code 0) missed**" in text
    assert "**19.4 dB missed**" in text
    failures = text.split("### Failures of the chain")[1]
    assert "- pm_ota2_16 of the chain at ss_hot: 50.2 deg against at least 55 deg" in failures
    assert "- attenuation_16 of the chain at ff_cold: 19.4 dB against at least 21 dB" in failures
    assert faults == 5


def test_chain_failed_or_inconsistent_runs_are_listed():
    runs = chain_runs()
    runs[("stability_16", "ff_cold")] = Run("stability_16", "ff_cold", failure="signoff exited with 1: no convergence")
    runs[("stability_16", "ss_hot")].figures["pm_ota1_deg"] = 64.0
    del runs[("stability_16", "ss_hot")].figures["pm_cmfb2_b_code0_deg"]
    for figure in list(runs[("stability_16", "ss_hot")].figures):
        if figure.startswith("pm_cmfb2_"):
            del runs[("stability_16", "ss_hot")].figures[figure]
    del runs[("cutoff_16", "ss_hot")].figures["attenuation_db"]
    page, faults = chain_section(CORNERS, [chain_band()], runs)
    failures = "\n".join(page).split("### Failures of the chain")[1]
    assert "- stability_16 at ff_cold failed to run: signoff exited with 1: no convergence" in failures
    assert "- stability_16 at ss_hot printed pm_ota1_deg=64, but its least per-section margin is 62.8." in failures
    assert "- stability_16 at ss_hot printed no pm_cmfb2_deg." in failures
    assert "- cutoff_16 at ss_hot printed no attenuation_db." in failures
    assert faults == 4


def test_chain_figure_without_a_row_fails():
    rows = {"spec": [row for row in CHAIN_ROWS["spec"] if row["name"] != "attenuation_16"]}
    band = Range(16, CHAIN_BENCHES[16], judged_rows(rows, CHAIN_BENCHES[16]), "the chain's rows")
    page, faults = chain_section(CORNERS, [band], chain_runs())
    assert "- No row in the chain's rows judges cutoff_16.attenuation_db." in "\n".join(page)
    assert faults == 1


def test_chain_section_replaces_its_own_part_of_the_page():
    page = "# Crossing corners\n\nThe biquad.\n\n## Failures\n\nNone.\n"
    first = with_chain(page, ["## The fourth-order chain", "", "First run.", ""])
    assert first == page + "\n## The fourth-order chain\n\nFirst run.\n"
    second = with_chain(first, ["## The fourth-order chain", "", "Second run.", ""])
    assert second == page + "\n## The fourth-order chain\n\nSecond run.\n"


def test_chain_configuration_shares_the_crossing_corners():
    assert load(CHAIN_CONFIG)["include"] == [CHAIN, CROSSING_CORNERS]
    assert CROSSING_CORNERS in load(CONFIG)["include"]
    assert [corner["name"] for corner in load(CROSSING_CORNERS)["corner"]][:2] == ["ss_hot", "ff_low_vdd"]
    benches = {bench["name"] for bench in load(CHAIN)["bench"]}
    assert {bench for pair in CHAIN_BENCHES.values() for bench in pair} <= benches


# CUT-SHORT LINES

def test_cut_short_line_is_read_from_the_command_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pm_ota1_a_deg = 62.75\nugf_ota1_a_mhz = 91.38\npm_ota1_deg = 62.75\nstability: done\n")
    text = "stability ff_cold: pm_ota1_a_deg=62.75, ugf_ota1_a_mhz=91.38 and 1 more\n"
    run = parse(text, 0, "stability", "ff_cold", log)
    assert run.failure == ""
    assert run.figures == {"pm_ota1_a_deg": 62.75, "ugf_ota1_a_mhz": 91.38, "pm_ota1_deg": 62.75}


def test_cut_short_line_without_a_matching_log_fails(tmp_path):
    log = tmp_path / "command.log"
    text = "stability ff_cold: pm_ota1_a_deg=62.75, ugf_ota1_a_mhz=91.38 and 1 more\n"
    assert "no command log" in parse(text, 0, "stability", "ff_cold", log).failure
    assert "no command log" in parse(text, 0, "stability", "ff_cold").failure
    log.write_text("pm_ota1_a_deg = 62.75\nugf_ota1_a_mhz = 91.38\n")
    assert "holds 2 figures, but signoff counted 3" in parse(text, 0, "stability", "ff_cold", log).failure
    log.write_text("pm_ota1_a_deg = 60.75\nugf_ota1_a_mhz = 91.38\npm_ota1_deg = 60.75\n")
    assert "disagrees with signoff on pm_ota1_a_deg" in parse(text, 0, "stability", "ff_cold", log).failure
    log.write_text("pm_ota1_a_deg = 62.75\nugf_ota1_a_mhz = 91.38\npm_ota1_deg = nan\n")
    assert parse(text, 0, "stability", "ff_cold", log).failure

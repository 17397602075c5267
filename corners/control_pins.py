import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "corners"), str(ROOT / "benches")]

import powerdown  # noqa: E402
import range_switch  # noqa: E402
from common import EQUAL_PD, EQUAL_PINS  # noqa: E402
from crossings import LIMITS, PROJECT, load, results_table, simulate_all  # noqa: E402
from meas.levels import at_most, largest  # noqa: E402
from meas.settle import UNSETTLED_US, worst  # noqa: E402
from meas.spice import SimulationError  # noqa: E402
from meas.trim import CODES  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ss_low_passives")
WORKERS = 3  # the 8 cores are shared with other jobs
RANGE_SUFFIX = {8: "", 16: "_16"}
PAGE = ROOT / "doc" / "control_pins.md"
NETLISTS = {
    False: "every leaf extracted from its layout",
    True: "the schematic of every leaf, a trial ahead of the record on the extracted leaves",
}

# RANGE AND RANGE_B EQUAL
RANGE_STATES = {"low": "range and range_b both at 0 V", "high": "range and range_b both at vdd"}
JUDGED = ("pm_ota1", "pm_ota2", "pm_cmfb1", "pm_cmfb2", "startup")  # rows of the allowed ranges

# PD AND PD_B EQUAL
PD_STATES = {"low": "pd and pd_b both at 0 V", "high": "pd and pd_b both at vdd"}
PD_FIGURES = ("equal_current_ua", "powered_current_ua", "wake_us")
WAKE_ROWS = {8: "wake", 16: "wake_16"}

# RANGE SWITCHING
SWITCH_BENCHES = {8: "range_switch", 16: "range_switch_16"}  # by the range the switch starts from
DIRECTIONS = {8: "From 8 to 16 MHz", 16: "From 16 to 8 MHz"}
LATE_NS = f"{range_switch.LATE * 1e9:g}"
CASES = {"together": "together", "range_b_late": f"range_b {LATE_NS} ns late",
         "range_late": f"range {LATE_NS} ns late"}
PAIRS = {"out": "output", "v1": "first integrator"}


def capitalized(text):
    return text[0].upper() + text[1:]


def range_benches(state):
    return {kind: f"{kind}_pins_{state}" for kind in ("cutoff", "stability", "startup")}


def pd_bench(state, mhz):
    return f"powerdown_pd_{state}{RANGE_SUFFIX[mhz]}"


def bench_names():
    names = [bench for state in RANGE_STATES for bench in range_benches(state).values()]
    names += [pd_bench(state, mhz) for state in PD_STATES for mhz in RANGE_SUFFIX]
    return names + list(SWITCH_BENCHES.values())


# RANGE AND RANGE_B EQUAL

def response_table(runs, state):
    """Every code's -3 dB frequency and the peaking at each corner, with the runs that failed."""
    bench = range_benches(state)["cutoff"]
    table = ["| Corner | " + " | ".join(f"Code {code}" for code in CODES) + " | Peaking at code 3 |",
             "|---|" + "---|" * (len(CODES) + 1)]
    failures = []
    for corner in CORNERS:
        run = runs[(bench, corner)]
        wanted = [f"f3db_code{code}_mhz" for code in CODES] + ["peaking_code3_db"]
        absent = [figure for figure in wanted if figure not in run.figures]
        if run.failure or absent:
            failures.append(f"{bench} at {corner}: {run.failure or 'printed no ' + ', '.join(absent)}")
            table.append(f"| {corner} |" + " |" * len(CODES) + " failed to run |")
            continue
        cells = [f"{run.figures[f'f3db_code{code}_mhz']:.2f}" for code in CODES]
        table.append(f"| {corner} | " + " | ".join(cells) + f" | {run.figures['peaking_code3_db']:.2f} dB |")
    return table, failures


def judged_table(runs, state, rows):
    """Margins and start-up at each corner against the rows of the allowed ranges, with the
    runs that failed and the values that missed."""
    names = range_benches(state)
    state_rows = [{**row, "figure": f"{names[kind]}.{figure}"}
                  for row in rows for kind, figure in [row["figure"].split(".")]]
    table, absent, missed, _, _ = results_table(CORNERS, state_rows, runs)
    failed = [f"{run.bench} at {run.corner}: {run.failure}" for run in runs.values()
              if run.failure and run.bench in (names["stability"], names["startup"])]
    return table, failed + absent, missed


def range_section(runs, rows, netlists):
    lines = [
        "## Range and range_b equal",
        "",
        "A wrong range word must leave the filter stable and starting. The cutoff, stability and startup "
        "benches run in each equal state with `--range-pins low` or `--range-pins high` (cutoff_pins_low, "
        "stability_pins_low, startup_pins_low and their _high twins) at the four locked corners on "
        f"{netlists}. The margins (worse of codes 0 and 7) "
        "and the start-up time are judged against the rows of the allowed ranges. The response has no row, "
        "and the first table of each state gives every code's -3 dB frequency in MHz and the peaking at code 3.",
        "",
    ]
    faults = []
    for state, described in RANGE_STATES.items():
        response, response_failures = response_table(runs, state)
        judged, judged_failures, missed = judged_table(runs, state, rows)
        faults += response_failures + judged_failures + missed
        lines += [f"### {capitalized(described)}", "", *response, "", *judged, ""]
    return lines, faults


# PD AND PD_B EQUAL

def pd_table(runs, state, wake_limits):
    """Currents and wake-up at each corner and range, with the runs that failed and the
    judgements that missed."""
    table = ["| Corner | Range | Current, pins equal | Current, powered | Wake-up | Result |",
             "|---|---|---|---|---|---|"]
    failures, missed = [], []
    for mhz in RANGE_SUFFIX:
        bench = pd_bench(state, mhz)
        for corner in CORNERS:
            run = runs[(bench, corner)]
            absent = [figure for figure in PD_FIGURES if figure not in run.figures]
            if run.failure or absent:
                failures.append(f"{bench} at {corner}: {run.failure or 'printed no ' + ', '.join(absent)}")
                table.append(f"| {corner} | {mhz} MHz | | | | failed to run |")
                continue
            equal, powered, wake = (run.figures[figure] for figure in PD_FIGURES)
            misses = []
            if not at_most(equal, powered):
                misses.append(f"{bench} at {corner}: {equal:.4g} uA with the pins equal, more than the "
                              f"{powered:.4g} uA powered")
            if not at_most(wake, wake_limits[mhz]):
                shown = "never woke within the record" if wake >= UNSETTLED_US else f"woke in {wake:.4g} us"
                misses.append(f"{bench} at {corner}: {shown}, against at most {wake_limits[mhz]:g} us")
            missed += misses
            result = "**missed**" if misses else "met"
            woke = "never" if wake >= UNSETTLED_US else f"{wake:.3g} us"
            table.append(f"| {corner} | {mhz} MHz | {equal:.4g} uA | {powered:.4g} uA | {woke} | {result} |")
    return table, failures, missed


def pd_section(runs, wake_limits, netlists):
    wake_start = powerdown.WAKE * 1e6
    lines = [
        "## pd and pd_b equal",
        "",
        "pd at vdd with pd_b at 0 V powers the filter down, and the reverse powers it. In each equal state "
        "the filter must draw no more than its powered supply current, and it must wake once the pins are "
        "legal again. The powerdown bench runs in each state with `--pd-pins low` or `--pd-pins high` "
        "(powerdown_pd_low, powerdown_pd_high and their _16 twins in the 16 MHz range) at trim code 3, "
        f"at the four locked corners on {netlists}. "
        "It holds the pins equal from the operating point and averages the supply current from "
        f"{powerdown.AVERAGE[0] * 1e6:g} to {powerdown.AVERAGE[1] * 1e6:g} us. At {wake_start:g} us pd goes "
        "to 0 V and pd_b to vdd, and the wake-up time runs from there until both OTAs have settled, by the "
        "startup bench's definition. The powered current is the average over the last "
        f"{(powerdown.POWERED_AVERAGE[1] - powerdown.POWERED_AVERAGE[0]) * 1e6:g} us of a record that ends "
        f"{powerdown.EQUAL_STOP * 1e6 - wake_start:g} us after the pins become legal. Both currents are "
        f"taken less the {powerdown.REFERENCE_A * 1e6:g} uA bias reference. The next stage is powered "
        "while pd is at 0 V.",
        "",
        "With both pins at 0 V the OTAs' pull-ups are closed while the bias cell's sinks run, so the OTAs "
        "are off and the sinks draw their 10 uA each through the pull-ups. With both pins at vdd the filter "
        "is powered down as usual, with the pull-ups open. The wake-up limit is that of the wake and "
        f"wake_16 rows in {PROJECT}.",
        "",
    ]
    failures, missed = [], []
    for state, described in PD_STATES.items():
        table, state_failures, state_missed = pd_table(runs, state, wake_limits)
        failures += state_failures
        missed += state_missed
        lines += [f"### {described}", "", *table, ""]  # pd keeps its lower case
    return lines, failures + missed


# RANGE SWITCHING

def switch_table(runs, mhz):
    """Glitch and settling of both common modes in every case at each corner, with the runs
    that failed and the common modes that never settled."""
    bench = SWITCH_BENCHES[mhz]
    table = ["| Corner | Code | Case | Output glitch | Output settled | First integrator glitch "
             "| First integrator settled |",
             "|---|---|---|---|---|---|---|"]
    failures, glitches, settles = [], {}, {}
    for corner in CORNERS:
        run = runs[(bench, corner)]
        wanted = ["code"] + [f"{case}_{pair}_{kind}" for case in CASES for pair in PAIRS
                             for kind in ("glitch_mv", "settle_us")]
        absent = [figure for figure in wanted if figure not in run.figures]
        if run.failure or absent:
            failures.append(f"{bench} at {corner}: {run.failure or 'printed no ' + ', '.join(absent)}")
            table.append(f"| {corner} | | | | | | failed to run |")
            continue
        for case, described in CASES.items():
            cells = []
            for pair in PAIRS:
                glitch = run.figures[f"{case}_{pair}_glitch_mv"]
                settle = run.figures[f"{case}_{pair}_settle_us"]
                glitches[(pair, corner, case)] = glitch
                settles[(pair, corner, case)] = settle
                if settle >= UNSETTLED_US:
                    failures.append(f"{bench} at {corner}, {described}: the {PAIRS[pair]} common mode "
                                    "never settled within the record")
                    cells += [f"{glitch:+.0f} mV", "**never**"]
                else:
                    cells += [f"{glitch:+.0f} mV", f"{settle * 1e3:.0f} ns"]
            table.append(f"| {corner} | {run.figures['code']:g} | {described} | " + " | ".join(cells) + " |")
    return table, failures, glitches, settles


def switch_summary(mhz, glitches, settles):
    """One sentence on the largest output glitch and the slowest output settling."""
    output = [key for key in glitches if key[0] == "out"]
    if not output:
        return f"{DIRECTIONS[mhz]}, no corner printed its figures."
    (_, corner, case), peak = largest({key: glitches[key] for key in output})
    (_, slow_corner, slow_case), slowest = worst({key: settles[key] for key in output})
    if slowest >= UNSETTLED_US:
        settled = f"the output common mode never settled at {slow_corner} ({CASES[slow_case]})"
    else:
        settled = f"the slowest output settling is {slowest * 1e3:.0f} ns ({slow_corner}, {CASES[slow_case]})"
    return (f"{DIRECTIONS[mhz]}, the largest output glitch is {peak:+.0f} mV ({corner}, {CASES[case]}), "
            f"and {settled}.")


def switch_section(runs, netlists):
    late = ", ".join(CASES.values())
    lines = [
        "## Range switching under a tone",
        "",
        f"A {range_switch.TONE_HZ / 1e6:g} MHz tone of {range_switch.PEAK_A * 1e6:g} uA peak differential "
        "current runs at the inputs while range and range_b switch to the other range. Each pin's pwl "
        f"driver has {range_switch.EDGE * 1e9:g} ns edges behind the fixture's 1 kOhm, and the switch comes "
        f"at {range_switch.SWITCH * 1e6:g} us, after the trim drivers' step at the start has settled, in "
        f"three cases: {late}. The range_switch bench starts in the 8 MHz range and range_switch_16 in the "
        f"16 MHz range, both at the four locked corners on {netlists}. The filter runs at the code that "
        "the trim search picks in the starting range, given in each table.",
        "",
        "The tone moves only the differential signals, so the common modes show the switch alone. The output "
        "common mode is (outp + outn)/2 and the first integrator's is (v1p + v1n)/2. A glitch is the largest "
        "excursion of a common mode from its average over the tone period before the switch, with its sign. "
        "The settling time runs from the switch until the common mode stays within "
        f"{range_switch.TOLERANCE_V * 1e3:g} mV of its average over the last tone period of a "
        f"{(range_switch.STOP - range_switch.SWITCH) * 1e6:g} us record. That band is under 1% of the "
        "output common mode at every supply. These figures have no row.",
        "",
    ]
    faults = []
    for mhz, bench in SWITCH_BENCHES.items():
        table, failures, glitches, settles = switch_table(runs, mhz)
        faults += failures
        lines += [f"### {DIRECTIONS[mhz]}", "", switch_summary(mhz, glitches, settles), "", *table, ""]
    return lines, faults


# PAGE

def page(runs, rows, wake_limits, schematic=False):
    command = "signoff sim corners/crossings.toml BENCH --corner NAME --samples 0"
    command += " --schematic" if schematic else ""
    lines = [
        "This file is generated by `make control-pins` (corners/control_pins.py) and is rewritten on every run.",
        "",
        "# Control pins",
        "",
        "The chip's control supplies range and range_b, and pd and pd_b, as complementary pairs, and the IP "
        "holds no logic. range at vdd with range_b at 0 V selects the 16 MHz range, and the reverse the "
        "8 MHz range. The states in which the two pins of a pair are equal are not allowed. We run the "
        "filter in each of them, and switch the range pins under a tone with either pin late.",
        "",
        f"The locked corners are {', '.join(CORNERS)}. Every run is `{command}`, with no mismatch.",
        "",
    ]
    netlists = NETLISTS[schematic]
    faults = []
    sections = (range_section(runs, rows, netlists), pd_section(runs, wake_limits, netlists),
                switch_section(runs, netlists))
    for section, section_faults in sections:
        lines += section
        faults += section_faults
    lines += ["## Failures", ""]
    lines += [f"- {entry}" for entry in faults] or ["Every run printed its figures and met every judgement."]
    return "\n".join(lines) + "\n", len(faults)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="a trial on the leaves' schematics")
    schematic = parser.parse_args().schematic

    if set(RANGE_STATES) != set(EQUAL_PINS) or set(PD_STATES) != set(EQUAL_PD):
        raise SystemExit("the record's states differ from the benches' --range-pins or --pd-pins choices")
    if set(CASES) != set(range_switch.CASES):
        raise SystemExit("the record's cases differ from the range_switch bench's")
    rows = [row for row in load(LIMITS)["spec"] if row["name"] in JUDGED]
    if len(rows) != len(JUDGED):
        raise SystemExit(f"{LIMITS} lacks a row of {', '.join(JUDGED)}")
    project = {row["name"]: row for row in load(PROJECT)["spec"]}
    try:
        wake_limits = {mhz: float(project[name]["max"]) for mhz, name in WAKE_ROWS.items()}
    except KeyError as missing:
        raise SystemExit(f"{PROJECT} lacks the wake-up bound {missing}")

    started = time.monotonic()
    runs = simulate_all(bench_names(), CORNERS, workers=WORKERS, schematic=schematic)
    try:
        text, faults = page(runs, rows, wake_limits, schematic)
    except SimulationError as error:
        raise SystemExit(f"cannot write {PAGE.relative_to(ROOT)}: {error}")
    PAGE.write_text(text)
    print(f"{PAGE.relative_to(ROOT)}: {faults} missed or failed, {time.monotonic() - started:.0f} s")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

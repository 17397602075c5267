import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import overload  # noqa: E402
from meas.settle import UNSETTLED_US, worst  # noqa: E402
from meas.spice import SimulationError  # noqa: E402
from meas.trim import CODES, best_code  # noqa: E402

CONFIG = "corners/crossings.toml"
CROSSING_CORNERS = "corners/crossing_corners.toml"
CHAIN_CONFIG = "corners/crossings_aaf4.toml"
CHAIN = "signoff/aaf4.toml"
LIMITS = "signoff/biquad.limits.toml"
PROJECT = "signoff/biquad.toml"
CLAMP = "signoff/clamp.toml"
OUT = "build/crossings"
CHAIN_OUT = "build/crossings_aaf4"
WORKERS = 4  # other jobs share the 8 cores

CROSSING_BENCHES = ("cutoff", "transimpedance", "stability", "startup", "noise", "distortion", "powerdown",
                    "burst", "offset", "clamp")
BLOCK_ALONE = ("offset", "clamp")  # no range pin, so no 16 MHz twin
RANGE_SUFFIX = {8: "", 16: "_16"}
RANGE_PIN_LEVELS = {8: "range to 0 V and range_b to vdd", 16: "range to vdd and range_b to 0 V"}
OVERLOAD_CORNERS = ("ss", "ff", "ss_low_passives")
FIGURE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CUT_SHORT = re.compile(r"(.*) and (\d+) more")  # signoff prints at most 30 figures on a run's line
LOGGED = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0


@dataclass
class Range:
    mhz: int
    benches: tuple
    rows: list
    source: str  # where the rows' bounds come from, for the page

    @property
    def suffix(self):
        return RANGE_SUFFIX[self.mhz]


def range_benches(mhz):
    if mhz == 8:
        return CROSSING_BENCHES
    return tuple(bench + RANGE_SUFFIX[mhz] for bench in CROSSING_BENCHES if bench not in BLOCK_ALONE)


# RUNS

def parse(text, returncode, bench, corner, log=None):
    """Figures of the one 'BENCH CORNER: name=value, ...' line, or the reason there are none.

    log is the bench command's own output, read when signoff cuts the line short.
    """
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
    said = lines[0] if lines else next((line for line in reversed(text.splitlines()) if line.strip()), "")
    shown, hidden = lines[0] if lines else "", 0
    cut = CUT_SHORT.fullmatch(shown)
    if cut:
        shown, hidden = cut.group(1), int(cut.group(2))
    figures = figures_of(shown) if len(lines) == 1 else None

    # signoff sim also exits with 1 when a row of its own configuration is missed, and then
    # the figures stand and are judged here like any others.
    missed = re.search(r"^row \S+, missed\b", text, re.M)
    if returncode != 0 and not (returncode == 1 and missed and figures):
        return Run(bench, corner, failure=f"signoff exited with {returncode}: {said or 'no output'}")
    if len(lines) != 1:
        return Run(bench, corner, failure=f"{len(lines)} lines begin with '{prefix.strip()}', expected 1")
    if not figures:
        return Run(bench, corner, failure=f"unparsed figures in '{lines[0]}'")
    if hidden:
        figures, reason = logged_figures(figures, hidden, log)
        if reason:
            return Run(bench, corner, failure=reason)
    return Run(bench, corner, figures=figures)


def logged_figures(shown, hidden, log):
    """Every figure of a run whose line signoff cut short, from the command's log, or the reason there are none.

    The log must hold exactly the figures shown and the number hidden, and agree with the
    shown ones to the five digits that signoff prints.
    """
    if log is None or not Path(log).is_file():
        return None, f"signoff left {hidden} figures off its line, and there is no command log {log}"
    figures = {}
    for line in Path(log).read_text().splitlines():
        found = LOGGED.fullmatch(line.strip())
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            return None, f"{log} prints {name} = {value}"
        if not math.isfinite(number) or name in figures:
            return None, f"{log} prints {name} = {value} twice or as no finite number"
        figures[name] = number
    if len(figures) != len(shown) + hidden:
        return None, f"{log} holds {len(figures)} figures, but signoff counted {len(shown) + hidden}"
    for name, value in shown.items():
        if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-12):
            return None, f"{log} disagrees with signoff on {name}"
    return figures, ""


def figures_of(line):
    """{name: value} from 'name=value, ...', or None when any item is not a finite number."""
    figures = {}
    for item in line.split(", "):
        name, equals, value = (part.strip() for part in item.partition("="))
        try:
            number = float(value) if equals and FIGURE.fullmatch(name) else math.nan
        except ValueError:
            return None
        if not math.isfinite(number) or name in figures:
            return None
        figures[name] = number
    return figures


def simulate(bench, corner, schematic=False, config=CONFIG, out=OUT):
    """One signoff sim of one bench at one corner, in its own folder under out,
    or under out_schematic on the leaves' schematics."""
    # Runs of one bench share build/signoff/crossings.sim.BENCH, and signoff refuses a second
    # run there while the first is going, so every run gets its own --out.
    out = f"{out}_schematic" if schematic else out
    folder = f"{out}/{bench}/{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", folder, *(["--schematic"] if schematic else [])]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return Run(bench, corner, failure=f"signoff did not start: {error}")
    log = ROOT / folder / "spec" / bench / corner / "command.log"
    run = parse(result.stdout + result.stderr, result.returncode, bench, corner, log)
    run.seconds = time.monotonic() - started
    print(f"{Path(config).stem} {bench} {corner}: {run.failure or 'ran'} ({run.seconds:.0f} s)", flush=True)
    return run


def in_parallel(function, jobs, workers=WORKERS):
    """function(*job) for every job, workers at a time, results in job order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def simulate_all(benches, corners, workers=WORKERS, schematic=False, config=CONFIG, out=OUT):
    jobs = [(bench, corner, schematic, config, out) for bench in benches for corner in corners]
    runs = in_parallel(simulate, jobs, workers)
    return {(run.bench, run.corner): run for run in runs}


# LIMITS AND CORNERS

def load(path):
    with open(ROOT / path, "rb") as file:
        return tomllib.load(file)


def judged_rows(limits, benches):
    """Rows whose figure comes from one of the benches, one per figure and bounds."""
    rows, seen = [], set()
    for row in limits.get("spec", []):
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {row['name']} has no bound")
        key = (row["figure"], row.get("min"), row.get("max"))
        if row["figure"].split(".")[0] in benches and key not in seen:
            rows.append(row)
            seen.add(key)
    return rows


def bounds(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def meets(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def passives(corner):
    return corner.get("res", "typical")


def corner_table(corners):
    lines = ["| Corner | Transistors | Supply | Temperature | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | "
                     f"{corner['temp']} C | {passives(corner)} |")
    return lines


# CROSSINGS

def bound_at(row, name):
    """Whether a row binds at a corner: a row that names its corners binds only there."""
    return name in row.get("corners", [name])


def results_table(names, rows, runs):
    """Each row's value at each corner, with the missed limits and the absent figures."""
    table = ["| Row | Figure | Limit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    failures, missed, judged, gating = [], [], 0, 0
    for row in rows:
        if not any(bound_at(row, name) for name in names):
            continue
        bench, figure = row["figure"].split(".")
        cells = []
        for name in names:
            if not bound_at(row, name):
                cells.append("not bound here")
                continue
            run = runs[(bench, name)]
            if run.failure:
                cells.append("failed to run")
            elif figure not in run.figures:
                cells.append("no figure")
                failures.append(f"{bench} at {name} printed no {figure}.")
            else:
                value = run.figures[figure]
                judged += 1
                if meets(value, row):
                    cells.append(f"{value:.5g} met")
                else:
                    unit = f" {row['unit']}" if "unit" in row else ""
                    stretch = ", a stretch row that gates nothing" if row.get("stretch") else ""
                    missed.append(f"{row['name']} at {name}: {value:.5g}{unit} against {bounds(row)}{stretch}")
                    gating += 0 if row.get("stretch") else 1
                    cells.append(f"**{value:.5g} missed**")
        label = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
        table.append(f"| {label} | {row['figure']} | {bounds(row)} | " + " | ".join(cells) + " |")
    return table, failures, missed, judged, gating


def trim_table(names, runs, bench, target_mhz):
    """Every code's -3 dB frequency at each corner, the bench's pick in bold."""
    table = ["| Corner | " + " | ".join(f"Code {code}" for code in CODES) + " | Best code | Error |",
             "|---|" + "---|" * (len(CODES) + 2)]
    failures = []
    for name in names:
        run = runs[(bench, name)]
        if run.failure:
            table.append(f"| {name} |" + " |" * len(CODES) + " | failed to run |")
            continue
        wanted = [f"f3db_code{code}_mhz" for code in CODES] + ["code", "error_pct"]
        absent = [figure for figure in wanted if figure not in run.figures]
        if absent:
            failures.append(f"{bench} at {name} printed no {', '.join(absent)}.")
            table.append(f"| {name} |" + " |" * len(CODES) + " | no figure |")
            continue
        frequencies = {code: run.figures[f"f3db_code{code}_mhz"] for code in CODES}
        picked = run.figures["code"]
        try:
            nearest, _ = best_code(frequencies, target=target_mhz)
        except SimulationError as error:
            failures.append(f"{bench} at {name} printed no usable trim table: {error}")
            table.append(f"| {name} |" + " |" * len(CODES) + " | no figure |")
            continue
        if picked != nearest:
            failures.append(f"{bench} at {name} picked code {picked:g}, but code {nearest} is nearest "
                            f"{target_mhz:g} MHz in its own trim table.")
        cells = [f"**{frequencies[code]:.2f}**" if code == picked else f"{frequencies[code]:.2f}"
                 for code in CODES]
        table.append(f"| {name} | " + " | ".join(cells) + f" | {picked:g} | {run.figures['error_pct']:.2f}% |")
    return table, failures


def range_section(names, band, runs):
    table, failures, missed, judged, gating = results_table(names, band.rows, runs)
    trim, trim_failures = trim_table(names, runs, "cutoff" + band.suffix, band.mhz)
    failures += trim_failures
    covered = {row["figure"].split(".")[0] for row in band.rows}
    failures += [f"No row in {band.source} judges the {bench} bench." for bench in band.benches
                 if bench not in covered]
    lines = [
        f"## {band.mhz} MHz range",
        "",
        f"Each value is judged against the bounds of its row in {band.source}. "
        f"{len(missed)} of {judged} values missed their limit.",
        "",
        *table,
        "",
        f"The trim table below gives each code's -3 dB frequency in MHz from the cutoff{band.suffix} runs. "
        f"The code that the bench picked, the one nearest {band.mhz} MHz, is in bold, and the error is "
        f"its distance from {band.mhz} MHz.",
        "",
        *trim,
        "",
    ]
    return lines, failures, missed, gating


HD3_GAP_DB = 3  # the 16 MHz range's HD3 is expected within this of the 8 MHz range's
HD3_BENCHES = ("distortion", "distortion_16")


def hd3_table(names, runs):
    """HD3 of both ranges side by side at each corner, the corners where they differ by more
    than HD3_GAP_DB, and the corners with no figure."""
    table = ["| Corner | 8 MHz range | 16 MHz range | 16 less 8 |", "|---|---|---|---|"]
    wider, absent = [], []
    for name in names:
        values = [runs[(bench, name)].figures.get("hd3_dbc") for bench in HD3_BENCHES]
        if None in values:
            table.append(f"| {name} | | | no figure |")
            absent.append(f"HD3 of both ranges at {name}: a distortion run printed no hd3_dbc.")
            continue
        gap = values[1] - values[0]
        table.append(f"| {name} | {values[0]:.1f} dBc | {values[1]:.1f} dBc | {gap:+.1f} dB |")
        if abs(gap) > HD3_GAP_DB:
            wider.append(f"HD3 of the 16 MHz range at {name} is {gap:+.1f} dB from the 8 MHz range's, "
                         f"more than the {HD3_GAP_DB} dB expected.")
    return table, wider, absent


def crossings_page(corners, bands, runs):
    names = [corner["name"] for corner in corners]
    sections, failures, missed, gating = [], [], [], 0
    for band in bands:
        lines, band_failures, band_missed, band_gating = range_section(names, band, runs)
        sections += lines
        failures += band_failures
        missed += band_missed
        gating += band_gating
    failures = [f"{run.bench} at {run.corner} failed to run: {run.failure}"
                for run in runs.values() if run.failure] + failures
    wider = []
    if set(HD3_BENCHES) <= {bench for band in bands for bench in band.benches}:
        hd3, wider, absent = hd3_table(names, runs)
        failures += absent
        sections += [
            "## HD3 of both ranges",
            "",
            "HD3 at 1 MHz and 20 uA peak, from the distortion and distortion_16 runs above, side by side. "
            f"The 16 MHz range is expected within {HD3_GAP_DB} dB of the 8 MHz range; a wider gap is listed "
            "under Failures but does not count as a missed limit.",
            "",
            *hd3,
            "",
        ]
    twins = ", ".join(bench for band in bands if band.mhz == 16 for bench in band.benches)

    lines = [
        "This file is generated by `make crossings` (corners/crossings.py) and is rewritten on every run.",
        "",
        "# Crossing corners",
        "",
        "The locked corners move supply, temperature and passives together with the transistors. "
        "The specification's ranges (1.62 to 1.98 V, -20 to 85 C, every process and passive corner) "
        f"also allow the crossings below. The {', '.join(bands[0].benches)} benches are run once at each of "
        f"them in the 8 MHz range (range at 0 V, range_b at vdd), and their twins {twins} in the 16 MHz range "
        "(range at vdd, range_b at 0 V). The offset and clamp benches hold the OTA or the clamp alone, so they have no twin. "
        "Every run is on every leaf extracted from its layout and no mismatch, by "
        "`signoff sim corners/crossings.toml BENCH --corner NAME --samples 0`. "
        "The configuration is kept out of signoff/, so CI does not run these corners.",
        "",
        *corner_table(corners),
        "",
        *sections,
        "## Notes",
        "",
        "The offset_mismatch row bounds the mean plus and minus three sigma over 20 mismatch "
        "samples at tt. Without mismatch the bench gives the systematic offset alone, which is "
        "shown against the same bounds. A stretch row gates nothing, and a start-up time of "
        f"{UNSETTLED_US:g} us means the filter never settled within its record.",
        "",
        "## Failures",
        "",
    ]
    lines += listed("These runs or figures failed:", failures)
    lines += listed("These values missed their limit:", missed)
    lines += listed("These gaps in HD3 are wider than expected:", wider)
    if not failures and not missed and not wider:
        lines += ["Every bench ran, printed every figure and met every limit.", ""]
    return "\n".join(lines).rstrip("\n") + "\n", gating + len(failures)


def listed(heading, entries):
    """A bullet list under heading, or nothing when there are no entries."""
    return [heading, "", *(f"- {entry}" for entry in entries), ""] if entries else []


# FOURTH-ORDER CHAIN

CHAIN_BENCHES = {mhz: ("cutoff" + suffix, "stability" + suffix) for mhz, suffix in RANGE_SUFFIX.items()}
CHAIN_HEADING = "## The fourth-order chain"
RESPONSE_COLUMNS = (("error_pct", "Error", "{:.2f}%"), ("peaking_db", "Peaking", "{:.2f} dB"),
                    ("attenuation_db", "Attenuation", "{:.1f} dB"))
LOOP_COLUMNS = (("ota1", "OTA 1"), ("ota2", "OTA 2"), ("cmfb1", "CMFB 1"), ("cmfb2", "CMFB 2"))
SECTION_MARGIN = re.compile(r"pm_(\w+?)_([a-z])_code(\d+)_deg")


def least_margin(figures, loop):
    """(margin, section, code) of the least per-section margin of one loop, or None when none was printed."""
    found = []
    for name, value in figures.items():
        match = SECTION_MARGIN.fullmatch(name)
        if match and match.group(1) == loop:
            found.append((value, match.group(2), int(match.group(3))))
    return min(found) if found else None


def chain_columns(band):
    cutoff_bench, stability_bench = CHAIN_BENCHES[band.mhz]
    return ([f"{cutoff_bench}.{figure}" for figure, _, _ in RESPONSE_COLUMNS]
            + [f"{stability_bench}.pm_{loop}_deg" for loop, _ in LOOP_COLUMNS])


def chain_table(names, band, runs):
    """One line per corner: best code, -3 dB, error, peaking, attenuation and the least margins
    with the section and code that set them, each judged against its rows."""
    cutoff_bench, stability_bench = CHAIN_BENCHES[band.mhz]
    columns = chain_columns(band)
    shapes = [shape for _, _, shape in RESPONSE_COLUMNS] + ["{:.1f} deg"] * len(LOOP_COLUMNS)
    by_figure = {column: [row for row in band.rows if row["figure"] == column] for column in columns}
    failures = [f"No row in {band.source} judges {column}." for column, rows in by_figure.items() if not rows]
    failures += [f"Row {row['name']} ({row['figure']}) has no column in the chain's table."
                 for row in band.rows if row["figure"] not in by_figure]
    limits = [" and ".join(bounds(row) for row in by_figure[column] if any(bound_at(row, name) for name in names))
              for column in columns]
    table = ["| Corner | Best code | -3 dB | " + " | ".join(title for _, title, _ in RESPONSE_COLUMNS)
             + " | " + " | ".join(title for _, title in LOOP_COLUMNS) + " |",
             "|---|---|---|" + "---|" * len(columns),
             "| Limit | | | " + " | ".join(limits) + " |"]
    missed, judged, gating = [], 0, 0
    for name in names:
        cells = []
        cutoff_run = runs[(cutoff_bench, name)]
        if cutoff_run.failure:
            cells += ["failed to run"] * 2
        else:
            for figure in ("code", "f3db_mhz"):
                if figure not in cutoff_run.figures:
                    failures.append(f"{cutoff_bench} at {name} printed no {figure}.")
            cells.append(f"{cutoff_run.figures['code']:g}" if "code" in cutoff_run.figures else "no figure")
            cells.append(f"{cutoff_run.figures['f3db_mhz']:.2f} MHz" if "f3db_mhz" in cutoff_run.figures else "no figure")
        for column, shape in zip(columns, shapes):
            bench, figure = column.split(".")
            run = runs[(bench, name)]
            if run.failure:
                cells.append("failed to run")
                continue
            if figure not in run.figures:
                cells.append("no figure")
                failures.append(f"{bench} at {name} printed no {figure}.")
                continue
            value = run.figures[figure]
            text = shape.format(value)
            if bench == stability_bench:
                loop = figure[len("pm_"):-len("_deg")]
                least = least_margin(run.figures, loop)
                if least is None:
                    failures.append(f"{bench} at {name} printed no per-section margins of {loop}.")
                elif least[0] != value:
                    failures.append(f"{bench} at {name} printed {figure}={value:g}, but its least "
                                    f"per-section margin is {least[0]:g}.")
                else:
                    text += f" ({least[1].upper()}, code {least[2]})"
            rows = [row for row in by_figure[column] if bound_at(row, name)]
            failed = [row for row in rows if not meets(value, row)]
            judged += len(rows)
            for row in failed:
                unit = f" {row['unit']}" if "unit" in row else ""
                stretch = ", a stretch row that gates nothing" if row.get("stretch") else ""
                missed.append(f"{row['name']} of the chain at {name}: {value:.5g}{unit} against {bounds(row)}{stretch}")
                gating += 0 if row.get("stretch") else 1
            cells.append(f"**{text} missed**" if failed else text)
        table.append(f"| {name} | " + " | ".join(cells) + " |")
    return table, failures, missed, judged, gating


def chain_section(corners, bands, runs):
    """The chain's part of the crossings page, its own failures and misses included, and its count of faults."""
    names = [corner["name"] for corner in corners]
    failures = [f"{run.bench} at {run.corner} failed to run: {run.failure}" for run in runs.values() if run.failure]
    ranges, missed, gating = [], [], 0
    for band in bands:
        table, band_failures, band_missed, judged, band_gating = chain_table(names, band, runs)
        trim, trim_failures = trim_table(names, runs, CHAIN_BENCHES[band.mhz][0], band.mhz)
        failures += band_failures + [entry for entry in trim_failures if entry not in band_failures]
        missed += band_missed
        gating += band_gating
        ranges += [
            f"### {band.mhz} MHz range",
            "",
            f"The rows are those of {band.source}. {len(band_missed)} of {judged} values missed their limit.",
            "",
            *table,
            "",
            f"The chain's trim table from the same {CHAIN_BENCHES[band.mhz][0]} runs gives each code's "
            "-3 dB frequency in MHz, with the picked code in bold.",
            "",
            *trim,
            "",
        ]

    lines = [
        CHAIN_HEADING,
        "",
        f"The chain aaf4 runs at the same crossing corners, in both ranges, with the benches "
        f"{', '.join(bench for benches in CHAIN_BENCHES.values() for bench in benches)} of {CHAIN}, by "
        f"`signoff sim {CHAIN_CONFIG} BENCH --corner NAME --samples 0`. That configuration includes "
        f"{CHAIN} and takes the corners from {CROSSING_CORNERS}, as {CONFIG} does. The OTA, capacitor banks, bias and "
        "clamp are extracted from their layouts, and rnet_a, rnet_b and rin are simulated from their "
        "schematics because they are not drawn yet. There is no mismatch.",
        "",
        "The best code is the one whose -3 dB frequency is nearest 8 or 16 MHz, and the error, peaking and "
        "attenuation are read at that code. The attenuation is the level at twice the range's cutoff below the "
        "passband. Each margin is the least of one loop over both sections and the codes that the stability "
        "bench sweeps, and the section and code that set it are given beside it.",
        "",
        "This section is rewritten on its own by `python3 corners/crossings.py crossings --chain-only`, "
        "which leaves the biquad's part of the page as it is.",
        "",
        *ranges,
        "### Failures of the chain",
        "",
    ]
    lines += listed("These runs or figures failed:", failures)
    lines += listed("These values missed their limit:", missed)
    if not failures and not missed:
        lines += ["Every chain run printed every figure and met every limit.", ""]
    return lines, gating + len(failures)


def with_chain(page, section):
    """The page with its chain section replaced by section, or with section added at its end."""
    kept = page.split(f"\n{CHAIN_HEADING}\n")[0].rstrip("\n")
    return kept + "\n\n" + "\n".join(section).rstrip("\n") + "\n"


# OVERLOAD

OVERLOAD_BENCHES = {mhz: "overload" + suffix for mhz, suffix in RANGE_SUFFIX.items()}
TRANSMIT_BENCHES = {mhz: tuple(name + suffix for name in ("burst", "powerdown")) for mhz, suffix in RANGE_SUFFIX.items()}
OVERLOAD_FIGURES = ("recover_us", "settle_before_us", "burst_peak_diff_v")


def overload_table(corners, runs, bench):
    """Recovery at each corner, the runs that failed, the corners that never recovered and the slowest."""
    table = ["| Corner | Transistors | Supply | Temperature | Resistors and capacitors "
             "| Recovery | Settled before the burst | Peak differential output | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures, unrecovered, recoveries = [], [], {}
    for corner in corners:
        name = corner["name"]
        run = runs[(bench, name)]
        described = (f"| {name} | {corner['process']} | {corner['vdd']} V | "
                     f"{corner['temp']} C | {passives(corner)} |")
        absent = [figure for figure in OVERLOAD_FIGURES if figure not in run.figures]
        if run.failure or absent:
            reason = run.failure or f"printed no {', '.join(absent)}"
            failures.append(f"{bench} at {name} failed to run: {reason}")
            table.append(described + " | | | | failed to run |")
            continue
        recover = run.figures["recover_us"]
        before = run.figures["settle_before_us"]
        recoveries[name] = recover
        if recover >= UNSETTLED_US:
            unrecovered.append(f"{bench} at {name} never recovered from the burst.")
            result = "**never recovered**"
        elif before >= UNSETTLED_US:
            unrecovered.append(f"{bench} at {name} had not settled before the burst.")
            result = "**not settled before the burst**"
        else:
            result = "recovered"
        table.append(described + f" {recover:.4g} us | {before:.4g} us | "
                     f"{run.figures['burst_peak_diff_v']:.3g} V | {result} |")
    slowest = worst(recoveries) if recoveries else None
    return table, failures, unrecovered, slowest


def transmit_section(corners, runs, rows, ranges):
    """Burst and power-down rows at the overload corners, judged like the crossings."""
    names = [corner["name"] for corner in corners]
    lines, failures, missed = [], [], []
    for mhz in ranges:
        benches = TRANSMIT_BENCHES[mhz]
        table, band_failures, band_missed, judged, _ = results_table(names, judged_rows(rows, benches), runs)
        failures += band_failures
        missed += band_missed
        lines += [
            f"### {mhz} MHz range",
            "",
            f"{len(band_missed)} of {judged} values missed their limit.",
            "",
            *table,
            "",
        ]
    return lines, failures, missed


def overload_page(corners, runs, ranges=(8, 16), rows=None):
    sections, failures, unrecovered = [], [], []
    for mhz in ranges:
        bench = OVERLOAD_BENCHES[mhz]
        table, band_failures, band_unrecovered, slowest = overload_table(corners, runs, bench)
        failures += band_failures
        unrecovered += band_unrecovered
        if slowest is None:
            summary = "No corner printed a recovery time."
        elif slowest[1] >= UNSETTLED_US:
            summary = f"The filter never recovered at {slowest[0]}."
        else:
            summary = f"The slowest recovery is {slowest[1]:.4g} us, at {slowest[0]}."
        sections += [
            f"## {mhz} MHz range",
            "",
            f"The {bench} bench sets {RANGE_PIN_LEVELS[mhz]}. {summary} "
            f"{len(band_unrecovered)} of {len(corners)} corners never recovered or were not settled "
            f"before the burst, and {len(band_failures)} runs failed.",
            "",
            *table,
            "",
        ]

    lines = [
        "This file is generated by `make overload` (corners/crossings.py) and is rewritten on every run.",
        "",
        "# Overload recovery",
        "",
        "The filter is settled at trim code 3 and then driven with one period of a "
        f"{overload.BURST_HZ / 1e6:g} MHz sine of {overload.BURST_PEAK_A * 1e6:g} uA peak differential "
        "current through the transducer's 10 pF per side. The recovery time runs from the end of the "
        "burst until both OTAs' differential outputs stay within "
        f"{overload.DIFF_TOLERANCE_V * 1e3:g} mV of zero "
        f"({overload.DIFF_TOLERANCE_V / overload.NORMAL_SWING_V:.0%} of the normal "
        f"{overload.NORMAL_SWING_V:g} V differential peak) and both output common modes stay within "
        f"{overload.CM_TOLERANCE_V * 1e3:g} mV of 0.33 vdd, to the end of a "
        f"{overload.RECORD * 1e6:g} us record. "
        f"A filter that has not recovered by then reads {UNSETTLED_US:g} us.",
        "",
        "The bench (benches/overload.py) runs in both ranges on every leaf extracted from its layout "
        "and no mismatch, by `signoff sim "
        "corners/crossings.toml BENCH --corner NAME --samples 0` with BENCH "
        f"{' or '.join(OVERLOAD_BENCHES[mhz] for mhz in ranges)}. It runs at the locked corners "
        f"{', '.join(OVERLOAD_CORNERS)} and at every crossing corner of doc/crossings.md. "
        "The specification has no row for overload recovery, so the tables give the times and mark "
        "a filter that never recovered. The configuration is kept out of signoff/, so CI does not run it.",
        "",
        *sections,
    ]
    missed = []
    if rows is not None:
        transmit, transmit_failures, missed = transmit_section(corners, runs, rows, ranges)
        failures += [f"{run.bench} at {run.corner} failed to run: {run.failure}" for run in runs.values()
                     if run.failure and run.bench in sum(TRANSMIT_BENCHES.values(), ())] + transmit_failures
        lines += [
            "## Transmit burst and power-down",
            "",
            "The burst and powerdown benches and their 16 MHz twins run at the same corners. The burst "
            "bench drives 1 mA for 200 ns of each polarity into the settled filter, and the powerdown "
            "bench holds pd at vdd and then wakes the filter. Each value is judged against its row in "
            f"{PROJECT}.",
            "",
            *transmit,
        ]
    lines += ["## Failures", ""]
    entries = failures + unrecovered + missed
    lines += [f"- {entry}" for entry in entries] or ["Every run printed its figures, and the filter recovered everywhere."]
    return "\n".join(lines) + "\n", len(entries)


# MAIN

def chain_bands(limits):
    """The chain's two ranges, each with its rows from the chain's configuration."""
    chain = load(CHAIN)
    sources = ((8, {"spec": limits["spec"] + chain["spec"]}, f"the locked limits and {CHAIN}"),
               (16, chain, CHAIN))
    return [Range(mhz, CHAIN_BENCHES[mhz], judged_rows(rows, CHAIN_BENCHES[mhz]), source)
            for mhz, rows, source in sources]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=("crossings", "overload"))
    parser.add_argument("--chain-only", action="store_true", help="rerun only the chain's section of the crossings page")
    arguments = parser.parse_args()
    target = arguments.target
    if arguments.chain_only and target != "crossings":
        parser.error("--chain-only applies to the crossings page")

    limits = load(LIMITS)
    locked = {corner["name"]: corner for corner in limits["corner"]}
    crossings = load(CROSSING_CORNERS)["corner"]
    names = [corner["name"] for corner in crossings]
    document = ROOT / "doc" / f"{target}.md"
    started = time.monotonic()

    project = load(PROJECT)
    if target == "crossings":
        page, faults = document.read_text() if document.exists() else "", 0
        if not arguments.chain_only:
            clamp = load(CLAMP)
            sources = ((8, {"spec": limits["spec"] + project["spec"] + clamp["spec"]},
                        f"the locked limits or, for the project's own rows, {PROJECT} and {CLAMP}"),
                       (16, project, f"{PROJECT}, where the project's own rows carry the specification's limits"))
            bands = [Range(mhz, range_benches(mhz), judged_rows(rows, range_benches(mhz)), source)
                     for mhz, rows, source in sources]
            benches = [bench for band in bands for bench in band.benches]
            runs = simulate_all(benches, names)
            page, faults = crossings_page(crossings, bands, runs)

        bands = chain_bands(limits)
        benches = [bench for band in bands for bench in band.benches]
        runs = simulate_all(benches, names, config=CHAIN_CONFIG, out=CHAIN_OUT)
        section, chain_faults = chain_section(crossings, bands, runs)
        page, faults = with_chain(page, section), faults + chain_faults
    else:
        corners = [locked[name] for name in OVERLOAD_CORNERS] + crossings
        benches = [*OVERLOAD_BENCHES.values(), *sum(TRANSMIT_BENCHES.values(), ())]
        runs = simulate_all(benches, [corner["name"] for corner in corners])
        page, faults = overload_page(corners, runs, rows=project)

    document.write_text(page)
    print(f"{document.relative_to(ROOT)}: {faults} missed or failed, {time.monotonic() - started:.0f} s")
    return 1 if faults else 0

if __name__ == "__main__":
    sys.exit(main())

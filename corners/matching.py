import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from common import BLOCKS  # noqa: E402
from meas.matching import FREQUENCIES_MHZ, figure_names, spread  # noqa: E402
from meas.spice import SimulationError  # noqa: E402

CONFIG = "corners/matching.toml"
PAGE = ROOT / "doc" / "matching.md"
CORNER = "tt"
SEEDS = 100
JOBS = 3  # other jobs share the 8 cores
BENCHES = {8: "matching", 16: "matching_16"}
CUTOFF_BENCHES = {8: "cutoff", 16: "cutoff_16"}
RANGE_PIN_LEVELS = {8: "range at 0 V and range_b at vdd", 16: "range at vdd and range_b at 0 V"}
# Without mismatch the two channels are the same circuit, so they must agree to rounding.
NOMINAL_LIMITS = {"deg": 1e-6, "db": 1e-6}
FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")


@dataclass
class Call:
    """One signoff sim and what it left."""
    out: Path
    returncode: int
    text: str
    seconds: float


@dataclass
class Bench:
    """The readable runs of one bench, by seed (None for the run without mismatch), and the failures."""
    name: str
    runs: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


# READING A RUN

def figures_in(text):
    """{name: value} from the bench's 'name = value' lines; any other line fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise SimulationError(f"unparsed line '{line.strip()[:120]}'")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {value}")
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite: {value}")
        if name in figures:
            raise SimulationError(f"{name} is printed twice")
        figures[name] = number
    return figures


def read_run(folder, seed, names, exact=True):
    """The named figures of one run folder; with exact, no other figure may be printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SimulationError("no run folder")
    log = folder / "command.log"
    if not log.is_file():
        raise SimulationError("no command.log")
    figures = figures_in(log.read_text(errors="replace"))
    absent = [name for name in names if name not in figures]
    if absent:
        raise SimulationError(f"printed no {', '.join(absent)}")
    extra = sorted(set(figures) - set(names))
    if exact and extra:
        raise SimulationError(f"printed unexpected figures {', '.join(extra)}")
    return {name: figures[name] for name in names}


def collect(call, bench, seeds, names, exact=True):
    """Every run of a bench in a call's folder: seeds 1 to seeds, or the run without mismatch when seeds is 0."""
    result = Bench(bench)
    folder = call.out / "spec" / bench
    expected = {f"{CORNER}_sample_{seed}": seed for seed in range(1, seeds + 1)} if seeds else {CORNER: None}
    found = {path.name for path in folder.iterdir()} if folder.is_dir() else set()
    for name in sorted(found - set(expected)):
        result.failures.append(f"{bench}: unexpected run folder {name}")
    for name, seed in expected.items():
        label = f"{bench} seed {seed}" if seed else f"{bench} without mismatch"
        try:
            result.runs[seed] = read_run(folder / name, seed, names, exact)
        except (SimulationError, OSError) as error:
            result.failures.append(f"{label}: {error}")
    return result


# RUNS

def simulate(benches, samples, out, schematic):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", CORNER, "--samples", str(samples),
               "-j", str(JOBS), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise SystemExit(f"signoff did not start: {error}")
    call = Call(Path(out), result.returncode, result.stdout + result.stderr, time.monotonic() - started)
    print(f"{' '.join(command)}: exit {call.returncode} ({call.seconds:.0f} s)", flush=True)
    return call


def call_failures(call, benches):
    """A call that exits with anything but 0, or with 1 that no failed run or missed row explains, fails."""
    if call.returncode == 0:
        return []
    explained = call.returncode == 1 and (any(bench.failures for bench in benches)
                                          or re.search(r"^row \S+, missed\b", call.text, re.M))
    if explained:
        return []
    tail = " ".join(call.text.strip().splitlines()[-2:])[-300:] or "no output"
    return [f"signoff exited with {call.returncode} in {call.out}: {tail}"]


def netlists(call):
    """What each leaf ran as, from the netlists that signoff wrote for the call."""
    sources, own = {}, own_netlists()
    for leaf in BLOCKS:
        schematic = call.out / "netlists" / f"{leaf}.schematic.spice"
        extracted = call.out / "netlists" / f"{leaf}.spice"
        if schematic.is_file() and not extracted.is_file():
            sources[leaf] = "schematic"
            continue
        first = extracted.read_text(errors="replace").partition("\n")[0] if extracted.is_file() else ""
        found = re.fullmatch(rf"\* {leaf}, (extracted by .+)", first.strip())
        sources[leaf] = found.group(1) if found and not schematic.is_file() else None
        if sources[leaf] == "extracted by the project" and leaf in own:
            sources[leaf] += f" ({own[leaf]})"
    return sources


def own_netlists(path=CONFIG):
    """The extracted netlists that the configuration and the files it includes name for their cells."""
    with open(ROOT / path, "rb") as file:
        config = tomllib.load(file)
    found = {cell["name"]: cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        found = {**own_netlists(other), **found}
    return found


def run_conditions(call):
    """Supply and temperature from the header of the run without mismatch."""
    text = (call.out / "spec" / BENCHES[8] / CORNER / "header.spice").read_text(errors="replace")
    vdd = re.findall(r"^\.param vdd=(\S+)\s*$", text, re.M)
    temp = re.findall(r"^\.temp (\S+)\s*$", text, re.M)
    if len(vdd) != 1 or len(temp) != 1:
        raise SimulationError("the header does not give one supply and one temperature")
    return vdd[0], temp[0]


# PAGE

def results_table(matched, seeds):
    """Mean, sigma and the value farthest from zero of every figure, by range and frequency."""
    table = ["| Range | Frequency | Seeds | Phase mean | Phase sigma | Phase farthest from zero "
             "| Gain mean | Gain sigma | Gain farthest from zero |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for mhz, bench in matched.items():
        values = {seed: figures for seed, figures in bench.runs.items() if seed is not None}
        for frequency in FREQUENCIES_MHZ:
            cells = []
            for figure, sign, places in ((f"phase_{frequency}mhz_deg", "deg", 3), (f"gain_{frequency}mhz_db", "dB", 4)):
                try:
                    result = spread({seed: figures[figure] for seed, figures in values.items()})
                except SimulationError as error:
                    failures.append(f"{bench.name} {figure}: {error}")
                    cells += ["", "", "no figure"]
                    continue
                cells += [f"{result.mean:+.{places}f} {sign}", f"{result.sigma:.{places}f} {sign}",
                          f"{result.largest:+.{places}f} {sign} (seed {result.largest_seed})"]
            table.append(f"| {mhz} MHz | {frequency} MHz | {len(values)} of {seeds} | " + " | ".join(cells) + " |")
    return table, failures


def nominal_check(nominal):
    """The largest phase and gain difference without mismatch (None unless every such run is read),
    and the failures they make."""
    failures, largest = [], {"deg": 0.0, "db": 0.0}
    for bench in nominal.values():
        figures = bench.runs.get(None)
        if figures is None:
            largest = None
            continue
        for name, value in figures.items():
            if name == "code":
                continue
            sign = name.rsplit("_", 1)[1]
            if largest is not None:
                largest[sign] = max(largest[sign], abs(value))
            if abs(value) > NOMINAL_LIMITS[sign]:
                failures.append(f"{bench.name} without mismatch: {name} is {value:.3g}, more than "
                                f"{NOMINAL_LIMITS[sign]:g} from zero")
    return largest, failures


def shared_code(matched, nominal, picks):
    """The code that every run printed, and the failures of runs and picks that differ from it."""
    codes = {figures["code"] for bench in [*matched.values(), *nominal.values()] for figures in bench.runs.values()}
    failures = []
    if len(codes) != 1:
        failures.append(f"the matching runs printed codes {sorted(codes)}, expected one")
        return None, failures
    code = codes.pop()
    for mhz, bench in picks.items():
        picked = bench.runs.get(None)
        if picked is not None and picked["code"] != code:
            failures.append(f"{bench.name} without mismatch picks code {picked['code']:g}, but the "
                            f"channels share code {code:g} in the {mhz} MHz range")
    return code, failures


def described_netlists(sources):
    if all(source == "schematic" for source in sources.values()):
        return "Every leaf ran from its schematic in cells/."
    if all(source and source.startswith("extracted") for source in sources.values()):
        return "Every leaf ran from its extracted layout."
    return "The leaves ran from the netlists in the table below, not all of them extracted."


def page(matched, nominal, picks, sources, conditions, seeds, failures, schematic=False):
    code, code_failures = shared_code(matched, nominal, picks)
    largest, nominal_failures = nominal_check(nominal)
    table, table_failures = results_table(matched, seeds)
    failures = failures + code_failures + nominal_failures + table_failures
    vdd, temp = conditions
    if largest is None:
        nominal_text = "A run of the two channels without mismatch failed (see Failures)."
    else:
        nominal_text = (f"Without mismatch the two channels differ by at most {largest['deg']:.1g} deg and "
                        f"{largest['db']:.1g} dB, so the fixture adds no difference of its own.")
    if code is None:
        code_text = "The runs printed different trim codes (see Failures)."
    elif code_failures or any(None not in bench.runs for bench in picks.values()):
        code_text = (f"The channels share trim code {code:g}. The trim search at {CORNER} without mismatch "
                     "did not pick it in both ranges or did not run (see Failures).")
    else:
        code_text = (f"The channels share trim code {code:g}, the code that the trim search picks at {CORNER} "
                     f"without mismatch in both ranges ({' and '.join(bench.name for bench in picks.values())} "
                     "runs of this record).")
    benches = " ".join(bench.name for bench in matched.values())
    picks_names = [bench.name for bench in picks.values()]
    switch = " --schematic" if schematic else ""

    lines = [
        "This file is generated by `make matching` (corners/matching.py) and is rewritten on every run.",
        "",
        "# Channel matching",
        "",
        "Receive beamforming needs the channels of the array to agree in phase and gain. We place two "
        "biquads in one deck, each with its own transducer (10 pF per side), 20 uA bias source and "
        "next-stage load. They share vdd, the trim pins, the range pins and the pd and pd_b drivers. "
        "Every device instance draws its own mismatch, so the two filters are two independently mismatched "
        "channels. Both transducers are driven at once, and the phase and gain of channel 2 are taken "
        "against channel 1 at " + " and ".join(f"{mhz} MHz" for mhz in FREQUENCIES_MHZ) + ". "
        "Each phase difference is wrapped into (-180, 180] deg.",
        "",
        "The benches " + " and ".join(f"{bench.name} ({mhz} MHz range, {RANGE_PIN_LEVELS[mhz]})"
                                      for mhz, bench in matched.items()) + " "
        f"ran at {CORNER} ({vdd} V, {temp} C) with the kit's mismatch over the fixed seeds 1 to {seeds}, by "
        f"`signoff sim {CONFIG} {benches} --corner {CORNER} --samples {seeds}{switch}`. "
        f"They ran once more without mismatch, beside the cutoff and cutoff_16 benches, by "
        f"`signoff sim {CONFIG} {' '.join(picks_names)} {benches} --corner {CORNER} --samples 0{switch}`. "
        f"{described_netlists(sources)}",
        "",
        f"{code_text} {nominal_text}",
        "",
        "## Results",
        "",
        "Each difference is channel 2 against channel 1. Sigma is the sample standard deviation over the "
        "seeds that ran, and the value farthest from zero names its seed.",
        "",
        *table,
        "",
        "## Netlists",
        "",
        "| Leaf | Netlist |",
        "|---|---|",
        *(f"| {leaf} | {source or 'unknown'} |" for leaf, source in sources.items()),
        "",
        "## Failures",
        "",
    ]
    lines += [f"- {entry}" for entry in failures] or ["Every run printed every figure."]
    return "\n".join(lines) + "\n", len(failures)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="run the leaves' schematics, not their layouts")
    parser.add_argument("--out", default="build/matching", help="folder for the signoff runs")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    options = parser.parse_args()
    if options.seeds < 2:
        raise SystemExit("a spread needs at least two seeds")
    out = (ROOT / options.out).resolve()
    started = time.monotonic()

    # WITHOUT MISMATCH
    names = figure_names()
    first = simulate([*CUTOFF_BENCHES.values(), *BENCHES.values()], 0, out / "nominal", options.schematic)
    picks = {mhz: collect(first, bench, 0, ["code"], exact=False) for mhz, bench in CUTOFF_BENCHES.items()}
    nominal = {mhz: collect(first, bench, 0, names) for mhz, bench in BENCHES.items()}

    # WITH MISMATCH
    second = simulate(list(BENCHES.values()), options.seeds, out / "mismatch", options.schematic)
    matched = {mhz: collect(second, bench, options.seeds, names) for mhz, bench in BENCHES.items()}

    failures = []
    for call, benches in ((first, [*picks.values(), *nominal.values()]), (second, list(matched.values()))):
        failures += call_failures(call, benches)
        failures += [entry for bench in benches for entry in bench.failures]
    sources = netlists(second)
    if sources != netlists(first):
        failures.append("the runs with and without mismatch used different netlists")
    failures += [f"{leaf}: no schematic or extracted netlist in {second.out / 'netlists'}"
                 for leaf, source in sources.items() if source is None]
    try:
        conditions = run_conditions(first)
    except (SimulationError, OSError) as error:
        failures.append(f"supply and temperature: {error}")
        conditions = ("unknown", "unknown")

    text, faults = page(matched, nominal, picks, sources, conditions, options.seeds, failures, options.schematic)
    PAGE.write_text(text)
    print(f"{PAGE.relative_to(ROOT)}: {faults} failed, {time.monotonic() - started:.0f} s")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

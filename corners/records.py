import argparse
import functools
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np  # noqa: E402

from common import RANGES, analysis_code, run  # noqa: E402
from meas.response import at_frequency, f3db  # noqa: E402
from meas.spice import SimulationError, read_table  # noqa: E402
from meas.trim import CODES, best_code  # noqa: E402
from model import model_filter, run_model  # noqa: E402

CONFIG = "signoff/biquad.toml"
OUT = ROOT / "build/records"
CORNERS = ("tt", "ss", "ff", "ss_low_passives")
WORKERS = 2
LIMIT_PCT = 6

# Model and noise benches of each range
MODEL_BENCH = {8: "model", 16: "model_16"}
NOISE_BENCH = {8: "noise", 16: "noise_16"}

# Steps of the kit's corner_factor, negative toward the low files
SPREAD = tuple(step / 4 for step in range(-4, 5))
TEMPS = (-20, 0, 27, 55, 85)
# The locked corners as points of the spread (res step, cap step, temperature)
CORNER_POINTS = {"tt": (0, 0, 27), "ss": (1, 1, -20), "ff": (-1, -1, 85), "ss_low_passives": (-1, -1, -20)}

NOISE_SWEEP = "dec 50 100k 100meg"
BAND = (100e3, 100e6)


def folder(name):
    """A run folder under build/records, in the form that the benches' run() takes."""
    path = OUT / name
    path.mkdir(parents=True, exist_ok=True)
    return {"dir": path}


# MODEL PARAMETERS FROM THE CORNER RUNS

def bench_run(bench, corner):
    """One signoff sim of a bench at a corner, no mismatch; returns the run's own folder."""
    out = OUT / f"{bench}_bench" / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0 or not re.search(rf"^{bench} {corner}: ", result.stdout, re.M):
        raise SimulationError(f"{bench} bench at {corner} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return out / "spec" / bench / corner


def characterise_corner(range_mhz, corner):
    run_folder = bench_run(MODEL_BENCH[range_mhz], corner)
    params = json.loads((run_folder / "model_params.json").read_text())
    if params.get("range_mhz") != range_mhz:
        raise SimulationError(f"{run_folder}/model_params.json is not of the {range_mhz} MHz range")
    params["folder"] = str(run_folder)
    return params


def characterise(range_mhz, corners=CORNERS):
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(corners, pool.map(functools.partial(characterise_corner, range_mhz), corners)))


# PASSIVES OVER THE KIT'S CONTINUOUS SPREAD

# The passive leaves as the filter simulates them, from their extracted layouts. Each
# quantity has an instance of its own with the other ports left on their resistors.
LEAVES = ("c1bank", "c2bank", "rnet")
BANKS = ("c1", "c2")
RESISTORS = ("rfb", "r2", "rq")
PASSIVE_VDD = 1.8
RNET_PORTS = ("inp", "inn", "outp", "outn", "v1p", "v1n", "yp", "yn", "range", "vss")


def leaf_netlists(folder=ROOT / "build/extracted"):
    """Paths of the extracted passive leaves, which make extract writes."""
    paths = [folder / f"{leaf}.spice" for leaf in LEAVES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"no extracted netlist {', '.join(missing)}: run make extract")
    return paths


def rnet_instance(tag, **ports):
    """An rnet instance whose unnamed ports get nodes of their own, its body at ground."""
    nodes = [ports.get(port, "0" if port == "vss" else f"{tag}_{port}") for port in RNET_PORTS]
    return f"X{tag} {' '.join(nodes)} rnet"


def passive_deck(header, side, temp, netlists):
    """Header, circuit and control lines of one passive run."""
    text, count = re.subn(r"parameters_(res|cap)_nom\.spice", rf"parameters_\1_{side}.spice", header)
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
    if count != 2 or temps != 1:
        raise SimulationError("the tt header does not have the expected res, cap and temperature lines")

    vcm = 0.33 * PASSIVE_VDD
    lines = [f".include {path}" for path in netlists]
    lines += [f".param vdd={PASSIVE_VDD:g}", f"Vrange range 0 dc {PASSIVE_VDD:g}", f"Vheld held 0 dc {vcm:g}"]

    # 8 MHz range resistors, P side, 1 V across at DC with the range switches open
    for name, (high, low) in {"rfb": ("outn", "inp"), "r2": ("v1p", "yp"), "rq": ("outn", "yp")}.items():
        lines += [f"V{name} {name} 0 dc 1", rnet_instance(name, **{high: name, low: "0", "range": "0"})]

    # 16 MHz range networks
    # Each is driven at vcm with the switch gate at vdd, as in the filter, so the
    # switch's share comes from its own operating point.
    for name, high in (("r2", "v1p"), ("rq", "outn")):
        network = f"{name}_16"
        lines += [f"V{network} {network} 0 dc {vcm:g} ac 1", f"V{network}_y {network}_y 0 dc {vcm:g}",
                  rnet_instance(network, **{high: network, "yp": f"{network}_y", "range": "range"})]

    # Banks, P side at every code: C1 with its N side held, C2 with both halves joined
    measures = []
    for bank in BANKS:
        for code in CODES:
            tag = f"{bank}_{code}"
            bits = [f"{0.0 if not code >> bit & 1 else PASSIVE_VDD}" for bit in range(3)]
            gates = " ".join(f"g{tag}_{bit}" for bit in range(3))
            if bank == "c1":
                cell = f"X{tag} held top_{tag} bottom_{tag} held {gates} 0 c1bank"
            else:
                cell = f"X{tag} held top_{tag} bottom_{tag} held_{tag} {gates} range range 0 c2bank"
                lines.append(f"Vheld_{tag} held_{tag} 0 dc {vcm:g}")
            lines += [
                f"V{tag} top_{tag} 0 dc {vcm:g} ac 1",
                f"Vb{tag} bottom_{tag} 0 dc {vcm:g}",
                *[f"Vg{tag}_{bit} g{tag}_{bit} 0 dc {bits[bit]}" for bit in range(3)],
                cell,
            ]
            measures.append(tag)

    control = ["foreach step 0 0.25 0.5 0.75 1", "alterparam corner_factor = $step", "reset", "op"]
    control += [f"let {name} = -1/i(v{name})" for name in RESISTORS]
    control += ['echo "resistors $step $&rfb $&r2 $&rq"', "ac lin 1 1meg 1meg"]
    control += [f"let {name}_16 = 1/real(-i(v{name}_16))" for name in ("r2", "rq")]
    control.append('echo "range16 $step $&r2_16 $&rq_16"')
    for tag in measures:
        control += [f"let {tag} = -imag(i(v{tag}))/(2*pi*1e6)", f'echo "bank {tag} $step $&{tag}"']
    control.append("end")
    return text, "\n".join(lines), "\n".join(control)


def read_passives(log, sign):
    """Resistances of both ranges and bank capacitances from one passive run's log.

    sign is -1 for a run on the low files and +1 for the high ones. Returns
    {range: {step: {rfb, r2, rq}}} and {(step, bank, code): farads}.
    """
    def number(text):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise SimulationError(f"passive run gave {text}")
        return value

    ranged = {8: {}, 16: {}}
    for step, *values in re.findall(r"^resistors (\S+) (\S+) (\S+) (\S+)$", log, re.M):
        ranged[8][sign * float(step)] = dict(zip(RESISTORS, map(number, values)))
    for step, r2, rq in re.findall(r"^range16 (\S+) (\S+) (\S+)$", log, re.M):
        ranged[16][sign * float(step)] = {"r2": number(r2), "rq": number(rq)}
    if set(ranged[8]) != set(ranged[16]):
        raise SimulationError("the passive run printed the two ranges at different steps")
    for step, values in ranged[16].items():
        values["rfb"] = ranged[8][step]["rfb"]

    banks = {}
    for bank, code, step, value in re.findall(r"^bank (c\d)_(\d) (\S+) (\S+)$", log, re.M):
        banks[(sign * float(step), bank, int(code))] = number(value)
    return ranged, banks


@functools.cache
def passives(header):
    """Resistances by range and (step, temperature), and bank capacitances by (step, bank, code)."""
    netlists = leaf_netlists()
    resistors, banks = {range_mhz: {} for range_mhz in RANGES}, {}
    for side, sign in (("low", -1), ("high", 1)):
        for temp in TEMPS:
            includes, body, control = passive_deck(header, side, temp, netlists)
            log = run(folder("passives"), f"{side}_{temp}", body, control, includes=includes)
            ranged, found_banks = read_passives(log, sign)
            for range_mhz in RANGES:
                resistors[range_mhz].update({(step, temp): values for step, values in ranged[range_mhz].items()})
            if temp == 27:
                banks.update(found_banks)
    expected_r = {(step, temp) for step in SPREAD for temp in TEMPS}
    expected_c = {(step, bank, code) for step in SPREAD for bank in BANKS for code in CODES}
    if any(set(resistors[range_mhz]) != expected_r for range_mhz in RANGES) or set(banks) != expected_c:
        raise SimulationError("the passive runs did not print every step, temperature and code")
    return resistors, banks


def scaled(fit, resistors, banks, code, point, base=(0.0, 0.0, 27)):
    """A fit of one code made at the base point, moved to the resistors and capacitors of another.

    w0 goes as 1/sqrt(Rfb R2 C1 C2), Q as Rq sqrt(C2 / (Rfb R2 C1)) and the gain as Rfb.
    """
    res, cap, temp = point
    r, r0 = resistors[(res, temp)], resistors[(base[0], base[2])]
    ratio = {name: r[name] / r0[name] for name in r}
    c1 = banks[(cap, "c1", code)] / banks[(base[1], "c1", code)]
    c2 = banks[(cap, "c2", code)] / banks[(base[1], "c2", code)]
    return {
        "gain": fit["gain"] * ratio["rfb"],
        "f0": fit["f0"] / math.sqrt(ratio["rfb"] * ratio["r2"] * c1 * c2),
        "q": fit["q"] * ratio["rq"] * math.sqrt(c2 / (ratio["rfb"] * ratio["r2"] * c1)),
    }


# MODEL OVER THE SPREAD

def model_cutoffs(params, cases, name):
    """-3 dB frequency of the model for each case, a dict of gain, f0 and q, in one ngspice run."""
    filters = [line for index, fit in enumerate(cases) for line in model_filter(params, fit, f"_{index}")]
    control = ["ac dec 100 100k 100meg"]
    control += [f"let z_{index} = v(outp_{index}) - v(outn_{index})" for index in range(len(cases))]
    chunks = [range(start, min(start + 32, len(cases))) for start in range(0, len(cases), 32)]
    for number, chunk in enumerate(chunks):
        control.append(f"wrdata {name}_{number}.txt " + " ".join(f"z_{index}" for index in chunk))
    run_model(folder("spread"), name, params, filters, "\n".join(control))

    cutoffs = []
    for number, chunk in enumerate(chunks):
        table = read_table(OUT / "spread" / f"{name}_{number}.txt")
        cutoffs += [f3db(table["frequency"].real, table[f"z_{index}"]) for index in chunk]
    return cutoffs


def best_codes(cutoffs, points, target):
    """Best code and its error in percent at each point, from {(point, code): -3 dB frequency}."""
    return {point: best_code({code: cutoffs[(point, code)] for code in CODES}, target=target) for point in points}


def worst(results, points=None):
    """The point whose best-code error is largest, from {point: (code, error)}."""
    points = list(results) if points is None else list(points)
    if not points:
        raise SimulationError("no points to take the worst of")
    return max(points, key=lambda point: results[point][1])


def spread(params, resistors, banks, base_corner, range_mhz):
    """Best code and its error at every point, with the base corner's fits moved there."""
    base = params[base_corner]
    points = [(res, cap, temp) for temp in TEMPS for res in SPREAD for cap in SPREAD]
    cutoffs = {}
    for temp in TEMPS:
        keys = [(point, code) for point in points if point[2] == temp for code in CODES]
        cases = [scaled(base["codes"][str(code)], resistors, banks, code, point, CORNER_POINTS[base_corner])
                 for point, code in keys]
        cutoffs.update(zip(keys, model_cutoffs(base, cases, f"{range_mhz}_{base_corner}_{temp}")))
    return cutoffs, best_codes(cutoffs, points, RANGES[range_mhz])


def calibrate(range_mhz):
    params = characterise(range_mhz)
    header = (Path(params["tt"]["folder"]) / "header.spice").read_text()
    resistors, banks = passives(header)
    runs = {corner: spread(params, resistors[range_mhz], banks, corner, range_mhz) for corner in CORNERS}
    return params, resistors[range_mhz], runs


def each_range(record):
    """record(range) for every range; a range that fails keeps its error in place of a result."""
    outcomes = {}
    for range_mhz in RANGES:
        try:
            outcomes[range_mhz] = record(range_mhz)
        except SimulationError as error:
            outcomes[range_mhz] = error
    return outcomes


def check_outcomes(outcomes):
    failed = [f"{range_mhz} MHz range: {outcome}" for range_mhz, outcome in outcomes.items()
              if isinstance(outcome, SimulationError)]
    if failed:
        raise SimulationError("; ".join(failed))


def calibration():
    outcomes = each_range(calibrate)
    write_calibration(outcomes)
    for range_mhz, outcome in outcomes.items():
        if isinstance(outcome, SimulationError):
            continue
        for corner, (_, results) in outcome[2].items():
            point = worst(results)
            print(f"{range_mhz} MHz range, {corner} transistors: worst best-code error {results[point][1]:.2f}% "
                  f"at res step {point[0]:+.2f}, cap step {point[1]:+.2f}, {point[2]} C")
    check_outcomes(outcomes)


def overall_worst(runs):
    """The base corner and point with the largest best-code error of all runs."""
    corner = max(CORNERS, key=lambda name: runs[name][1][worst(runs[name][1])][1])
    return corner, worst(runs[corner][1])


def calibration_range(range_mhz, outcome):
    lines = [f"## {range_mhz} MHz range", ""]
    if isinstance(outcome, SimulationError):
        return lines + [f"The run failed, so this range has no result: {outcome}", ""]

    params, resistors, runs = outcome
    target = RANGES[range_mhz]
    cutoffs, results = runs["tt"]
    lines += ["### Worst error for each transistor corner", "",
              "| Fitted at | Supply | Worst best-code error | At res, cap step, temperature | Code |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        corner_results = runs[corner][1]
        point = worst(corner_results)
        lines.append(f"| {corner} | {params[corner]['vdd']} V | {corner_results[point][1]:.2f}% "
                     f"| {point[0]:+.2f}, {point[1]:+.2f}, {point[2]} C | {corner_results[point][0]} |")

    lines += ["", "### Worst error at each temperature, tt transistors", "",
              "| Temperature | Rfb (kOhm), low to high res | R2 (kOhm), low to high res | Worst best-code error "
              "| At res, cap step | Code |",
              "|---|---|---|---|---|---|"]
    for temp in TEMPS:
        point = worst(results, [point for point in results if point[2] == temp])
        spans = [f"{resistors[(-1.0, temp)][name] / 1e3:.3f} to {resistors[(1.0, temp)][name] / 1e3:.3f}"
                 for name in ("rfb", "r2")]
        lines.append(f"| {temp} C | {spans[0]} | {spans[1]} | {results[point][1]:.2f}% "
                     f"| {point[0]:+.2f}, {point[1]:+.2f} | {results[point][0]} |")

    lines += ["", "### Best code over the spread, tt transistors at 27 C", "",
              "Rows are res steps and columns cap steps. Each cell gives the best code and its error.", "",
              "| res \\ cap | " + " | ".join(f"{cap:+.2f}" for cap in SPREAD) + " |",
              "|---" * (len(SPREAD) + 1) + "|"]
    for res in SPREAD:
        cells = [f"{results[(res, cap, 27)][0]}, {results[(res, cap, 27)][1]:.1f}%" for cap in SPREAD]
        lines.append(f"| {res:+.2f} | " + " | ".join(cells) + " |")

    lines += ["", "### Moved tt fit against the transistors at the locked corners", "",
              "The model's -3 dB frequency at each code, with the tt fit moved to the corner's passives and "
              f"temperature, against the transistor trim search of the {MODEL_BENCH[range_mhz]} bench at that "
              "corner. The difference is the corner's process and supply acting through the OTAs.", "",
              "| Corner | Largest code error, moved tt fit against transistors | Best code, moved tt fit "
              "| Best code, transistors |",
              "|---|---|---|---|"]
    for corner, point in CORNER_POINTS.items():
        measured = {int(code): fit["f3db"] for code, fit in params[corner]["codes"].items()}
        modelled = {code: cutoffs[(point, code)] for code in CODES}
        difference = max(abs(modelled[code] / measured[code] - 1) * 100 for code in CODES)
        transistors = best_code(measured, target=target)
        lines.append(f"| {corner} | {difference:.2f}% | {results[point][0]} ({results[point][1]:.2f}%) "
                     f"| {transistors[0]} ({transistors[1]:.2f}%) |")
    typical = resistors[(0.0, 27)]
    lines += ["", f"At typical res and 27 C, Rfb is {typical['rfb'] / 1e3:.3f} kOhm, R2 {typical['r2'] / 1e3:.3f} kOhm "
              f"and Rq {typical['rq'] / 1e3:.3f} kOhm in this range.", ""]
    return lines


def write_calibration(outcomes):
    lines = [
        "# Trim calibration over the passive spread",
        "",
        "Generated by `make calibration` (corners/records.py). Do not edit by hand.",
        "",
        "The Verilog-A model (model/biquad.va) is run at every trim code with the gain, f0 and Q that the model "
        "benches (model, model_16) fit to each code of the transistor filter (every leaf extracted) at a locked corner, "
        "in each range. Those fits are moved over the kit's continuous res and cap spread and over temperature "
        "by the resistances and bank capacitances that ngspice gives for the filter's own devices at each step "
        "of the kit's corner factor, from low (-1) through typical (0) to high (+1). "
        "The best code at each point is the one whose -3 dB frequency is nearest the range's cutoff, 8 or 16 MHz. "
        f"The grid has {len(SPREAD)} res steps, {len(SPREAD)} cap steps and {len(TEMPS)} temperatures.",
        "",
        "The resistors and banks are the extracted leaves that the filter runs on (rnet, c1bank and c2bank). "
        "In the 16 MHz range R2 and Rq are each measured as the network of the filter, that resistor in parallel "
        f"with its range branch and switch, driven at vcm ({0.33 * PASSIVE_VDD:g} V) with the switch gate at "
        f"{PASSIVE_VDD:g} V. These switches and those of the banks are tt transistors at the grid's temperature.",
        "",
        "Each run keeps the transistors, supply and OTA behaviour of the corner it was fitted at. "
        "Moving a fit changes only the passives, so the OTAs' share of the response does not follow "
        "the new time constants. The check against the transistor runs at the end of each range shows "
        "the size of that.",
        "",
        f"| Range | Worst best-code error | Limit {LIMIT_PCT}% | Transistors | At res, cap step, temperature | Code |",
        "|---|---|---|---|---|---|",
    ]
    for range_mhz, outcome in outcomes.items():
        if isinstance(outcome, SimulationError):
            lines.append(f"| {range_mhz} MHz | run failed | not met | | | |")
            continue
        runs = outcome[2]
        corner, point = overall_worst(runs)
        code, error = runs[corner][1][point]
        verdict = "met" if error <= LIMIT_PCT else "not met"
        lines.append(f"| {range_mhz} MHz | {error:.2f}% | {verdict} | {corner} | {point[0]:+.2f}, {point[1]:+.2f}, "
                     f"{point[2]} C | {code} |")
    lines.append("")
    for range_mhz, outcome in outcomes.items():
        lines += calibration_range(range_mhz, outcome)
    (ROOT / "doc/calibration.md").write_text("\n".join(lines))


# NOISE SPECTRUM

def model_noise(params, range_mhz, corner):
    name = f"{range_mhz}_{corner}"
    control = [f"noise v(outp,outn) Iin {NOISE_SWEEP}", "setplot previous",
               f"wrdata noise_{name}.txt inoise_spectrum onoise_spectrum"]
    run_model(folder("noise"), f"model_{name}", params, model_filter(params), "\n".join(control))
    return read_table(OUT / "noise" / f"noise_{name}.txt")


def transistor_noise(range_mhz, code, corner):
    """The noise bench's spectrum at a corner, checked to be at the model bench's code."""
    bench = NOISE_BENCH[range_mhz]
    run_folder = bench_run(bench, corner)
    used = analysis_code((run_folder / "noise.log").read_text(errors="replace"))
    if used != code[corner]:
        raise SimulationError(f"{bench} at {corner} ran at code {used}, the model bench at {code[corner]}")
    return read_table(run_folder / "noise.txt")


def rms(table):
    freq, density = table["frequency"].real, table["onoise_spectrum"].real
    inside = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
    power = density[inside] ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq[inside]))))


def spots(range_mhz):
    """Spot frequencies of the noise table: 1 MHz, half the cutoff, the cutoff and 2.5 times it."""
    target = RANGES[range_mhz]
    return (1e6, target / 2, target, 2.5 * target)


def noise_range(range_mhz):
    params = characterise(range_mhz)
    codes = {corner: params[corner]["code"] for corner in CORNERS}
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = dict(zip(CORNERS, pool.map(functools.partial(transistor_noise, range_mhz, codes), CORNERS)))
    return {corner: (params[corner], model_noise(params[corner], range_mhz, corner), measured[corner])
            for corner in CORNERS}


def noise_table(range_mhz, outcome):
    lines = [f"## {range_mhz} MHz range", ""]
    if isinstance(outcome, SimulationError):
        return lines + [f"The run failed, so this range has no result: {outcome}", ""]

    frequencies = spots(range_mhz)
    named = " / ".join(f"{frequency / 1e6:g}" for frequency in frequencies)
    lines += [f"| Corner | Code | Input noise at {named} MHz, model (pA/rtHz) | Same, transistors "
              "| Output noise, model (uV rms) | Output noise, transistors (uV rms) |",
              "|---|---|---|---|---|---|"]

    def densities(data):
        return " / ".join(f"{at_frequency(data['frequency'].real, data['inoise_spectrum'].real, spot) * 1e12:.2f}"
                          for spot in frequencies)

    for corner, (params, modelled, measured) in outcome.items():
        lines.append(f"| {corner} | {params['code']} | {densities(modelled)} | {densities(measured)} "
                     f"| {rms(modelled) * 1e6:.0f} | {rms(measured) * 1e6:.0f} |")

    def difference(spot):
        return [100 * (at_frequency(measured["frequency"].real, measured["inoise_spectrum"].real, spot)
                       / at_frequency(modelled["frequency"].real, modelled["inoise_spectrum"].real, spot) - 1)
                for _, modelled, measured in outcome.values()]

    in_band = max(abs(value) for spot in frequencies[:3] for value in difference(spot))
    output = [100 * (rms(measured) / rms(modelled) - 1) for _, modelled, measured in outcome.values()]
    lines += ["", f"Up to the cutoff the transistors' input noise is within {in_band:.1f}% of the model's. "
              f"At {frequencies[3] / 1e6:g} MHz it is {percent_words(difference(frequencies[3]))} the model's, "
              f"and their output noise over the band is {percent_words(output)} the model's."]
    return lines + [""]


def percent_words(values):
    """Signed percentages as words, such as "2.1 to 4.0% above" or "1.0% below to 0.5% above"."""
    low, high = min(values), max(values)
    if low >= 0:
        return f"{low:.1f} to {high:.1f}% above"
    if high < 0:
        return f"{-high:.1f} to {-low:.1f}% below"
    return f"{-low:.1f}% below to {high:.1f}% above"


def noise():
    outcomes = each_range(noise_range)
    lines = [
        "# Output noise spectrum, 100 kHz to 100 MHz",
        "",
        "Generated by `make noise-spectrum` (corners/records.py). Do not edit by hand.",
        "",
        "The Verilog-A model runs .noise from 100 kHz to 100 MHz at 50 points a decade with the parameters "
        "that the model bench of each range (model, model_16) fits at each corner. Its noise is a white input "
        "current and an input voltage noise, fitted to the transistor filter at 1 MHz and at the range's cutoff, "
        "8 or 16 MHz. The transistor columns come from the noise bench of the same range (noise, noise_16) at the "
        "same corner and code (every leaf extracted, 20 points a decade). Input noise is referred to the differential "
        "transducer current, with the transducer's 10 pF per side on the inputs. Output noise is integrated over "
        "the whole band.",
        "",
    ]
    for range_mhz, outcome in outcomes.items():
        lines += noise_table(range_mhz, outcome)
    lines += ["The model's input noise is white current plus voltage noise through the input node's admittance, "
              "so it rises with frequency as the transistors' does. Above the cutoff the two part, because the "
              "OTAs' loop gain falls there and the model has no OTAs.", ""]
    (ROOT / "doc/noise_spectrum.md").write_text("\n".join(lines))
    print("\n".join(lines[7:-2]))
    check_outcomes(outcomes)


def main():
    global OUT
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("calibration", "noise"))
    parser.add_argument("--out", type=Path, default=OUT, help="run folder, build/records unless given")
    arguments = parser.parse_args()
    OUT = arguments.out.resolve()
    try:
        calibration() if arguments.record == "calibration" else noise()
    except SimulationError as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()

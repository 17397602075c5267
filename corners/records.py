import argparse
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

from common import run  # noqa: E402
from meas.response import at_frequency, f3db  # noqa: E402
from meas.spice import SimulationError, read_table  # noqa: E402
from meas.trim import CODES, best_code  # noqa: E402
from model import model_filter, run_model  # noqa: E402

CONFIG = "signoff/biquad.toml"
OUT = ROOT / "build/records"
CORNERS = ("tt", "ss", "ff", "ss_low_passives")
WORKERS = 4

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


def characterise_corner(corner):
    run_folder = bench_run("model", corner)
    params = json.loads((run_folder / "model_params.json").read_text())
    params["folder"] = str(run_folder)
    return params


def characterise(corners=CORNERS):
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(corners, pool.map(characterise_corner, corners)))


# PASSIVES OVER THE KIT'S CONTINUOUS SPREAD

def biquad_parts():
    """Resistor lengths and bank cfix values of the filter, from cells/biquad.spice."""
    text = (ROOT / "cells/biquad.spice").read_text()
    parts = {}
    for name, key, pattern in (("rfb", "Xrfbp", r"l=(\S+)"), ("r2", "Xr2p", r"l=(\S+)"), ("rq", "Xrqp", r"l=(\S+)"),
                               ("c1", "Xc1p", r"cfix=(\S+)"), ("c2", "Xc2p", r"cfix=(\S+)")):
        found = re.findall(rf"^{key}\s.*?\b{pattern}", text, re.M)
        if len(found) != 1:
            raise SimulationError(f"cells/biquad.spice has no single {key} with {pattern}")
        parts[name] = found[0]
    return parts


def passive_deck(header, side, temp, parts):
    """Header, circuit and control lines of one passive run."""
    text, count = re.subn(r"parameters_(res|cap)_nom\.spice", rf"parameters_\1_{side}.spice", header)
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
    if count != 2 or temps != 1:
        raise SimulationError("the tt header does not have the expected res, cap and temperature lines")

    lines = [f".include {ROOT}/cells/capbank.spice", ".param vdd=1.8"]
    for name in ("rfb", "r2", "rq"):
        lines += [f"V{name} {name} 0 dc 1", f"X{name} {name} 0 0 sky130_fd_pr__res_high_po_1p41 l={parts[name]}"]
    measures = []
    for bank in ("c1", "c2"):
        for code in CODES:
            tag = f"{bank}_{code}"
            bits = [f"{0.0 if not code >> bit & 1 else 1.8}" for bit in range(3)]
            lines += [
                f"V{tag} top_{tag} 0 dc 0.594 ac 1",
                f"Vb{tag} bottom_{tag} 0 dc 0.594",
                *[f"Vg{tag}_{bit} g{tag}_{bit} 0 dc {bits[bit]}" for bit in range(3)],
                f"X{tag} top_{tag} bottom_{tag} g{tag}_0 g{tag}_1 g{tag}_2 0 capbank cfix={parts[bank]}",
            ]
            measures.append(tag)

    control = ["foreach step 0 0.25 0.5 0.75 1", "alterparam corner_factor = $step", "reset", "op"]
    control += [f"let {name} = -1/i(v{name})" for name in ("rfb", "r2", "rq")]
    control += ['echo "resistors $step $&rfb $&r2 $&rq"', "ac lin 1 1meg 1meg"]
    for tag in measures:
        control += [f"let {tag} = -imag(i(v{tag}))/(2*pi*1e6)", f'echo "bank {tag} $step $&{tag}"']
    control.append("end")
    return text, "\n".join(lines), "\n".join(control)


def passives(header):
    """Resistances by (step, temperature) and bank capacitances by (step, bank, code)."""
    parts = biquad_parts()
    resistors, banks = {}, {}
    for side, sign in (("low", -1), ("high", 1)):
        for temp in TEMPS:
            includes, body, control = passive_deck(header, side, temp, parts)
            log = run(folder("passives"), f"{side}_{temp}", body, control, includes=includes)
            for step, *values in re.findall(r"^resistors (\S+) (\S+) (\S+) (\S+)$", log, re.M):
                resistors[(sign * float(step), temp)] = dict(zip(("rfb", "r2", "rq"), map(float, values)))
            if temp == 27:
                for bank, code, step, value in re.findall(r"^bank (c\d)_(\d) (\S+) (\S+)$", log, re.M):
                    banks[(sign * float(step), bank, int(code))] = float(value)
    expected_r = {(step, temp) for step in SPREAD for temp in TEMPS}
    expected_c = {(step, bank, code) for step in SPREAD for bank in ("c1", "c2") for code in CODES}
    if set(resistors) != expected_r or set(banks) != expected_c:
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
    control = ["ac dec 100 100k 40meg"]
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


def spread(params, resistors, banks, base_corner):
    """Best code and its error at every point, with the base corner's fits moved there."""
    base = params[base_corner]
    points = [(res, cap, temp) for temp in TEMPS for res in SPREAD for cap in SPREAD]
    cutoffs = {}
    for temp in TEMPS:
        keys = [(point, code) for point in points if point[2] == temp for code in CODES]
        cases = [scaled(base["codes"][str(code)], resistors, banks, code, point, CORNER_POINTS[base_corner])
                 for point, code in keys]
        cutoffs.update(zip(keys, model_cutoffs(base, cases, f"{base_corner}_{temp}")))
    results = {point: best_code({code: cutoffs[(point, code)] for code in CODES}) for point in points}
    return cutoffs, results


def calibration():
    params = characterise()
    header = (Path(params["tt"]["folder"]) / "header.spice").read_text()
    resistors, banks = passives(header)
    runs = {corner: spread(params, resistors, banks, corner) for corner in CORNERS}
    write_calibration(params, resistors, runs)
    for corner, (_, results) in runs.items():
        worst = max(results, key=lambda point: results[point][1])
        print(f"{corner} transistors: worst best-code error {results[worst][1]:.2f}% at res step {worst[0]:+.2f}, "
              f"cap step {worst[1]:+.2f}, {worst[2]} C")


def write_calibration(params, resistors, runs):
    def worst_of(results, points=None):
        points = points or list(results)
        return max(points, key=lambda point: results[point][1])

    cutoffs, results = runs["tt"]
    overall = max(CORNERS, key=lambda corner: runs[corner][1][worst_of(runs[corner][1])][1])
    overall_point = worst_of(runs[overall][1])
    lines = [
        "# Trim calibration over the passive spread",
        "",
        "Generated by `make calibration` (corners/records.py). Do not edit by hand.",
        "",
        "The Verilog-A model (model/biquad.va) is run at every trim code with the gain, f0 and Q that the model "
        "bench fits to each code of the transistor filter (extracted OTA) at a locked corner. Those fits are moved "
        "over the kit's continuous res and cap spread and over temperature by the resistances and bank "
        "capacitances that ngspice gives for the filter's own devices (res_high_po 1.41 um, the capbank cells) "
        "at each step of the kit's corner factor, from low (-1) through typical (0) to high (+1). "
        "The best code at each point is the one whose -3 dB frequency is nearest 8 MHz. "
        f"The grid has {len(SPREAD)} res steps, {len(SPREAD)} cap steps and {len(TEMPS)} temperatures.",
        "",
        "Each run keeps the transistors, supply and OTA behaviour of the corner it was fitted at. "
        "Moving a fit changes only the passives, so the OTAs' share of the response does not follow "
        "the new time constants. The check against the transistor runs at the end shows the size of that.",
        "",
        f"Worst best-code error: **{runs[overall][1][overall_point][1]:.2f}%** (limit 6%), with {overall} "
        f"transistors at res step {overall_point[0]:+.2f}, cap step {overall_point[1]:+.2f}, {overall_point[2]} C, "
        f"code {runs[overall][1][overall_point][0]}.",
        "",
        "## Worst error for each transistor corner",
        "",
        "| Fitted at | Supply | Worst best-code error | At res, cap step, temperature | Code |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        corner_results = runs[corner][1]
        point = worst_of(corner_results)
        lines.append(f"| {corner} | {params[corner]['vdd']} V | {corner_results[point][1]:.2f}% "
                     f"| {point[0]:+.2f}, {point[1]:+.2f}, {point[2]} C | {corner_results[point][0]} |")

    lines += ["", "## Worst error at each temperature, tt transistors", "",
              "| Temperature | Rfb (kOhm), low to high res | Worst best-code error | At res, cap step | Code |",
              "|---|---|---|---|---|"]
    for temp in TEMPS:
        point = worst_of(results, [point for point in results if point[2] == temp])
        span = f"{resistors[(-1.0, temp)]['rfb'] / 1e3:.2f} to {resistors[(1.0, temp)]['rfb'] / 1e3:.2f}"
        lines.append(f"| {temp} C | {span} | {results[point][1]:.2f}% | {point[0]:+.2f}, {point[1]:+.2f} "
                     f"| {results[point][0]} |")

    lines += ["", "## Best code over the spread, tt transistors at 27 C", "",
              "Rows are res steps and columns cap steps. Each cell gives the best code and its error.", "",
              "| res \\ cap | " + " | ".join(f"{cap:+.2f}" for cap in SPREAD) + " |",
              "|---" * (len(SPREAD) + 1) + "|"]
    for res in SPREAD:
        cells = [f"{results[(res, cap, 27)][0]}, {results[(res, cap, 27)][1]:.1f}%" for cap in SPREAD]
        lines.append(f"| {res:+.2f} | " + " | ".join(cells) + " |")

    lines += ["", "## Moved tt fit against the transistors at the locked corners", "",
              "The model's -3 dB frequency at each code, with the tt fit moved to the corner's passives and "
              "temperature, against the transistor trim search of the model bench at that corner. The "
              "difference is the corner's process and supply acting through the OTAs.", "",
              "| Corner | Largest code error, moved tt fit against transistors | Best code, moved tt fit "
              "| Best code, transistors |",
              "|---|---|---|---|"]
    for corner, point in CORNER_POINTS.items():
        measured = {int(code): fit["f3db"] for code, fit in params[corner]["codes"].items()}
        modelled = {code: cutoffs[(point, code)] for code in CODES}
        difference = max(abs(modelled[code] / measured[code] - 1) * 100 for code in CODES)
        lines.append(f"| {corner} | {difference:.2f}% | {results[point][0]} ({results[point][1]:.2f}%) "
                     f"| {best_code(measured)[0]} ({best_code(measured)[1]:.2f}%) |")
    lines += ["", f"Rfb at typical res and 27 C is {resistors[(0.0, 27)]['rfb'] / 1e3:.3f} kOhm.", ""]
    (ROOT / "doc/calibration.md").write_text("\n".join(lines))


# NOISE SPECTRUM

def model_noise(params, corner):
    control = [f"noise v(outp,outn) Iin {NOISE_SWEEP}", "setplot previous",
               f"wrdata noise_{corner}.txt inoise_spectrum onoise_spectrum"]
    run_model(folder("noise"), f"model_{corner}", params, model_filter(params), "\n".join(control))
    return read_table(OUT / "noise" / f"noise_{corner}.txt")


def transistor_noise(corner):
    return read_table(bench_run("noise", corner) / "noise.txt")


def rms(table):
    freq, density = table["frequency"].real, table["onoise_spectrum"].real
    inside = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
    power = density[inside] ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq[inside]))))


def noise():
    params = characterise()
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = dict(zip(CORNERS, pool.map(transistor_noise, CORNERS)))

    lines = [
        "# Output noise spectrum, 100 kHz to 100 MHz",
        "",
        "Generated by `make noise-spectrum` (corners/records.py). Do not edit by hand.",
        "",
        "The Verilog-A model runs .noise from 100 kHz to 100 MHz at 50 points a decade with the parameters "
        "that the model bench fits at each corner (white input current and input voltage noise, fitted to "
        "the transistor filter at 1 and 8 MHz). The transistor columns come from the noise bench at the same "
        "corner (extracted OTA, 20 points a decade). Input noise is referred to the differential transducer "
        "current, with the transducer's 10 pF per side on the inputs. Output noise is integrated over the whole band.",
        "",
        "| Corner | Code | Input noise at 1 / 4 / 8 / 20 MHz, model (pA/rtHz) | Same, transistors "
        "| Output noise, model (uV rms) | Output noise, transistors (uV rms) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        table = model_noise(params[corner], corner)
        spots = (1e6, 4e6, 8e6, 20e6)

        def densities(data):
            return " / ".join(f"{at_frequency(data['frequency'].real, data['inoise_spectrum'].real, spot) * 1e12:.2f}"
                              for spot in spots)

        lines.append(f"| {corner} | {params[corner]['code']} | {densities(table)} | {densities(measured[corner])} "
                     f"| {rms(table) * 1e6:.0f} | {rms(measured[corner]) * 1e6:.0f} |")
    lines += ["", "The model's input noise is white current plus voltage noise through the input node's admittance, "
              "so it rises with frequency as the transistors' does. Above the cutoff the transistor input noise "
              "rises faster, because the OTAs' loop gain falls there and the model has no OTAs.", ""]
    (ROOT / "doc/noise_spectrum.md").write_text("\n".join(lines))
    print("\n".join(lines[-(len(CORNERS) + 4):-3]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("calibration", "noise"))
    record = parser.parse_args().record
    try:
        calibration() if record == "calibration" else noise()
    except SimulationError as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()

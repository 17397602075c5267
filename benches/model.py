import json
import math
import re
from dataclasses import asdict

import numpy as np

from common import (ROOT, TRANSDUCER_F, SimulationError, fixture, main, pick_control, read_response, read_table,
                    run, search_control, searched_code, surroundings)
from meas.fit import fit_input_noise, fit_second_order
from meas.response import at_frequency, f3db

OSDI = ROOT / "build/model/biquad.osdi"
SWEEP = "dec 100 100k 50meg"
LOW_NOISE_HZ = 1e6  # the high noise point is the range's own cutoff
SOURCE_F = TRANSDUCER_F / 2  # differential

# The first integrator's bank cell is rebuilt beside the filter, its P side driven from an
# AC source and its N side held, so its capacitance at the analysis code comes from the
# same netlist and kit corner.
PROBE = """
Vprobe probe_top 0 dc {0.33*vdd} ac 1
Vprobe_bottom probe_bottom 0 dc {0.33*vdd}
Vprobe_held probe_held 0 dc {0.33*vdd}
Xprobe probe_held probe_top probe_bottom probe_held trim0_drive trim1_drive trim2_drive vss c1bank
"""

ANALYSIS = """
ac {sweep}
let zdiff = v(outp) - v(outn)
let zin = v(inp) - v(inn)
let iprobe = i(vprobe)
wrdata filter_ac.txt zdiff zin iprobe
noise v(outp,outn) Iin lin 2 {low:g} {high:g}
setplot previous
wrdata filter_noise.txt inoise_spectrum
"""

MODEL_ANALYSIS = """
ac {sweep}
let zdiff = v(outp) - v(outn)
wrdata model_ac.txt zdiff
noise v(outp,outn) Iin lin 2 {low:g} {high:g}
setplot previous
wrdata model_noise.txt inoise_spectrum
"""


def analysis(template, target):
    return template.format(sweep=SWEEP, low=LOW_NOISE_HZ, high=target)


def noise_points(path):
    table = read_table(path)
    if "frequency" not in table or "inoise_spectrum" not in table:
        raise SimulationError(f"{path}: expected frequency and inoise_spectrum")
    points = list(zip(table["frequency"].real, table["inoise_spectrum"].real))
    if len(points) != 2:
        raise SimulationError(f"{path}: {len(points)} noise points, expected 2")
    return [(float(frequency), float(density)) for frequency, density in points]


def characterise(env):
    """Fit the transistor filter at its best code, and every code of the search."""
    body = fixture(range_mhz=env["range_mhz"]) + PROBE
    control = search_control() + pick_control(env["target_hz"]) + analysis(ANALYSIS, env["target_hz"])
    log = run(env, "filter", body, control)
    code, _, _ = searched_code(env, log)
    if "Using KLU" in log:
        raise SimulationError("KLU gives wrong .noise results, so the sparse solver must be used")

    folder = env["dir"]
    table = read_table(folder / "filter_ac.txt")
    if "frequency" not in table:
        raise SimulationError("filter_ac.txt has no frequency")
    for name in ("zdiff", "zin", "iprobe"):
        if name not in table or not np.iscomplexobj(table[name]):
            raise SimulationError(f"filter_ac.txt has no complex {name}")
    freq = table["frequency"].real
    response = table["zdiff"]
    fit = fit_second_order(freq, response)

    # capacitance and input resistance at the low noise frequency
    spot = LOW_NOISE_HZ
    bank = at_frequency(freq, table["iprobe"].imag, spot) / (2 * math.pi * spot)
    first_capacitance = bank / 2  # differential
    rin = at_frequency(freq, table["zin"], spot) / 2

    measured_noise = noise_points(folder / "filter_noise.txt")
    noise = fit_input_noise(measured_noise, conductance=1 / fit.gain, capacitance=SOURCE_F + first_capacitance)

    codes = {}
    for other in range(8):
        search_freq, search_response = read_response(folder / f"search_code{other}.txt")
        codes[other] = {**asdict(fit_second_order(search_freq, search_response)),
                        "f3db": f3db(search_freq, search_response)}

    return {
        "corner": env["corner"],
        "vdd": env["vdd"],
        "range_mhz": env["range_mhz"],
        "target_hz": env["target_hz"],
        "code": code,
        "f3db": f3db(freq, response),
        "fit": asdict(fit),
        "rin": rin,
        "cin": first_capacitance,
        "noise": asdict(noise),
        "noise_points": measured_noise,
        "codes": codes,
    }


# The 16 MHz range has its own parameter set in the model, selected by the range pin.
SUFFIX = {8: "", 16: "_16"}
RANGE_LEVEL = {8: "0", 16: "{vdd}"}


def model_card(params, fit=None, name="filter"):
    """A .model line with the fitted parameters of params' range; fit replaces the best code's response fit."""
    if params.get("range_mhz") not in SUFFIX:
        raise SimulationError(f"no model parameter set for range {params.get('range_mhz')!r}")
    fit, noise = fit or params["fit"], params["noise"]
    values = {"rt": fit["gain"], "w0": 2 * math.pi * fit["f0"], "q": fit["q"], "rin": params["rin"],
              "cin": params["cin"], "in": noise["current"], "en": noise["voltage"]}
    suffix = SUFFIX[params["range_mhz"]]
    fitted = " ".join(f"{key}{suffix}={value:.9g}" for key, value in values.items())
    return f".model {name} biquad vdd={params['vdd']:.6g} vcm={0.33 * params['vdd']:.6g} {fitted}"


def model_filter(params, fit=None, suffix=""):
    """One model instance with its own card, range driver, transducer and next-stage load."""
    s = suffix
    level = RANGE_LEVEL[params["range_mhz"]]
    return [model_card(params, fit, name=f"filter{s}"), *surroundings(suffix=s),
            f"Vrange{s} range_drive{s} 0 dc {level}",
            f"Rrange{s} range_drive{s} range{s} 1k",
            f"Nfilter{s} inp{s} inn{s} outp{s} outn{s} range{s} filter{s}"]


def run_model(env, name, params, filters, control):
    """Run a deck of model instances (lines from model_filter) in env's folder."""
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI.relative_to(ROOT)} is missing (make model)")
    body = "\n".join([f".param vdd={params['vdd']}", *filters])
    return run(env, name, body, control, includes="", preload=[f"pre_osdi {OSDI}"])


def simulate_model(env, params):
    run_model(env, "model", params, model_filter(params), analysis(MODEL_ANALYSIS, params["target_hz"]))
    freq, response = read_response(env["dir"] / "model_ac.txt")
    return f3db(freq, response), noise_points(env["dir"] / "model_noise.txt")


def measure(env):
    params = characterise(env)
    (env["dir"] / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    model_f3db, model_noise = simulate_model(env, params)

    noise_error = max(100 * abs(model / filter - 1)
                      for (_, model), (_, filter) in zip(model_noise, params["noise_points"]))
    fit = params["fit"]
    return [
        ("cutoff_error_pct", 100 * abs(model_f3db - params["f3db"]) / params["f3db"]),
        ("code", params["code"]),
        ("f3db_mhz", params["f3db"] / 1e6),
        ("model_f3db_mhz", model_f3db / 1e6),
        ("gain_dbohm", 20 * math.log10(fit["gain"])),
        ("f0_mhz", fit["f0"] / 1e6),
        ("q", fit["q"]),
        ("fit_rms_db", fit["rms_db"]),
        ("rin_ohm", params["rin"]),
        ("cin_pf", params["cin"] * 1e12),
        ("in_pa", params["noise"]["current"] * 1e12),
        ("en_nv", params["noise"]["voltage"] * 1e9),
        ("noise_error_pct", noise_error),
    ]


if __name__ == "__main__":
    main(measure)

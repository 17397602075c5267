"""Draws doc/response.png, doc/response_16.png and doc/input_impedance.png from the runs of `signoff run signoff/biquad.toml`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from common import read_response, read_table, search  # noqa: E402
from meas.response import magnitude_db  # noqa: E402

RUNS = ROOT / "build/signoff/biquad/spec"
MODEL_RUNS = ROOT / "build/signoff/biquad/spec/model"
CORNERS = ("tt", "ss", "ff", "ss_low_passives")


def response(range_mhz, bench, picture):
    runs = RUNS / bench
    figure, (codes_axis, corners_axis) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)

    # EVERY CODE AT TT
    for code in range(8):
        freq, response = read_response(runs / "tt" / f"search_code{code}.txt")
        codes_axis.semilogx(freq / 1e6, magnitude_db(response), label=f"code {code}", linewidth=1)
    codes_axis.set_title("tt, every trim code")

    # BEST CODE AT EACH CORNER
    for corner in CORNERS:
        code, error, _ = search(runs / corner, target=range_mhz * 1e6)
        freq, response = read_response(runs / corner / f"search_code{code}.txt")
        corners_axis.semilogx(freq / 1e6, magnitude_db(response),
                              label=f"{corner}, code {code} ({error:.1f}%)", linewidth=1)
    corners_axis.set_title("best code at each corner")

    for axis in (codes_axis, corners_axis):
        axis.axvline(range_mhz, color="grey", linewidth=0.5)
        axis.set_xlim(0.1, 100)
        axis.set_ylim(40, 90)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    codes_axis.set_ylabel("transimpedance (dBOhm)")

    figure.suptitle(f"Differential transimpedance, {range_mhz} MHz range, every leaf extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / picture, dpi=90)


def input_impedance():
    figure, (magnitude_axis, phase_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        table = read_table(MODEL_RUNS / corner / "filter_ac.txt")
        freq, impedance = table["frequency"].real, table["zin"]
        inside = (freq >= 1e6) & (freq <= 50e6)
        magnitude_axis.loglog(freq[inside] / 1e6, np.abs(impedance[inside]), label=corner, linewidth=1)
        phase_axis.semilogx(freq[inside] / 1e6, np.degrees(np.angle(impedance[inside])), label=corner, linewidth=1)
    magnitude_axis.set_ylabel("|Zin|, differential (Ohm)")
    phase_axis.set_ylabel("phase (deg)")
    for axis in (magnitude_axis, phase_axis):
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Input impedance seen by the transducer, best code, every leaf extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/input_impedance.png", dpi=90)


if __name__ == "__main__":
    response(8, "cutoff", "response.png")
    response(16, "cutoff_16", "response_16.png")
    input_impedance()

"""Draws doc/response.png from the cutoff bench's runs of `signoff run signoff/biquad.toml`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import read_response, search  # noqa: E402
from meas.response import magnitude_db  # noqa: E402

RUNS = ROOT / "build/signoff/biquad/spec/cutoff"


def main():
    figure, (codes_axis, corners_axis) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)

    # EVERY CODE AT TT
    for code in range(8):
        freq, response = read_response(RUNS / "tt" / f"search_code{code}.txt")
        codes_axis.semilogx(freq / 1e6, magnitude_db(response), label=f"code {code}", linewidth=1)
    codes_axis.set_title("tt, every trim code")

    # BEST CODE AT EACH CORNER
    for corner in ("tt", "ss", "ff", "ss_low_passives"):
        code, error, _ = search(RUNS / corner)
        freq, response = read_response(RUNS / corner / f"search_code{code}.txt")
        corners_axis.semilogx(freq / 1e6, magnitude_db(response),
                              label=f"{corner}, code {code} ({error:.1f}%)", linewidth=1)
    corners_axis.set_title("best code at each corner")

    for axis in (codes_axis, corners_axis):
        axis.axvline(8, color="grey", linewidth=0.5)
        axis.set_xlim(0.1, 100)
        axis.set_ylim(40, 90)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    codes_axis.set_ylabel("transimpedance (dBOhm)")

    figure.suptitle("Differential transimpedance, extracted OTA", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response.png", dpi=90)


if __name__ == "__main__":
    main()

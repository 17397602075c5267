"""Draws doc/noise.png from the runs of `make noise-spectrum`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.spice import read_table  # noqa: E402

RECORDS = ROOT / "build/records"
CORNERS = ("tt", "ss", "ff", "ss_low_passives")


def main():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for number, corner in enumerate(CORNERS):
        color = f"C{number}"
        measured = read_table(RECORDS / "noise_bench" / corner / "spec/noise" / corner / "noise.txt")
        modelled = read_table(RECORDS / "noise" / f"noise_{corner}.txt")
        axis.loglog(measured["frequency"] / 1e6, measured["inoise_spectrum"] * 1e12, color=color, linewidth=1,
                    label=f"{corner}, extracted OTA")
        axis.loglog(modelled["frequency"] / 1e6, modelled["inoise_spectrum"] * 1e12, color=color, linewidth=1,
                    linestyle="--", label=f"{corner}, model")
    axis.axhline(3.5, color="grey", linewidth=0.5)
    axis.set_xlim(0.1, 100)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Input-referred noise at the best code, 10 pF per side at the inputs", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise.png", dpi=90)


if __name__ == "__main__":
    main()

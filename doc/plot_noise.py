"""Draws doc/noise.png from the runs of `make noise-spectrum`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.spice import read_table  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ss_low_passives")
NOISE_BENCH = {8: "noise", 16: "noise_16"}


def main(records):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, (range_mhz, bench) in zip(axes, NOISE_BENCH.items()):
        for number, corner in enumerate(CORNERS):
            color = f"C{number}"
            measured = read_table(records / f"{bench}_bench" / corner / "spec" / bench / corner / "noise.txt")
            modelled = read_table(records / "noise" / f"noise_{range_mhz}_{corner}.txt")
            axis.loglog(measured["frequency"].real / 1e6, measured["inoise_spectrum"].real * 1e12, color=color,
                        linewidth=1, label=f"{corner}, every leaf extracted")
            axis.loglog(modelled["frequency"].real / 1e6, modelled["inoise_spectrum"].real * 1e12, color=color,
                        linewidth=1, linestyle="--", label=f"{corner}, model")
        axis.axhline(3.5, color="grey", linewidth=0.5)
        axis.set_xlim(0.1, 100)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_title(f"{range_mhz} MHz range", fontsize=9)
    axes[0].set_ylabel("input noise (pA/rtHz)")
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle("Input-referred noise at the best code, 10 pF per side at the inputs", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise.png", dpi=90)


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build/records")

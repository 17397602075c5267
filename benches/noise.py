from common import SimulationError, fixture, main, pick_control, read_table, run, search_control, searched_code
from meas.response import at_frequency

SPOT_HZ = 1e6

# Saving selected nodes aborts .noise, so this analysis saves everything. The noise
# analysis leaves its integrated plot current, and the spectra are in the plot before it.
ANALYSIS = """
noise v(outp,outn) Iin dec 20 100k 100meg
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
"""


def measure(env):
    log = run(env, "noise", fixture(range_mhz=env["range_mhz"], top=env["top"]),
              search_control() + pick_control(env["target_hz"]) + ANALYSIS, warm=True)
    code, _, _ = searched_code(env, log)
    if "Using KLU" in log:
        raise SimulationError("KLU gives wrong .noise results, so the sparse solver must be used")

    table = read_table(env["dir"] / "noise.txt")
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in table:
            raise SimulationError(f"noise.txt has no {name}")
    return [
        ("input_pa", at_frequency(table["frequency"], table["inoise_spectrum"], SPOT_HZ) * 1e12),
        ("output_nv", at_frequency(table["frequency"], table["onoise_spectrum"], SPOT_HZ) * 1e9),
        ("code", code),
    ]


main(measure, chain=True)

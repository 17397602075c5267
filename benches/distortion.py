import math

from common import fixture, main, pick_control, read_table, run, search_control, searched_code
from meas.spectrum import amplitudes

TONE_HZ = 1e6
PEAK_A = 20e-6
PERIODS = 5

TRANSDUCER = f"dc 0 ac {{ac}} sin(0 {PEAK_A:g} {TONE_HZ:g})"

ANALYSIS = """
save v(outp) v(outn)
tran 0.5n 7u 0 0.5n
let vdiff = v(outp) - v(outn)
wrdata tone.txt vdiff
"""


def measure(env):
    log = run(env, "distortion", fixture(transducer=TRANSDUCER, range_mhz=env["range_mhz"], top=env["top"]),
              search_control() + pick_control(env["target_hz"]) + ANALYSIS, warm=True)
    code, _, _ = searched_code(env, log)

    table = read_table(env["dir"] / "tone.txt")
    first, third = amplitudes(table["time"], table["vdiff"], TONE_HZ, PERIODS, [TONE_HZ, 3 * TONE_HZ])
    return [
        ("hd3_dbc", 20 * math.log10(third / first)),
        ("gain_dbohm", 20 * math.log10(first / PEAK_A)),
        ("code", code),
    ]


main(measure, chain=True)

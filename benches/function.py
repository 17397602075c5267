import math

from common import fixture, main, pick_control, read_table, run, search_control, searched_code
from meas.spectrum import amplitudes

PASS_HZ = 1e6
STOP_HZ = 32e6
PEAK_A = 10e-6
PERIODS = 5  # of the 1 MHz tone, 160 of the 32 MHz tone

# The transducer is two sources in parallel, one a tone each.
TRANSDUCER = f"dc 0 ac {{ac}} sin(0 {PEAK_A:g} {PASS_HZ:g})"
SECOND_TONE = f"Iin32 inn inp dc 0 sin(0 {PEAK_A:g} {STOP_HZ:g})"

ANALYSIS = """
save v(outp) v(outn)
tran 0.5n 8u 0 0.5n
let vdiff = v(outp) - v(outn)
wrdata tones.txt vdiff
"""


def measure(env):
    log = run(env, "function", fixture(transducer=TRANSDUCER) + "\n" + SECOND_TONE,
              search_control() + pick_control() + ANALYSIS)
    code, _, _ = searched_code(env, log)

    table = read_table(env["dir"] / "tones.txt")
    passed, stopped = amplitudes(table["time"], table["vdiff"], PASS_HZ, PERIODS, [PASS_HZ, STOP_HZ])
    return [
        ("reject_db", 20 * math.log10(passed / stopped)),
        ("code", code),
    ]


main(measure)

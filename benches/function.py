import math

from common import fixture, main, pick_control, read_table, run, search_control, searched_code
from meas.spectrum import amplitudes

PASS_HZ = 1e6
STOP_RATIO = 4  # the stop tone sits at four times the cutoff, 32 or 64 MHz
PEAK_A = 10e-6
PERIODS = 5  # of the 1 MHz tone, a whole number of the stop tone's too

# The transducer is two sources in parallel, one a tone each.
TRANSDUCER = f"dc 0 ac {{ac}} sin(0 {PEAK_A:g} {PASS_HZ:g})"

ANALYSIS = """
save v(outp) v(outn)
tran 0.5n 8u 0 0.5n
let vdiff = v(outp) - v(outn)
wrdata tones.txt vdiff
"""


def measure(env):
    stop_hz = STOP_RATIO * env["target_hz"]
    second_tone = f"Istop inn inp dc 0 sin(0 {PEAK_A:g} {stop_hz:g})"
    bench = fixture(transducer=TRANSDUCER, range_mhz=env["range_mhz"], top=env["top"]) + "\n" + second_tone
    log = run(env, "function", bench, search_control() + pick_control(env["target_hz"]) + ANALYSIS, warm=True)
    code, _, _ = searched_code(env, log)

    table = read_table(env["dir"] / "tones.txt")
    passed, stopped = amplitudes(table["time"], table["vdiff"], PASS_HZ, PERIODS, [PASS_HZ, stop_hz])
    return [
        ("reject_db", 20 * math.log10(passed / stopped)),
        ("stop_mhz", stop_hz / 1e6),
        ("code", code),
    ]


main(measure, chain=True)

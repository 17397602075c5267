import math
import sys

from common import EQUAL_PD, FILTER_NETS, PD_POWERED, check_operating_point, environment, fixture, run

from meas.levels import average, highest
from meas.settle import RECORD_VECTORS, microseconds, settle_time
from meas.spice import SimulationError, read_table, real_vectors

REFERENCE_A = 20e-6  # the bench's bias reference, which stays on in power-down

# TIMING
# pd is at vdd from the operating point on, falls at WAKE and rises again at ENTRY, with
# pd_b as its complement. The next stage's virtual ground is unpowered with the filter.
# The settled power-down current is the average before WAKE, and the entry current is read
# ENTRY_DELAY after pd rises from the powered state.
WAKE = 3e-6
AVERAGE = (1e-6, WAKE)
ENTRY = WAKE + 6e-6
ENTRY_DELAY = 2e-6
ENTRY_WINDOW = (ENTRY + ENTRY_DELAY - 50e-9, ENTRY + ENTRY_DELAY + 50e-9)
STOP = ENTRY_WINDOW[1] + 50e-9

EDGES = f"{WAKE:g} {{vdd}} {WAKE + 1e-9:g} 0 {ENTRY:g} 0 {ENTRY + 1e-9:g} {{vdd}}"
PD_SOURCE = f"pwl(0 {{vdd}} {EDGES})"
NEXT_SOURCE = (f"pwl(0 0 {WAKE:g} 0 {WAKE + 1e-9:g} {{0.33*vdd}} "
               f"{ENTRY:g} {{0.33*vdd}} {ENTRY + 1e-9:g} 0)")
LEVELS = " ".join(f"v({net})" for net in FILTER_NETS)

# EQUAL PD AND PD_B
# With --pd-pins the equal state holds from the operating point until WAKE, when pd goes to
# 0 V and pd_b to vdd. The next stage follows pd. The powered current is the average over
# the last microsecond of the record.
EQUAL_STOP = WAKE + 6e-6
POWERED_AVERAGE = (EQUAL_STOP - 1e-6, EQUAL_STOP)
NEXT_AT_WAKE = f"pwl(0 0 {WAKE:g} 0 {WAKE + 1e-9:g} {{0.33*vdd}})"


def control():
    return "\n".join([
        f"save i(vdd) {LEVELS} v(xdut.vcm)",
        f"tran 10n {STOP:g} 0 10n",
        "let supply = -i(vdd)",
        f"wrdata powerdown.txt supply {LEVELS} v(xdut.vcm)",
    ])


def legal_at_wake(level, legal):
    return f"pwl(0 {level} {WAKE:g} {level} {WAKE + 1e-9:g} {legal})"


def equal_state(env):
    pd, pd_b = EQUAL_PD[env["pd_pins"]]
    bench = fixture(code=3, source_ac=0, transducer="dc 0", guess=False, range_mhz=env["range_mhz"],
                    pd=legal_at_wake(pd, PD_POWERED[0]), pd_b=legal_at_wake(pd_b, PD_POWERED[1]),
                    next_stage=NEXT_AT_WAKE if pd == "{vdd}" else "{0.33*vdd}")
    vectors = " ".join(RECORD_VECTORS[1:])
    log = run(env, "pd_pins", bench, "\n".join([
        f"save i(vdd) {vectors}",
        f"tran 10n {EQUAL_STOP:g} 0 10n",
        "let supply = -i(vdd)",
        f"wrdata pd_pins.txt supply {vectors}",
    ]))
    check_operating_point(log)

    table = read_table(env["dir"] / "pd_pins.txt")
    (supply,) = real_vectors(table, ["supply"], "pd_pins.txt")
    time, v1p, v1n, outp, outn = real_vectors(table, RECORD_VECTORS, "pd_pins.txt")
    equal = average(time, supply, *AVERAGE) - REFERENCE_A
    wake = settle_time(time, v1p, v1n, outp, outn, env["vdd"], WAKE, EQUAL_STOP)
    powered = average(time, supply, *POWERED_AVERAGE) - REFERENCE_A

    print(f"equal_current_ua = {equal * 1e6:.4g}")
    print(f"powered_current_ua = {powered * 1e6:.4g}")
    print(f"wake_us = {microseconds(wake):.4g}")
    if math.isinf(wake):
        print("powerdown: the filter never settled once pd and pd_b were legal")


def main():
    env = environment(equal_pd=True)
    if env["pd_pins"]:
        equal_state(env)
        return
    vdd = env["vdd"]

    # The operating point is solved with pd at vdd, so a failed one is caught here.
    bench = fixture(code=3, source_ac=0, transducer="dc 0", guess=False, range_mhz=env["range_mhz"],
                    pd=PD_SOURCE, next_stage=NEXT_SOURCE)
    log = run(env, "powerdown", bench, control())
    check_operating_point(log)

    # POWERED DOWN
    table = read_table(env["dir"] / "powerdown.txt")
    real_vectors(table, ["supply", *(f"v({net})" for net in FILTER_NETS), "v(xdut.vcm)"], "powerdown.txt")
    time, v1p, v1n, outp, outn = real_vectors(table, RECORD_VECTORS, "powerdown.txt")
    current = average(time, table["supply"], *AVERAGE) - REFERENCE_A
    node, level = highest(time, {net: table[f"v({net})"] for net in FILTER_NETS}, *AVERAGE)
    _, vcm = highest(time, {"vcm": table["v(xdut.vcm)"]}, *AVERAGE)

    # WAKE-UP
    awake = time <= ENTRY
    wake = settle_time(time[awake], v1p[awake], v1n[awake], outp[awake], outn[awake], vdd, WAKE, ENTRY)

    # ENTRY FROM THE POWERED STATE
    entry = average(time, table["supply"], *ENTRY_WINDOW) - REFERENCE_A

    print(f"current_ua = {current * 1e6:.4g}")
    print(f"entry_current_ua = {entry * 1e6:.4g}")
    print(f"entry_excess_ua = {(entry - current) * 1e6:.4g}")
    print(f"level_mv = {level * 1e3:.4g}")
    print(f"vcm_mv = {vcm * 1e3:.4g}")
    print(f"wake_us = {microseconds(wake):.4g}")
    print(f"powerdown: highest filter node {node}")
    if math.isinf(wake):
        print("powerdown: the filter never settled after pd fell")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        sys.exit(1)

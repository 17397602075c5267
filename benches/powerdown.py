import math
import sys

from common import FILTER_NETS, check_operating_point, environment, fixture, run

from meas.levels import average, highest
from meas.settle import RECORD_VECTORS, microseconds, settle_time
from meas.spice import SimulationError, read_table, real_vectors

REFERENCE_A = 20e-6  # the bench's bias reference, which stays on in power-down

# TIMING
# pd is at vdd from the operating point on and falls at WAKE. The next stage's virtual
# ground is unpowered with the filter and wakes with it.
WAKE = 3e-6
AVERAGE = (1e-6, WAKE)
RECORD = 10e-6

PD_SOURCE = f"pwl(0 {{vdd}} {WAKE:g} {{vdd}} {WAKE + 1e-9:g} 0)"
NEXT_SOURCE = f"pwl(0 0 {WAKE:g} 0 {WAKE + 1e-9:g} {{0.33*vdd}})"
LEVELS = " ".join(f"v({net})" for net in FILTER_NETS)


def control():
    return "\n".join([
        f"save i(vdd) {LEVELS} v(xdut.vcm)",
        f"tran 10n {WAKE + RECORD:g} 0 10n",
        "let supply = -i(vdd)",
        f"wrdata powerdown.txt supply {LEVELS} v(xdut.vcm)",
    ])


def main():
    env = environment()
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
    wake = settle_time(time, v1p, v1n, outp, outn, vdd, WAKE, WAKE + RECORD)

    print(f"current_ua = {current * 1e6:.4g}")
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

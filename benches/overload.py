import math
import sys

import numpy as np

from common import check_operating_point, environment, fixture, run

from meas.settle import microseconds, read_record, settle_time
from meas.spice import SimulationError

# BURST
BURST_PEAK_A = 200e-6
BURST_HZ = 1e6
BURST_START = 5e-6
BURST_END = BURST_START + 1 / BURST_HZ
POINTS = 200

# RECOVERY
RECORD = 30e-6
NORMAL_SWING_V = 20e-6 * 20e3  # differential peak of the 20 uA tone
DIFF_TOLERANCE_V = 0.01 * NORMAL_SWING_V
CM_TOLERANCE_V = 0.02
VECTORS = "v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)"


def burst():
    """A PWL transducer current holding one period of the sine, zero before and after."""
    times = BURST_START + np.arange(POINTS + 1) / (POINTS * BURST_HZ)
    currents = BURST_PEAK_A * np.sin(2 * np.pi * BURST_HZ * (times - BURST_START))
    currents[-1] = 0.0
    pairs = [(0.0, 0.0), *zip(times, currents)]
    return "pwl(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in pairs) + ")"


def control():
    stop = BURST_END + RECORD
    return "\n".join([
        f"save {VECTORS}",
        f"tran 5n {stop:.9g} 0 10n",
        f"wrdata overload.txt {VECTORS}",
    ])


def main():
    env = environment()
    vdd = env["vdd"]

    # The trim drivers step from code 0 to code 3 just after t=0, so the burst waits
    # BURST_START for the filter to settle from that step.
    log = run(env, "overload", fixture(code=3, source_ac=0, transducer=burst(), range_mhz=env["range_mhz"]), control())
    check_operating_point(log)

    # SETTLING
    time, v1p, v1n, outp, outn = read_record(env["dir"] / "overload.txt")
    tolerances = dict(cm_tolerance=CM_TOLERANCE_V, diff_tolerance=DIFF_TOLERANCE_V)
    quiet = time <= BURST_START
    before = settle_time(time[quiet], v1p[quiet], v1n[quiet], outp[quiet], outn[quiet],
                         vdd, 0.0, BURST_START, **tolerances)
    recover = settle_time(time, v1p, v1n, outp, outn, vdd, BURST_END, BURST_END + RECORD, **tolerances)

    during = (time >= BURST_START) & (time <= BURST_END)
    peak = np.max(np.abs(outp[during] - outn[during]))

    print(f"recover_us = {microseconds(recover):.4g}")
    print(f"settle_before_us = {microseconds(before):.4g}")
    print(f"burst_peak_diff_v = {peak:.4g}")
    if math.isinf(before):
        print("overload: the filter had not settled before the burst")
    if math.isinf(recover):
        print("overload: the filter never recovered from the burst")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"overload: {error}", file=sys.stderr)
        sys.exit(1)

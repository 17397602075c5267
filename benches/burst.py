import math
import os
import sys

import numpy as np

from common import check_operating_point, environment, fixture, pick_control, run, search_control, searched_code

from meas.levels import largest_difference
from meas.settle import RECORD_VECTORS, microseconds, settle_time
from meas.spice import SimulationError, read_table, real_vectors

# BURSTS
# A transmit burst leaking through the T/R switch, once in each polarity, from the settled
# filter at the code that the trim search picks. The amplitude sweep of the ratings record
# sets peak_ma with signoff's --at.
PEAK_A = float(os.environ.get("SIGNOFF_PEAK_MA", "1")) * 1e-3
WIDTH = 200e-9
EDGE = 5e-9
STARTS = (5e-6, 15e-6)
RECORD = 10e-6

# The inputs must stay within this of the rails during a burst, powered or not
INPUT_WINDOW_V = 0.3

# RECOVERY
NORMAL_SWING_V = 20e-6 * 20e3  # differential peak of the 20 uA tone
DIFF_TOLERANCE_V = 0.01 * NORMAL_SWING_V
CM_TOLERANCE_V = 0.02

# Input-pair devices of both OTAs: gate, and the shared source and body on tail
CORE = "xdut.xcore."
PAIRS = {
    "ota1": (("inp", "gp"), ("inn", "gn")),
    "ota2": (("xdut.yp", "gp"), ("xdut.yn", "gn")),
}
TERMINAL_PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))  # body is on the source
INPUTS = ("inp", "inn")
OUTPUTS = ("xdut.v1p", "xdut.v1n", "outp", "outn")


def pair_nets():
    nets = []
    for ota, devices in PAIRS.items():
        nets.append(f"{CORE}x{ota}.tail")
        for gate, drain in devices:
            nets += [gate, f"{CORE}x{ota}.{drain}"]
    return list(dict.fromkeys(nets))


def transducer():
    """PWL current from inn to inp: +PEAK_A, then -PEAK_A, each WIDTH long with EDGE ramps."""
    points = [(0.0, 0.0)]
    for start, sign in zip(STARTS, (1, -1)):
        points += [(start, 0.0), (start + EDGE, sign * PEAK_A),
                   (start + EDGE + WIDTH, sign * PEAK_A), (start + 2 * EDGE + WIDTH, 0.0)]
    return "dc 0 ac {ac} pwl(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in points) + ")"


def vectors():
    return " ".join(f"v({net})" for net in dict.fromkeys([*INPUTS, *OUTPUTS, *pair_nets()]))


def analysis(name="burst", nets=None):
    saved = vectors() if nets is None else " ".join(f"v({net})" for net in nets)
    stop = STARTS[-1] + WIDTH + 2 * EDGE + RECORD
    return "\n" + "\n".join([
        f"save {saved}",
        f"tran 2n {stop:.9g} 0 5n",
        f"wrdata {name}.txt {saved}",
    ])


def powered_down(env):
    """Highest and lowest input in the same bursts with pd at vdd and the next stage unpowered."""
    bench = fixture(transducer=transducer(), guess=False, range_mhz=env["range_mhz"],
                    pd="dc {vdd}", next_stage="0")
    log = run(env, "burst_pd", bench, analysis("burst_pd", INPUTS).lstrip())
    check_operating_point(log)
    table = read_table(env["dir"] / "burst_pd.txt")
    inp, inn = real_vectors(table, [f"v({net})" for net in INPUTS], "burst_pd.txt")
    return float(max(np.max(inp), np.max(inn))), float(min(np.min(inp), np.min(inn)))


def stress(table):
    """Largest voltage between any two terminals of an input-pair device, and where."""
    worst, where = 0.0, ""
    for ota, devices in PAIRS.items():
        for gate, drain in devices:
            terminals = {"gate": table[f"v({gate})"], "drain": table[f"v({CORE}x{ota}.{drain})"],
                         "source": table[f"v({CORE}x{ota}.tail)"]}
            value, pair = largest_difference(table["time"], terminals, TERMINAL_PAIRS)
            if value > worst:
                worst, where = value, f"{ota} {gate} {'-'.join(pair)}"
    return worst, where


def main():
    env = environment()
    vdd = env["vdd"]

    log = run(env, "burst", fixture(transducer=transducer(), range_mhz=env["range_mhz"]),
              search_control() + pick_control(env["target_hz"]) + analysis())
    code, _, _ = searched_code(env, log)

    table = read_table(env["dir"] / "burst.txt")
    real_vectors(table, [f"v({net})" for net in dict.fromkeys([*INPUTS, *OUTPUTS, *pair_nets()])], "burst.txt")
    time, v1p, v1n, outp, outn = real_vectors(table, RECORD_VECTORS, "burst.txt")
    inp, inn = table["v(inp)"], table["v(inn)"]

    # INPUTS
    difference = float(np.max(np.abs(inp - inn)))
    highest = float(max(np.max(inp), np.max(inn)))
    lowest = float(min(np.min(inp), np.min(inn)))
    device, where = stress(table)
    pd_highest, pd_lowest = powered_down(env)
    input_margin = min(vdd + INPUT_WINDOW_V - max(highest, pd_highest), min(lowest, pd_lowest) + INPUT_WINDOW_V)

    # RECOVERY
    tolerances = dict(cm_tolerance=CM_TOLERANCE_V, diff_tolerance=DIFF_TOLERANCE_V)
    quiet = time <= STARTS[0]
    before = settle_time(time[quiet], v1p[quiet], v1n[quiet], outp[quiet], outn[quiet], vdd, 0.0, STARTS[0], **tolerances)
    ends = [start + WIDTH + 2 * EDGE for start in STARTS]
    stops = [*STARTS[1:], ends[-1] + RECORD]
    recoveries = []
    for end, stop in zip(ends, stops):
        window = time <= stop
        recoveries.append(settle_time(time[window], v1p[window], v1n[window], outp[window], outn[window],
                                      vdd, end, stop, **tolerances))

    print(f"difference_v = {difference:.4g}")
    print(f"highest_v = {highest:.4g}")
    print(f"lowest_v = {lowest:.4g}")
    print(f"rail_margin_mv = {min(vdd - highest, lowest) * 1e3:.4g}")
    print(f"pair_stress_v = {device:.4g}")
    print(f"pd_highest_v = {pd_highest:.4g}")
    print(f"pd_lowest_v = {pd_lowest:.4g}")
    print(f"window_margin_mv = {input_margin * 1e3:.4g}")
    print(f"recover_us = {microseconds(max(recoveries)):.4g}")
    for polarity, value in zip(("positive", "negative"), recoveries):
        print(f"recover_{polarity}_us = {microseconds(value):.4g}")
    print(f"settle_before_us = {microseconds(before):.4g}")
    print(f"code = {code}")
    print(f"burst: largest pair stress at {where}")
    if math.isinf(before):
        print("burst: the filter had not settled before the first burst")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"burst: {error}", file=sys.stderr)
        sys.exit(1)

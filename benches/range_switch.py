import math
import sys

from common import RANGE_PINS, environment, fixture, pick_control, run, search_control, searched_code

from meas.levels import glitch, largest
from meas.settle import RECORD_VECTORS, microseconds, settle_to_final, worst
from meas.spice import SimulationError, read_table, real_vectors

# TONE
TONE_HZ = 1e6
PEAK_A = 20e-6
TRANSDUCER = f"dc 0 ac {{ac}} sin(0 {PEAK_A:g} {TONE_HZ:g})"

# SWITCHING
# The trim drivers step just after t=0, so the filter has SWITCH to settle first. Each
# average spans one tone period, which the common mode's even-order ripple fits exactly.
SWITCH = 5e-6
EDGE = 1e-9
LATE = 10e-9
STOP = SWITCH + 3e-6
PERIOD = 1 / TONE_HZ
TOLERANCE_V = 5e-3  # under 1% of the output common mode at every supply
CASES = {"together": (0.0, 0.0), "range_b_late": (0.0, LATE), "range_late": (LATE, 0.0)}
PAIRS = {"out": ("v(outp)", "v(outn)"), "v1": ("v(xdut.v1p)", "v(xdut.v1n)")}


def switched(bench, start_mhz):
    """The fixture with range and range_b on pwl drivers that switch to the other range at
    SWITCH, each after its own delay parameter."""
    end_mhz = next(mhz for mhz in RANGE_PINS if mhz != start_mhz)
    lines = bench.splitlines()
    for pin, start, end in zip(("range", "range_b"), RANGE_PINS[start_mhz], RANGE_PINS[end_mhz]):
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [f"V{pin}"]]
        if len(found) != 1:
            raise SimulationError(f"the fixture has {len(found)} V{pin} drivers, expected 1")
        nodes = lines[found[0]].split()[1:3]
        at = f"{{{SWITCH:g}+{pin}_delay}}"
        after = f"{{{SWITCH + EDGE:g}+{pin}_delay}}"
        lines[found[0]] = f"V{pin} {' '.join(nodes)} pwl(0 {start} {at} {start} {after} {end})"
    return "\n".join([".param range_delay=0 range_b_delay=0", *lines])


def control():
    vectors = " ".join(RECORD_VECTORS[1:])
    lines = []
    for case, (range_delay, range_b_delay) in CASES.items():
        lines += [
            f"alterparam range_delay={range_delay:g}",
            f"alterparam range_b_delay={range_b_delay:g}",
            "reset",
            f"save {vectors}",
            f"tran 0.5n {STOP:g} 0 1n",
            f"wrdata switch_{case}.txt {vectors}",
        ]
    return "\n".join(lines)


def measure(table, source):
    """Glitch and settling of each common mode in one case's record."""
    time, v1p, v1n, outp, outn = real_vectors(table, RECORD_VECTORS, source)
    waves = {"v(xdut.v1p)": v1p, "v(xdut.v1n)": v1n, "v(outp)": outp, "v(outn)": outn}
    figures = {}
    for name, (positive, negative) in PAIRS.items():
        common = (waves[positive] + waves[negative]) / 2
        before = time <= SWITCH
        settled = settle_to_final(time[before], common[before], SWITCH - PERIOD, SWITCH, TOLERANCE_V, PERIOD)
        if math.isinf(settled):
            raise SimulationError(f"{source}: the {name} common mode was not steady before the switch")
        figures[f"{name}_glitch"] = glitch(time, common, SWITCH, STOP, PERIOD)
        figures[f"{name}_settle"] = settle_to_final(time, common, SWITCH, STOP, TOLERANCE_V, PERIOD)
    return figures


def main():
    env = environment()
    start_mhz = env["range_mhz"]
    bench = switched(fixture(transducer=TRANSDUCER, range_mhz=start_mhz), start_mhz)
    log = run(env, "range_switch", bench, "\n".join([search_control(), pick_control(env["target_hz"]), control()]))
    code, _, _ = searched_code(env, log)

    results = {case: measure(read_table(env["dir"] / f"switch_{case}.txt"), f"switch_{case}.txt")
               for case in CASES}

    # WORST CASES
    figures = [("code", code)]
    for name in PAIRS:
        _, peak = largest({case: result[f"{name}_glitch"] for case, result in results.items()})
        _, slowest = worst({case: result[f"{name}_settle"] for case, result in results.items()})
        figures += [(f"{name}_glitch_mv", peak * 1e3), (f"{name}_settle_us", microseconds(slowest))]
    for case, result in results.items():
        for name in PAIRS:
            figures += [(f"{case}_{name}_glitch_mv", result[f"{name}_glitch"] * 1e3),
                        (f"{case}_{name}_settle_us", microseconds(result[f"{name}_settle"]))]

    for name, value in figures:
        print(f"{name} = {value:.4g}")
    for case, result in results.items():
        for name in PAIRS:
            if math.isinf(result[f"{name}_settle"]):
                print(f"range_switch: the {name} common mode never settled in case {case}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"range_switch: {error}", file=sys.stderr)
        sys.exit(1)

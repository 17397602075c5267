import math
import sys
import time

from common import TOPS, check_operating_point, chosen_top, environment, fixture, run

from meas.settle import microseconds, settle_time, worst
from meas.spice import SimulationError, read_table, real_vectors

# CASES
# name: (ramp time, supply up at t=0, filter nodes held at vdd until t=0, record after the ramp,
# maximum step). allzero is the state that power-down leaves, with vdd already up.
CASES = {
    "ramp1us": (1e-6, 0, 0, 20e-6, 20e-9),
    "ramp100us": (100e-6, 0, 0, 20e-6, 50e-9),
    "allvdd": (1e-6, 1, 1, 20e-6, 20e-9),
    "allzero": (1e-6, 1, 0, 20e-6, 20e-9),
}


def ramped(bench, top="biquad"):
    """The fixture with its supply, bias, trim, range and pd drivers and next-stage ground on a ramp."""
    references = [pin.capitalize() for pin in TOPS[top].references]
    sources = dict.fromkeys(("Vdd", *references, "Vnext", "Vtrim0", "Vtrim1", "Vtrim2", "Vrange", "Vrange_b", "Vpd"))
    lines = bench.splitlines()
    for k, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0] not in sources:
            continue
        if len(tokens) < 4:
            raise SimulationError(f"cannot read the value of {line}")
        final = tokens[4] if tokens[3].lower() == "dc" else tokens[3]
        final = final[1:-1] if final.startswith("{") else final
        sources[tokens[0]] = final
        lines[k] = f"{tokens[0]} {tokens[1]} {tokens[2]} pwl(0 {{({final})*powered}} {{tramp}} {{{final}}})"
    missing = [name for name, final in sources.items() if final is None]
    if missing:
        raise SimulationError(f"the fixture has no {', '.join(missing)}")
    return "\n".join(lines)


def control(top):
    vectors = " ".join(vector for section in top.sections for vector in section.record)
    lines = []
    for case, (ramp, powered, held, record, step) in CASES.items():
        stop = ramp * (1 - powered) + record
        lines += [
            f"alterparam tramp={ramp}",
            f"alterparam powered={powered}",
            f"alterparam held={held}",
            "reset",
            f"save {vectors}",
            f"tran 10n {stop} 0 {step}",
            f"wrdata startup_{case}.txt {vectors}",
        ]
    return "\n".join(lines)


def main():
    env = environment(equal_pins=True, chain=True)
    vdd = env["vdd"]
    top = chosen_top(env)

    # DECK
    # The .ic holds every filter node at vdd or at 0 V while the operating point is solved,
    # with no uic, and is released at t=0. With the supply at 0 V the nodes sit at 0 V anyway,
    # so the ramp cases share the deck.
    bench = ramped(fixture(code=3, source_ac=0, transducer="dc 0", guess=False, range_mhz=env["range_mhz"],
                           range_pins=env["range_pins"], top=env["top"]), env["top"])
    held = " ".join(f"v({net})={{vdd*held}}" for net in top.nets)
    body = "\n".join([".param tramp=1u powered=0 held=0", bench, f".ic {held}"])

    started = time.monotonic()
    log = run(env, "startup", body, control(top))
    elapsed = time.monotonic() - started
    check_operating_point(log)

    # SETTLING
    # A case has settled once every OTA of every section has.
    times = {}
    for case, (ramp, powered, _, record, _) in CASES.items():
        start = ramp * (1 - powered)
        path = env["dir"] / f"startup_{case}.txt"
        table = read_table(path)
        times[case] = max(settle_time(*real_vectors(table, ("time", *section.record), path), vdd, start, start + record)
                          for section in top.sections)

    case, slowest = worst(times)
    print(f"settle_us = {microseconds(slowest):.4g}")
    for name, value in times.items():
        print(f"settle_{name}_us = {microseconds(value):.4g}")
        if math.isinf(value):
            print(f"startup case {name} never settled")
    print(f"startup worst case {case}, {elapsed:.1f} s of simulation")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)

import math
import sys
import time

from common import FILTER_NETS, check_operating_point, environment, fixture, run

from meas.settle import microseconds, read_record, settle_time, worst
from meas.spice import SimulationError

# CASES
# name: (ramp time, supply up at t=0, filter nodes held at vdd until t=0, record after the ramp,
# maximum step). allzero is the state that power-down leaves, with vdd already up.
CASES = {
    "ramp1us": (1e-6, 0, 0, 20e-6, 20e-9),
    "ramp100us": (100e-6, 0, 0, 20e-6, 50e-9),
    "allvdd": (1e-6, 1, 1, 20e-6, 20e-9),
    "allzero": (1e-6, 1, 0, 20e-6, 20e-9),
}


def ramped(bench):
    """The fixture with its supply, bias, trim, range and pd drivers and next-stage ground on a ramp."""
    sources = dict.fromkeys(("Vdd", "Ibias", "Vnext", "Vtrim0", "Vtrim1", "Vtrim2", "Vrange", "Vrange_b", "Vpd"))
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


def control():
    lines = []
    for case, (ramp, powered, held, record, step) in CASES.items():
        stop = ramp * (1 - powered) + record
        lines += [
            f"alterparam tramp={ramp}",
            f"alterparam powered={powered}",
            f"alterparam held={held}",
            "reset",
            "save v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)",
            f"tran 10n {stop} 0 {step}",
            f"wrdata startup_{case}.txt v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)",
        ]
    return "\n".join(lines)


def main():
    env = environment(equal_pins=True)
    vdd = env["vdd"]

    # DECK
    # The .ic holds every filter node at vdd or at 0 V while the operating point is solved,
    # with no uic, and is released at t=0. With the supply at 0 V the nodes sit at 0 V anyway,
    # so the ramp cases share the deck.
    bench = ramped(fixture(code=3, source_ac=0, transducer="dc 0", guess=False, range_mhz=env["range_mhz"],
                    range_pins=env["range_pins"]))
    held = " ".join(f"v({net})={{vdd*held}}" for net in FILTER_NETS)
    body = "\n".join([".param tramp=1u powered=0 held=0", bench, f".ic {held}"])

    started = time.monotonic()
    log = run(env, "startup", body, control())
    elapsed = time.monotonic() - started
    check_operating_point(log)

    # SETTLING
    times = {}
    for case, (ramp, powered, _, record, _) in CASES.items():
        start = ramp * (1 - powered)
        t, v1p, v1n, outp, outn = read_record(env["dir"] / f"startup_{case}.txt")
        times[case] = settle_time(t, v1p, v1n, outp, outn, vdd, start, start + record)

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

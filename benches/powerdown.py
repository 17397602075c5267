import math
import sys

from common import (EQUAL_PD, PD_POWERED, REFERENCE_A, check_operating_point, chosen_top, environment, fixture,
                    run)

from meas.levels import average, highest
from meas.settle import microseconds, settle_time
from meas.spice import SimulationError, read_table, real_vectors

# TIMING
# pd is at vdd from the operating point on, falls at WAKE and rises again at ENTRY, with
# pd_b as its complement. The next stage's virtual ground is unpowered with the filter.
# The settled power-down current is the average before WAKE, and the entry current is read
# ENTRY_DELAY after pd rises from the powered state. Every current is taken less the bias
# references, REFERENCE_A for each.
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

# EQUAL PD AND PD_B
# With --pd-pins the equal state holds from the operating point until WAKE, when pd goes to
# 0 V and pd_b to vdd. The next stage follows pd. The powered current is the average over
# the last microsecond of the record.
EQUAL_STOP = WAKE + 6e-6
POWERED_AVERAGE = (EQUAL_STOP - 1e-6, EQUAL_STOP)
NEXT_AT_WAKE = f"pwl(0 0 {WAKE:g} 0 {WAKE + 1e-9:g} {{0.33*vdd}})"


def levels(top):
    """Vectors of every filter node, then of each section's vcm."""
    return [*(f"v({net})" for net in top.nets), *(f"v({section.core}vcm)" for section in top.sections)]


def control(top):
    saved = " ".join(levels(top))
    return "\n".join([
        f"save i(vdd) {saved}",
        f"tran 10n {STOP:g} 0 10n",
        "let supply = -i(vdd)",
        f"wrdata powerdown.txt supply {saved}",
    ])


def records(table, top, source):
    """Time and both OTAs' outputs of every section."""
    return [real_vectors(table, ("time", *section.record), source) for section in top.sections]


def settled(records, vdd, start, stop, cut=False):
    """Time from start until every section's OTAs have settled, with the record cut at stop if asked."""
    times = []
    for time, *waves in records:
        if cut:
            kept = time <= stop
            time, waves = time[kept], [wave[kept] for wave in waves]
        times.append(settle_time(time, *waves, vdd, start, stop))
    return max(times)


def legal_at_wake(level, legal):
    return f"pwl(0 {level} {WAKE:g} {level} {WAKE + 1e-9:g} {legal})"


def equal_state(env):
    top = chosen_top(env)
    pd, pd_b = EQUAL_PD[env["pd_pins"]]
    bench = fixture(code=3, source_ac=0, transducer="dc 0", guess=False, range_mhz=env["range_mhz"],
                    pd=legal_at_wake(pd, PD_POWERED[0]), pd_b=legal_at_wake(pd_b, PD_POWERED[1]),
                    next_stage=NEXT_AT_WAKE if pd == "{vdd}" else "{0.33*vdd}", top=env["top"])
    vectors = " ".join(vector for section in top.sections for vector in section.record)
    log = run(env, "pd_pins", bench, "\n".join([
        f"save i(vdd) {vectors}",
        f"tran 10n {EQUAL_STOP:g} 0 10n",
        "let supply = -i(vdd)",
        f"wrdata pd_pins.txt supply {vectors}",
    ]))
    check_operating_point(log)

    table = read_table(env["dir"] / "pd_pins.txt")
    (supply,) = real_vectors(table, ["supply"], "pd_pins.txt")
    time = records(table, top, "pd_pins.txt")[0][0]
    references = REFERENCE_A * len(top.references)
    equal = average(time, supply, *AVERAGE) - references
    wake = settled(records(table, top, "pd_pins.txt"), env["vdd"], WAKE, EQUAL_STOP)
    powered = average(time, supply, *POWERED_AVERAGE) - references

    print(f"equal_current_ua = {equal * 1e6:.4g}")
    print(f"powered_current_ua = {powered * 1e6:.4g}")
    print(f"wake_us = {microseconds(wake):.4g}")
    if math.isinf(wake):
        print("powerdown: the filter never settled once pd and pd_b were legal")


def main():
    env = environment(equal_pd=True, chain=True)
    if env["pd_pins"]:
        equal_state(env)
        return
    vdd = env["vdd"]
    top = chosen_top(env)

    # The operating point is solved with pd at vdd, so a failed one is caught here.
    bench = fixture(code=3, source_ac=0, transducer="dc 0", guess=False, range_mhz=env["range_mhz"],
                    pd=PD_SOURCE, next_stage=NEXT_SOURCE, top=env["top"])
    log = run(env, "powerdown", bench, control(top))
    check_operating_point(log)

    # POWERED DOWN
    table = read_table(env["dir"] / "powerdown.txt")
    real_vectors(table, ["supply", *levels(top)], "powerdown.txt")
    sections = records(table, top, "powerdown.txt")
    time = sections[0][0]
    references = REFERENCE_A * len(top.references)
    current = average(time, table["supply"], *AVERAGE) - references
    node, level = highest(time, {net: table[f"v({net})"] for net in top.nets}, *AVERAGE)
    _, vcm = highest(time, {section.core: table[f"v({section.core}vcm)"] for section in top.sections}, *AVERAGE)
    section_levels = {}
    if len(top.sections) > 1:
        for section in top.sections:
            _, section_levels[section.name] = highest(
                time, {net: table[f"v({net})"] for net in section.nets}, *AVERAGE)

    # WAKE-UP
    # Every OTA of every section must have settled before pd rises again.
    wake = settled(sections, vdd, WAKE, ENTRY, cut=True)

    # ENTRY FROM THE POWERED STATE
    entry = average(time, table["supply"], *ENTRY_WINDOW) - references

    print(f"current_ua = {current * 1e6:.4g}")
    print(f"entry_current_ua = {entry * 1e6:.4g}")
    print(f"entry_excess_ua = {(entry - current) * 1e6:.4g}")
    print(f"level_mv = {level * 1e3:.4g}")
    for name, value in section_levels.items():
        print(f"level_{name}_mv = {value * 1e3:.4g}")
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

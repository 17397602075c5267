from common import check_operating_point, fixture, main, run
from meas.levels import average
from meas.spice import SimulationError, read_table

SETTLED = (1e-6, 2e-6)

# Idle current from a transient, since a failed operating point would pass unseen.
ANALYSIS = f"""
save i(vdd)
tran 1n {SETTLED[1]:g}
let supply = -i(vdd)
wrdata supply.txt supply
"""


def measure(env):
    bench = fixture(code=3, source_ac=0, range_mhz=env["range_mhz"], top=env["top"])
    check_operating_point(run(env, "power", bench, ANALYSIS))
    table = read_table(env["dir"] / "supply.txt")
    if "time" not in table or "supply" not in table:
        raise SimulationError("supply.txt has no time or supply")
    current = average(table["time"], table["supply"], *SETTLED)
    return [("supply_mw", current * env["vdd"] * 1e3), ("supply_ma", current * 1e3)]


main(measure, chain=True)

from common import check_operating_point, fixture, main, read_table, run
from meas.matching import FREQUENCIES_MHZ, difference, figure_names
from meas.spice import SimulationError

CODE = 3  # the trim search's pick at tt in both ranges, shared by the two channels

# Both transducers are driven at once. The channels share only ideal supplies and the
# trim, range and pd drivers, so each output is its own channel's response. The sweep runs
# in 1 MHz steps one step past the last frequency, because ngspice can drop a linear
# sweep's end point to rounding.
ANALYSIS = f"""
save outp outn outp_2 outn_2
ac lin {max(FREQUENCIES_MHZ) + 1} 1meg {max(FREQUENCIES_MHZ) + 1}meg
let zdiff = v(outp) - v(outn)
let zdiff_2 = v(outp_2) - v(outn_2)
wrdata channels.txt zdiff zdiff_2
"""


def measure(env):
    bench = fixture(code=CODE, range_mhz=env["range_mhz"], channels=2)
    check_operating_point(run(env, "matching", bench, ANALYSIS))
    path = env["dir"] / "channels.txt"
    table = read_table(path)
    if {"frequency", "zdiff", "zdiff_2"} - set(table):
        raise SimulationError(f"{path}: expected frequency, zdiff and zdiff_2")

    figures = [("code", CODE)]
    for mhz in FREQUENCIES_MHZ:
        phase, gain = difference(table["frequency"].real, table["zdiff"], table["zdiff_2"], mhz * 1e6)
        figures += [(f"phase_{mhz}mhz_deg", phase), (f"gain_{mhz}mhz_db", gain)]
    if [name for name, _ in figures] != figure_names():
        raise SimulationError("the bench's figures differ from meas.matching's names")
    return figures


if __name__ == "__main__":
    main(measure)

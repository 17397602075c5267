from common import check_operating_point, fixture, main, read_response, run
from meas.response import passband_db

# Code 3, untrimmed, since the trim moves both capacitors and leaves the passband alone.
# The level is read at 100 kHz, the first point of the sweep.
ANALYSIS = """
ac dec 10 100k 200k
let zdiff = v(outp) - v(outn)
wrdata passband.txt zdiff
"""


def measure(env):
    bench = fixture(code=3, range_mhz=env["range_mhz"], top=env["top"])
    check_operating_point(run(env, "transimpedance", bench, ANALYSIS))
    return [("passband_dbohm", passband_db(*read_response(env["dir"] / "passband.txt")))]


main(measure, chain=True)

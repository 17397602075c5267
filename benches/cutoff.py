from common import check_operating_point, fixture, main, read_response, run, search, search_control
from meas.response import peaking_db


def measure(env):
    check_operating_point(run(env, "cutoff", fixture(range_mhz=env["range_mhz"]), search_control()))
    code, error, cutoffs = search(env["dir"], target=env["target_hz"])
    freq, response = read_response(env["dir"] / f"search_code{code}.txt")

    figures = [
        ("error_pct", error),
        ("peaking_db", peaking_db(freq, response)),
        ("code", code),
        ("f3db_mhz", cutoffs[code] / 1e6),
    ]
    figures += [(f"f3db_code{other}_mhz", cutoffs[other] / 1e6) for other in sorted(cutoffs)]
    return figures


main(measure)

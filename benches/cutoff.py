from common import check_operating_point, fixture, main, read_response, run, search, search_control
from meas.response import peaking_db


def measure(env):
    bench = fixture(range_mhz=env["range_mhz"], range_pins=env["range_pins"])
    check_operating_point(run(env, "cutoff", bench, search_control()))
    code, error, cutoffs = search(env["dir"], target=env["target_hz"])
    freq, response = read_response(env["dir"] / f"search_code{code}.txt")

    figures = [
        ("error_pct", error),
        ("peaking_db", peaking_db(freq, response)),
        ("code", code),
        ("f3db_mhz", cutoffs[code] / 1e6),
    ]
    figures += [(f"f3db_code{other}_mhz", cutoffs[other] / 1e6) for other in sorted(cutoffs)]
    for other in sorted(cutoffs):
        other_freq, other_response = read_response(env["dir"] / f"search_code{other}.txt")
        figures.append((f"peaking_code{other}_db", peaking_db(other_freq, other_response)))
    return figures


main(measure, equal_pins=True)

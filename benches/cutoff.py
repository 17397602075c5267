from common import check_operating_point, fixture, main, read_response, run, search, search_control
from meas.response import attenuation_db, peaking_db

STOP_RATIO = 2  # attenuation is read at twice the target, 16 or 32 MHz


def measure(env):
    stop_hz = STOP_RATIO * env["target_hz"]
    bench = fixture(range_mhz=env["range_mhz"], range_pins=env["range_pins"], top=env["top"])
    check_operating_point(run(env, "cutoff", bench, search_control(), warm=True))
    code, error, cutoffs = search(env["dir"], target=env["target_hz"])
    freq, response = read_response(env["dir"] / f"search_code{code}.txt")

    figures = [
        ("error_pct", error),
        ("peaking_db", peaking_db(freq, response)),
        ("code", code),
        ("f3db_mhz", cutoffs[code] / 1e6),
    ]
    figures += [(f"f3db_code{other}_mhz", cutoffs[other] / 1e6) for other in sorted(cutoffs)]
    responses = {other: read_response(env["dir"] / f"search_code{other}.txt") for other in sorted(cutoffs)}
    figures += [(f"peaking_code{other}_db", peaking_db(*responses[other])) for other in responses]
    figures.append(("attenuation_db", attenuation_db(freq, response, stop_hz)))
    figures += [(f"attenuation_code{other}_db", attenuation_db(*responses[other], stop_hz)) for other in responses]
    return figures


main(measure, equal_pins=True, chain=True)

import math

from meas.spice import SimulationError

TARGET_HZ = 8e6
CODES = tuple(range(8))


def error_pct(frequency, target=TARGET_HZ):
    return 100 * abs(frequency - target) / target


def _by_code(cutoffs):
    items = list(cutoffs.items()) if hasattr(cutoffs, "items") else list(cutoffs)
    table = {}
    for code, frequency in items:
        if code in table:
            raise SimulationError(f"trim code {code} is given twice")
        try:
            value = float(frequency)
        except (TypeError, ValueError):
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise SimulationError(f"trim code {code} has no valid -3 dB frequency: {frequency!r}")
        table[code] = value
    return table


def best_code(cutoffs, codes=CODES, target=TARGET_HZ):
    """Return (code, error_pct) for the code whose -3 dB frequency is nearest the target.

    cutoffs maps each code to its -3 dB frequency, as a dict or as (code, frequency)
    pairs in any order. Equal errors go to the lower code.
    """
    table = _by_code(cutoffs)
    if not table:
        raise SimulationError("no trim codes were measured")
    missing = sorted(set(codes) - set(table))
    extra = sorted(set(table) - set(codes))
    if missing or extra:
        raise SimulationError(f"trim search incomplete: missing codes {missing}, unknown codes {extra}")

    code = min(table, key=lambda candidate: (abs(table[candidate] - target), candidate))
    return code, error_pct(table[code], target)

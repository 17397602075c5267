import argparse
import re
import sys

from common import ROOT, environment, report, run
from meas.bank import capacitance_pf, ratio_error_pct
from meas.spice import SimulationError, read_table

FREQUENCY = 1e6
CODES = (0, 7)
SIDES = ("p", "n")

# Pins of each bank in port order. tp and bp are the P side's top and bottom plates,
# tn and bn the N side's. c2bank's range_b sits at vdd, which joins both halves and
# opens the hold.
PINS = {
    "c1bank": "{tn} {tp} {bp} {bn} {trim} {trim} {trim} 0",
    "c2bank": "{tn} {tp} {bp} {bn} {trim} {trim} {trim} vdd vdd 0",
}


def schematic_copy(env, cell):
    """The cell's schematic under its own subcircuit name, in the run folder."""
    text, count = re.subn(rf"^(\s*\.subckt\s+){cell}\b", rf"\g<1>{cell}_schematic",
                          (ROOT / "cells" / f"{cell}.spice").read_text(), flags=re.M | re.I)
    if count != 1:
        raise SimulationError(f"cells/{cell}.spice defines {cell} {count} times")
    path = env["dir"] / f"{cell}_schematic.spice"
    path.write_text(text)
    return path


def deck(env, cell):
    """One bank per netlist, code and driven side, each bottom plate held by its own source."""
    cm = 0.33 * env["vdd"]
    lines = [f"Vdd vdd 0 {env['vdd']:g}"]
    for netlist, subckt in (("drawn", cell), ("schematic", f"{cell}_schematic")):
        for code in CODES:
            for side in SIDES:
                tag = f"{netlist}_{code}_{side}"
                nodes = {name: f"{name}_{tag}" for name in ("tp", "tn", "bp", "bn")}
                trim = "vdd" if code else "0"
                lines.append(f"X{tag} {PINS[cell].format(trim=trim, **nodes)} {subckt}")
                for plate in SIDES:
                    ac = 1 if plate == side else 0
                    lines.append(f"Vt{plate}_{tag} {nodes['t' + plate]} 0 dc {cm:g} ac {ac}")
                    lines.append(f"Vb{plate}_{tag} {nodes['b' + plate]} 0 dc {cm:g}")
    return "\n".join(lines)


def control():
    names = [f"{netlist}_{code}_{side}" for netlist in ("drawn", "schematic") for code in CODES for side in SIDES]
    lines = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let i_{tag} = i(vb{tag[-1]}_{tag})" for tag in names]
    lines.append("wrdata currents.txt " + " ".join(f"i_{tag}" for tag in names))
    return "\n".join(lines)


def measure(env, cell):
    includes = "\n".join([
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {schematic_copy(env, cell)}",
    ])
    run(env, "bank_ratio", deck(env, cell), control(), includes=includes)
    table = read_table(env["dir"] / "currents.txt")
    caps = {"drawn": {}, "schematic": {}}
    figures = []
    for netlist in caps:
        for side in SIDES:
            caps[netlist][side] = {}
            for code in CODES:
                name = f"i_{netlist}_{code}_{side}"
                if name not in table:
                    raise SimulationError(f"currents.txt has no {name}")
                value = capacitance_pf(table[name][0], FREQUENCY)
                caps[netlist][side][code] = value
                figures.append((f"{netlist}_{side}_code{code}_pf", value))
    figures.append(("ratio_error_pct", ratio_error_pct(caps["drawn"], caps["schematic"])))
    return figures


def main():
    parser = argparse.ArgumentParser(allow_abbrev=False)
    parser.add_argument("--cell", choices=sorted(PINS), required=True)
    cell = parser.parse_args().cell
    try:
        report(measure(environment([]), cell))
    except SimulationError as error:
        print(f"bank_ratio: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

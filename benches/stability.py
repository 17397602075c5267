import sys
from pathlib import Path

from common import cell_file, check_operating_point, chosen_top, environment, fixture, run, trim_control

from meas.loop import LoopError, loop_gain, margin, read_break, worst
from meas.netlist import logical_lines, subckt_span, transistors
from meas.spice import SimulationError, read_table

CODES = (0, 7)
SWEEP = "ac dec 50 100k 10g"  # every loop crosses unity between 10 and 500 MHz
CM_LIMIT = 0.1

# LOOPS
# Each break is a 0 V source from the driving net to the new load-side net and a 0 A source
# into the load side. The control gives one loop's sources an AC magnitude at a time by
# alter, which needs no reset, so the operating point is untouched.

DIFFERENTIAL = {
    "ota1": ("Xota1", "inp", "inn"),  # ports of the core
    "ota2": ("Xota2", "yp", "yn"),
}
COMMON_MODE = {"cmfb1": "Xota1", "cmfb2": "Xota2"}
CMFB_NET = "cmfb"  # labelled in the layout
LOOPS = (*DIFFERENTIAL, *COMMON_MODE)


def ota_with_cmfb_break(text):
    """The ota subckt as ota_loop, with net cmfb broken ahead of every steering gate.

    A steering gate is a transistor gate on cmfb whose drain is elsewhere, so a
    diode-connected device of the CMFB amplifier stays whole.
    """
    lines = logical_lines(text)
    start, end = subckt_span(lines, "ota")
    body = lines[start + 1:end]
    nets = {token.lower() for line in body for token in line.split()[1:]}

    steering = [device for device in transistors(body)
                if device.gate == CMFB_NET and device.drain != CMFB_NET]
    if not steering:
        raise SimulationError(f"no transistor in the ota has its gate on {CMFB_NET}")
    if f"{CMFB_NET}_brk" in nets:
        raise SimulationError(f"the ota already has a net {CMFB_NET}_brk")
    for device in steering:
        tokens = body[device.line].split()
        tokens[2] = f"{CMFB_NET}_brk"
        body[device.line] = " ".join(tokens)

    header = lines[start].split()
    header[1] = "ota_loop"
    probes = [
        f"Vbrk_{CMFB_NET} {CMFB_NET}_brk {CMFB_NET} dc 0 ac 0",
        f"Ibrk_{CMFB_NET} 0 {CMFB_NET}_brk dc 0 ac 0",
    ]
    block = [" ".join(header), *probes, *body, lines[end]]
    return "\n".join([text, "", *block, ""]), len(steering)


def core_with_breaks(text):
    """The core as core_loop, with both OTAs' inputs broken and both OTAs as ota_loop."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, "core")
    header = lines[start].split()
    header[1] = "core_loop"
    body = lines[start + 1:end]

    probes = []
    for loop, (instance, plus, minus) in DIFFERENTIAL.items():
        index = next((k for k, line in enumerate(body)
                      if line.split()[:1] and line.split()[0].lower() == instance.lower()), None)
        if index is None:
            raise SimulationError(f"no {instance} in the core")
        tokens = body[index].split()
        if [token.lower() for token in tokens[1:3]] != [plus, minus] or tokens[-1].lower() != "ota":
            raise SimulationError(f"{instance} is not an ota on {plus} {minus}: {body[index]}")
        tokens[1:3] = [f"{plus}_brk", f"{minus}_brk"]
        tokens[-1] = "ota_loop"
        body[index] = " ".join(tokens)
        probes += [
            f"Vbrk_{plus} {plus}_brk {plus} dc 0 ac 0",
            f"Vbrk_{minus} {minus}_brk {minus} dc 0 ac 0",
            f"Ibrk_{plus} 0 {plus}_brk dc 0 ac 0",
            f"Ibrk_{minus} 0 {minus}_brk dc 0 ac 0",
        ]
    return "\n".join([" ".join(header), *probes, *body, lines[end], ""])


def with_instances(text, cell, models):
    """.subckt CELL as CELL_loop, with instances moved to other subcircuits.

    models maps an instance to the subcircuit that it must be on now and the new end of
    its line (the subcircuit's name with any parameters).
    """
    lines = logical_lines(text)
    start, end = subckt_span(lines, cell)
    header = lines[start].split()
    header[1] = f"{cell}_loop"
    body = lines[start + 1:end]
    for instance, (old, new) in models.items():
        found = [k for k, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
        if len(found) != 1:
            raise SimulationError(f"{cell} has {len(found)} instances {instance}, expected 1")
        tokens = body[found[0]].split()
        if tokens[-1].lower() != old:
            raise SimulationError(f"{instance} in {cell} is not a {old}: {body[found[0]]}")
        body[found[0]] = " ".join([*tokens[:-1], new])
    return "\n".join([" ".join(header), *body, lines[end], ""])


def loop_netlist(top, read):
    """core_loop, every section on it, and the chain on its sections.

    read(cell) returns the netlist text of a level.
    """
    parts = [core_with_breaks(read("core"))]
    for section in top.sections:
        parts.append(with_instances(read(section.cell), section.cell, {"Xcore": ("core", "core_loop")}))
    if top.cell not in {section.cell for section in top.sections}:
        moved = {section.instance: (section.cell, f"{section.cell}_loop") for section in top.sections}
        parts.append(with_instances(read(top.cell), top.cell, moved))
    return "\n".join(parts)


def vectors(loop, section):
    """Wrdata names of the drive voltages, load voltages and probe currents, and their signs."""
    core = section.core
    if loop in DIFFERENTIAL:
        _, plus, minus = DIFFERENTIAL[loop]
        return dict(drive=[f"v({section.net(port)})" for port in (plus, minus)],
                    load=[f"v({core}{port}_brk)" for port in (plus, minus)],
                    probe=[f"i(v.{core}vbrk_{port})" for port in (plus, minus)],
                    signs=[1, -1])
    scope = f"{core}{COMMON_MODE[loop].lower()}."
    return dict(drive=[f"v({scope}{CMFB_NET})"],
                load=[f"v({scope}{CMFB_NET}_brk)"],
                probe=[f"i(v.{scope}vbrk_{CMFB_NET})"],
                signs=[1])


def injections(loop, section):
    """Sources that drive one loop in the voltage and the current run, with their signs."""
    core = section.core
    if loop in DIFFERENTIAL:
        _, plus, minus = DIFFERENTIAL[loop]
        return {mode: [(f"{mode}.{core}{mode}brk_{port}", sign) for port, sign in ((plus, 1), (minus, -1))]
                for mode in ("v", "i")}
    scope = f"{core}{COMMON_MODE[loop].lower()}."
    return {mode: [(f"{mode}.{scope}{mode}brk_{CMFB_NET}", 1)] for mode in ("v", "i")}


def control(names, sources, sections):
    """names and sources map each loop of each section (ota1_a and so on) to its vectors and sources."""
    records = " ".join(vector for section in sections for vector in section.record)
    lines = []
    for code in CODES:
        lines += [*trim_control(code), "op", f"wrdata op_code{code}.txt {records}"]
        for loop in names:
            for mode in ("v", "i"):
                drive = sources[loop][mode]
                lines += [f"alter @{source}[acmag] = {sign}" for source, sign in drive]
                lines += [SWEEP, f"wrdata {loop}_code{code}_{mode}.txt " + " ".join(
                    names[loop]["drive"] + names[loop]["load"] + names[loop]["probe"])]
                lines += [f"alter @{source}[acmag] = 0" for source, _ in drive]
    return "\n".join(lines)


def check_common_mode(path, vdd, sections):
    # A loop gain taken around a latched or wrong operating point means nothing, so the
    # bench stops when any OTA's output common mode is far from 0.33 vdd.
    table = read_table(path)
    for section in sections:
        v1p, v1n, outp, outn = section.record
        for first, second in ((v1p, v1n), (outp, outn)):
            if first not in table or second not in table:
                raise SimulationError(f"{path}: no {first} or {second}")
            common = (table[first][0] + table[second][0]) / 2
            if abs(common - 0.33 * vdd) > CM_LIMIT:
                raise SimulationError(f"{path}: output common mode of {first} {second} is {common:.3f} V")


def margins_of(folder, loop, names, section):
    """Phase margin and unity-gain frequency of one section's loop at every code, keyed by (section, code)."""
    margins, unity = {}, {}
    for code in CODES:
        freq, v_drive, v_load, _ = read_break(folder / f"{loop}_code{code}_v.txt", **names)
        freq_i, _, _, i_probe = read_break(folder / f"{loop}_code{code}_i.txt", **names)
        if len(freq) != len(freq_i) or any(abs(freq - freq_i) > 1e-9 * freq):
            raise SimulationError(f"{loop} code {code}: the two runs have different sweeps")
        try:
            unity[section, code], margins[section, code] = margin(freq, loop_gain(v_drive, v_load, i_probe, 1.0))
        except LoopError as error:
            raise SimulationError(f"pm_{loop} at code {code}: {error}")
    return margins, unity


def figures_of(name, margins, unity):
    """Worst margin and its unity-gain frequency, then every code's, under a loop's name.

    margins and unity are keyed by (section, code), over one section or both.
    """
    key, phase_margin = worst(margins)
    figures = {f"pm_{name}_deg": phase_margin, f"ugf_{name}_mhz": unity[key] / 1e6}
    for code in CODES:
        at_code = {key: value for key, value in margins.items() if key[1] == code}
        key, phase_margin = worst(at_code)
        figures[f"pm_{name}_code{code}_deg"] = phase_margin
        figures[f"ugf_{name}_code{code}_mhz"] = unity[key] / 1e6
    return figures


def main():
    env = environment(equal_pins=True, chain=True)
    folder = env["dir"]
    top = chosen_top(env)

    # NETLISTS
    ota_text, _ = ota_with_cmfb_break(Path(env["netlist"]).read_text())
    (folder / "ota_loop.spice").write_text(ota_text)
    (folder / "loops.spice").write_text(loop_netlist(top, lambda cell: cell_file(env, cell).read_text()))

    bench = fixture(code=CODES[0], source_ac=0, transducer="dc 0", range_mhz=env["range_mhz"],
                    range_pins=env["range_pins"], top=env["top"]).splitlines()
    dut = [k for k, line in enumerate(bench) if line.split()[:1] == ["Xdut"] and line.split()[-1] == top.cell]
    if len(dut) != 1:
        raise SimulationError(f"the fixture has no single Xdut {top.cell} line")
    bench[dut[0]] = f"{bench[dut[0]].rsplit(' ', 1)[0]} {top.cell}_loop"
    names = {section.label(loop): vectors(loop, section) for section in top.sections for loop in LOOPS}
    sources = {section.label(loop): injections(loop, section) for section in top.sections for loop in LOOPS}
    body = "\n".join([f".include {folder / 'loops.spice'}", *bench])

    # SIMULATION
    log = run(dict(env, netlist=str(folder / "ota_loop.spice")), "stability", body, control(names, sources, top.sections),
              warm=True)
    check_operating_point(log)
    for code in CODES:
        check_common_mode(folder / f"op_code{code}.txt", env["vdd"], top.sections)

    # MARGINS
    # With two sections, each loop's own name carries the worse of the two.
    figures = {}
    for loop in LOOPS:
        both_margins, both_unity = {}, {}
        for section in top.sections:
            name = section.label(loop)
            margins, unity = margins_of(folder, name, names[name], section.name)
            figures.update(figures_of(name, margins, unity))
            both_margins.update(margins)
            both_unity.update(unity)
        if len(top.sections) > 1:
            figures.update(figures_of(loop, both_margins, both_unity))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, LoopError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)

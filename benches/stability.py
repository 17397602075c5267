import sys
from pathlib import Path

from common import ROOT, check_operating_point, environment, fixture, run

from meas.loop import LoopError, loop_gain, margin, read_break, worst
from meas.netlist import logical_lines, subckt_span, transistors
from meas.spice import SimulationError, read_table

CODES = (0, 7)
SWEEP = "ac dec 50 1k 100g"
CM_LIMIT = 0.1

# LOOPS
# Each break is a 0 V source from the driving net to the new load-side net and a 0 A source
# into the load side, both carrying an AC magnitude only, so the operating point is untouched.

DIFFERENTIAL = {
    "ota1": ("Xota1", "inp", "inn", ""),  # ports of the biquad, so top-level nets
    "ota2": ("Xota2", "yp", "yn", "xdut."),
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
        f"Vbrk_{CMFB_NET} {CMFB_NET}_brk {CMFB_NET} dc 0 ac {{vinj}}",
        f"Ibrk_{CMFB_NET} 0 {CMFB_NET}_brk dc 0 ac {{iinj}}",
    ]
    block = [" ".join(header + ["vinj=0", "iinj=0"]), *probes, *body, lines[end]]
    return "\n".join([text, "", *block, ""]), len(steering)


def biquad_with_breaks(text):
    """The biquad as biquad_loop, with both OTAs' inputs broken and both OTAs as ota_loop."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, "biquad")
    header = lines[start].split()
    header[1] = "biquad_loop"
    body = lines[start + 1:end]

    probes = []
    for loop, (instance, plus, minus, *_) in DIFFERENTIAL.items():
        index = next((k for k, line in enumerate(body)
                      if line.split()[:1] and line.split()[0].lower() == instance.lower()), None)
        if index is None:
            raise SimulationError(f"no {instance} in the biquad")
        tokens = body[index].split()
        if [token.lower() for token in tokens[1:3]] != [plus, minus] or tokens[-1].lower() != "ota":
            raise SimulationError(f"{instance} is not an ota on {plus} {minus}: {body[index]}")
        cmfb = next(name for name, owner in COMMON_MODE.items() if owner == instance)
        tokens[1:3] = [f"{plus}_brk", f"{minus}_brk"]
        tokens[-1] = f"ota_loop vinj={{vinj_{cmfb}}} iinj={{iinj_{cmfb}}}"
        body[index] = " ".join(tokens)
        probes += [
            f"Vbrk_{plus} {plus}_brk {plus} dc 0 ac {{vinj_{loop}}}",
            f"Vbrk_{minus} {minus}_brk {minus} dc 0 ac {{-vinj_{loop}}}",
            f"Ibrk_{plus} 0 {plus}_brk dc 0 ac {{iinj_{loop}}}",
            f"Ibrk_{minus} 0 {minus}_brk dc 0 ac {{-iinj_{loop}}}",
        ]
    return "\n".join([" ".join(header), *probes, *body, lines[end], ""])


def vectors(loop):
    """Wrdata names of the drive voltages, load voltages and probe currents, and their signs."""
    if loop in DIFFERENTIAL:
        _, plus, minus, scope = DIFFERENTIAL[loop]
        return dict(drive=[f"v({scope}{net})" for net in (plus, minus)],
                    load=[f"v(xdut.{net}_brk)" for net in (plus, minus)],
                    probe=[f"i(v.xdut.vbrk_{net})" for net in (plus, minus)],
                    signs=[1, -1])
    scope = f"xdut.{COMMON_MODE[loop].lower()}."
    return dict(drive=[f"v({scope}{CMFB_NET})"],
                load=[f"v({scope}{CMFB_NET}_brk)"],
                probe=[f"i(v.{scope}vbrk_{CMFB_NET})"],
                signs=[1])


def control(names):
    lines = []
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", "op",
                  f"wrdata op_code{code}.txt v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)"]
        for loop in LOOPS:
            for mode in ("v", "i"):
                for other in LOOPS:
                    lines += [f"alterparam vinj_{other}={int(other == loop and mode == 'v')}",
                              f"alterparam iinj_{other}={int(other == loop and mode == 'i')}"]
                lines += ["reset", SWEEP,
                          f"wrdata {loop}_code{code}_{mode}.txt " + " ".join(
                              names[loop]["drive"] + names[loop]["load"] + names[loop]["probe"])]
    return "\n".join(lines)


def check_common_mode(path, vdd):
    # A loop gain taken around a latched or wrong operating point means nothing, so the
    # bench stops when either OTA's output common mode is far from 0.33 vdd.
    table = read_table(path)
    for first, second in (("v(xdut.v1p)", "v(xdut.v1n)"), ("v(outp)", "v(outn)")):
        if first not in table or second not in table:
            raise SimulationError(f"{path}: no {first} or {second}")
        common = (table[first][0] + table[second][0]) / 2
        if abs(common - 0.33 * vdd) > CM_LIMIT:
            raise SimulationError(f"{path}: output common mode of {first} {second} is {common:.3f} V")


def main():
    env = environment(equal_pins=True)
    folder = env["dir"]

    # NETLISTS
    ota_text, _ = ota_with_cmfb_break(Path(env["netlist"]).read_text())
    (folder / "ota_loop.spice").write_text(ota_text)
    (folder / "biquad_loop.spice").write_text(biquad_with_breaks((ROOT / "cells/biquad.spice").read_text()))

    bench = fixture(code=CODES[0], source_ac=0, transducer="dc 0", range_mhz=env["range_mhz"],
                    range_pins=env["range_pins"]).splitlines()
    dut = [k for k, line in enumerate(bench) if line.split()[:1] == ["Xdut"] and line.split()[-1] == "biquad"]
    if len(dut) != 1:
        raise SimulationError("the fixture has no single Xdut biquad line")
    bench[dut[0]] = bench[dut[0]].rsplit(" ", 1)[0] + " biquad_loop"
    params = " ".join(f"vinj_{loop}=0 iinj_{loop}=0" for loop in LOOPS)
    body = "\n".join([f".include {folder / 'biquad_loop.spice'}", f".param {params}", *bench])

    # SIMULATION
    names = {loop: vectors(loop) for loop in LOOPS}
    log = run(dict(env, netlist=str(folder / "ota_loop.spice")), "stability", body, control(names))
    check_operating_point(log)
    for code in CODES:
        check_common_mode(folder / f"op_code{code}.txt", env["vdd"])

    # MARGINS
    figures = {}
    for loop in LOOPS:
        margins, unity = {}, {}
        for code in CODES:
            freq, v_drive, v_load, _ = read_break(folder / f"{loop}_code{code}_v.txt", **names[loop])
            freq_i, _, _, i_probe = read_break(folder / f"{loop}_code{code}_i.txt", **names[loop])
            if len(freq) != len(freq_i) or any(abs(freq - freq_i) > 1e-9 * freq):
                raise SimulationError(f"{loop} code {code}: the two runs have different sweeps")
            try:
                unity[code], margins[code] = margin(freq, loop_gain(v_drive, v_load, i_probe, 1.0))
            except LoopError as error:
                raise SimulationError(f"pm_{loop} at code {code}: {error}")
        code, phase_margin = worst(margins)
        figures[f"pm_{loop}_deg"] = phase_margin
        figures[f"ugf_{loop}_mhz"] = unity[code] / 1e6
        for each in CODES:
            figures[f"pm_{loop}_code{each}_deg"] = margins[each]
            figures[f"ugf_{loop}_code{each}_mhz"] = unity[each] / 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, LoopError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from meas.response import f3db  # noqa: E402
from meas.spice import SimulationError, check_log, read_table  # noqa: E402
from meas.trim import CODES, TARGET_HZ, best_code  # noqa: E402


# RANGES
# range at vdd and range_b at 0 V give the 16 MHz range, the reverse the 8 MHz range.
RANGES = {8: 8e6, 16: 16e6}
RANGE_PINS = {8: ("0", "{vdd}"), 16: ("{vdd}", "0")}
# The two states in which range equals range_b are not allowed. A record drives them to
# show that a wrong control word leaves the filter stable and starting.
EQUAL_PINS = {"low": ("0", "0"), "high": ("{vdd}", "{vdd}")}

# POWER-DOWN PINS
# pd and pd_b levels, powered and in the two equal states, which are not allowed either.
PD_POWERED = ("0", "{vdd}")
EQUAL_PD = {"low": ("0", "0"), "high": ("{vdd}", "{vdd}")}


def bench_options(argv=None, equal_pins=False, equal_pd=False, chain=False):
    """The bench's range in MHz (8 unless --range says 16), whether to leave the clamp out,
    the equal range-pin and pd-pin states that --range-pins and --pd-pins ask for (None
    unless given), and the top cell (biquad unless --top names another of TOPS).

    --without-clamp serves the record that compares the filter with and without its input
    protection. It removes the instance from a copy of the cell in the run folder only.
    --range-pins drives range and range_b both low or both high, and --pd-pins pd and pd_b.
    Each is taken only by the benches that equal_pins or equal_pd allows, and --top only by
    those that chain allows.
    """
    parser = argparse.ArgumentParser(allow_abbrev=False)
    parser.add_argument("--range", type=int, choices=sorted(RANGES), default=8, dest="range_mhz")
    parser.add_argument("--without-clamp", action="store_true", dest="without_clamp")
    parser.set_defaults(range_pins=None, pd_pins=None, top="biquad")
    if equal_pins:
        parser.add_argument("--range-pins", choices=sorted(EQUAL_PINS), dest="range_pins")
    if equal_pd:
        parser.add_argument("--pd-pins", choices=sorted(EQUAL_PD), dest="pd_pins")
    if chain:
        parser.add_argument("--top", choices=sorted(TOPS))
    options = parser.parse_args(argv)
    return options.range_mhz, options.without_clamp, options.range_pins, options.pd_pins, options.top


def bench_range(argv=None):
    """The cutoff range in MHz that a bench is asked for, 8 unless --range says 16."""
    return bench_options(argv)[0]


def environment(argv=None, equal_pins=False, equal_pd=False, chain=False):
    """Corner settings that signoff passes to a command bench, with the bench's options."""
    range_mhz, without_clamp, range_pins, pd_pins, top = bench_options(argv, equal_pins, equal_pd, chain)
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "range_mhz": range_mhz,
            "target_hz": RANGES[range_mhz],
            "without_clamp": without_clamp,
            "range_pins": range_pins,
            "pd_pins": pd_pins,
            "top": top,
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is unset")


# TOP CELLS
# The biquad alone or the fourth-order chain. Nets are named as the testbench sees them,
# so a section's ports take the names of the nets that they join.

@dataclass(frozen=True)
class Section:
    name: str  # figure suffix, empty for the biquad alone
    cell: str
    instance: str  # in the top cell, empty when the section is the top
    inputs: tuple
    outputs: tuple

    @property
    def path(self):
        return f"xdut.{self.instance.lower()}." if self.instance else "xdut."

    @property
    def core(self):
        return f"{self.path}xcore."

    def net(self, port):
        """The net on a port of the section's core (inp, yp, v1n and so on)."""
        ends = {"inp": self.inputs[0], "inn": self.inputs[1], "outp": self.outputs[0], "outn": self.outputs[1]}
        return ends.get(port, f"{self.path}{port}")

    @property
    def nets(self):
        return tuple(self.net(port) for port in ("inp", "inn", "v1p", "v1n", "yp", "yn", "outp", "outn"))

    @property
    def record(self):
        """Vectors of both OTAs' outputs, in the order that meas.settle takes them."""
        return tuple(f"v({self.net(port)})" for port in ("v1p", "v1n", "outp", "outn"))

    def label(self, name):
        return f"{name}_{self.name}" if self.name else name


@dataclass(frozen=True)
class Top:
    cell: str
    references: tuple  # bias pins, each fed by its own 20 uA source
    leaves: tuple
    levels: tuple  # files of cells/ above the leaves, in the order that they are read
    clamped: str  # the level that holds the input clamp
    sections: tuple

    def instance(self, suffix=""):
        s = suffix
        references = " ".join(f"{pin}{s}" for pin in self.references)
        return (f"Xdut{s} inp{s} inn{s} outp{s} outn{s} trim0 trim1 trim2 range range_b pd pd_b "
                f"{references} vdd vss {self.cell}")

    @property
    def nets(self):
        """Every filter node, the top cell's inputs and outputs first."""
        return tuple(dict.fromkeys(["inp", "inn", "outp", "outn",
                                    *(net for section in self.sections for net in section.nets)]))


TOPS = {
    "biquad": Top(
        cell="biquad",
        references=("ibias",),
        leaves=("ota", "c1bank", "c2bank", "rnet", "bias", "clamp"),
        levels=("core", "biquad"),
        clamped="biquad",
        sections=(Section(name="", cell="biquad", instance="", inputs=("inp", "inn"), outputs=("outp", "outn")),),
    ),
    "aaf4": Top(
        cell="aaf4",
        references=("ibias_a", "ibias_b"),
        leaves=("ota", "c1bank", "c2bank", "bias", "clamp", "rnet_a", "rnet_b", "rin"),
        levels=("core", "biquad_a", "biquad_b", "aaf4"),
        clamped="biquad_a",
        sections=(
            Section(name="a", cell="biquad_a", instance="Xa", inputs=("inp", "inn"),
                    outputs=("xdut.aoutp", "xdut.aoutn")),
            Section(name="b", cell="biquad_b", instance="Xb", inputs=("xdut.binp", "xdut.binn"),
                    outputs=("outp", "outn")),
        ),
    ),
}

BLOCKS = TOPS["biquad"].leaves
REFERENCE_A = 20e-6  # each bias reference, which stays on in power-down


def chosen_top(env):
    return TOPS[env.get("top", "biquad")]


def netlist(env):
    # The blocks that a bench lists in cell come from signoff, so a drawn OTA replaces
    # the schematic here too. The others are read from cells/, because ngspice keeps
    # the first of two definitions and then fails on the second one's parameters.
    top = chosen_top(env)
    given = Path(env["netlist"]).read_text(errors="replace")
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    for block in top.leaves:
        if not re.search(rf"^\s*\.subckt\s+{block}\s", given, re.M | re.I):
            lines.append(f".include {ROOT}/cells/{block}.spice")
    lines += [f".include {cell_file(env, cell)}" for cell in top.levels]
    return "\n".join(lines)


CLAMP_LINE = re.compile(r"^Xclamp\s.*\bclamp[ \t]*$", re.M | re.I)


def cell_file(env, cell):
    """Path of a level's netlist, or for the top's clamped level of a copy without its clamp instance."""
    path = ROOT / "cells" / f"{cell}.spice"
    if not env.get("without_clamp") or cell != chosen_top(env).clamped:
        return path
    text, count = CLAMP_LINE.subn("", path.read_text())
    if count != 1:
        raise SimulationError(f"cells/{cell}.spice has {count} clamp instances, expected 1")
    copy = Path(env["dir"]) / f"{cell}_without_clamp.spice"
    copy.write_text(text)
    return copy


FILTER_NETS = TOPS["biquad"].nets


TRANSDUCER_F = 10e-12  # each side


def surroundings(source_ac=1, transducer="dc 0 ac {ac}", suffix="", next_stage="{0.33*vdd}"):
    """The transducer at the inputs and the next stage at the outputs.

    suffix goes on every node and element name, for decks that hold many filters.
    """
    s = suffix
    return [
        f"Iin{s} inn{s} inp{s} {transducer.format(ac=source_ac)}",
        f"Cinp{s} inp{s} 0 {TRANSDUCER_F:g}",
        f"Cinn{s} inn{s} 0 {TRANSDUCER_F:g}",
        f"Vnext{s} vnext{s} 0 {next_stage}",
        f"Rloadp{s} outp{s} vnext{s} 10k",
        f"Rloadn{s} outn{s} vnext{s} 10k",
        f"Cloadp{s} outp{s} 0 1p",
        f"Cloadn{s} outn{s} 0 1p",
    ]


POWERED = "dc 0 pulse(0 0 0 1n 1n 1 2)"


# pd_b is driven as the complement of pd's drive from the supply, as the chip's control
# supplies it, unless a bench gives it a source of its own.
PD_COMPLEMENT = "V=v(vdd)-v(pd_drive)"


def reference_sources(top, suffix=""):
    return [f"{pin.capitalize()}{suffix} vdd {pin}{suffix} dc {REFERENCE_A * 1e6:g}u" for pin in top.references]


def channel_suffix(channel):
    """Suffix of a channel's nodes and elements: none for channel 1, _2 for channel 2 and so on."""
    if not isinstance(channel, int) or channel < 1:
        raise ValueError(f"no channel {channel!r}")
    return "" if channel == 1 else f"_{channel}"


def filter_nets(suffix="", top="biquad"):
    """Filter nets of the channel with this suffix (xdut.v1p becomes xdut_2.v1p)."""
    return [f"{head}{suffix}{dot}{tail}" for head, dot, tail in (net.partition(".") for net in TOPS[top].nets)]


def fixture(code=3, source_ac=1, transducer="dc 0 ac {ac}", guess=True, range_mhz=8,
            pd=POWERED, next_stage="{0.33*vdd}", range_pins=None, pd_b=None, channels=1, top="biquad"):
    """The top cell with its transducer, trim, range and pd drivers, bias sources and next-stage load.

    pd is the source of the pd driver, at 0 V unless a bench powers the filter down.
    pd_b is a source for the pd_b driver, or None for the complement of pd's drive.
    range_pins names an equal state of range and range_b, which then replaces range_mhz's.
    channels above 1 adds filters on the same supply and trim, range and pd drivers, each
    with its own transducer, bias sources and next-stage load, named by channel_suffix.
    """
    cell = TOPS[top]
    lines = [
        f".param code={code}",
        ".param b0={code - 2*floor(code/2)}",
        ".param b1={floor(code/2) - 2*floor(code/4)}",
        ".param b2={floor(code/4)}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *reference_sources(cell),
    ]
    for bit in range(3):
        lines += [
            f"Vtrim{bit} trim{bit}_drive 0 dc {{vdd*b{bit}}} pulse(0 {{vdd*b{bit}}} {TRIM_PULSE})",
            f"Rtrim{bit} trim{bit}_drive trim{bit} 1k",
        ]
    levels = RANGE_PINS[range_mhz] if range_pins is None else EQUAL_PINS[range_pins]
    for pin, level in zip(("range", "range_b"), levels):
        lines += [
            f"V{pin} {pin}_drive 0 dc {level} pulse(0 {level} 0 1n 1n 1 2)",
            f"R{pin} {pin}_drive {pin} 1k",
        ]
    lines += [
        f"Vpd pd_drive 0 {pd}",
        "Rpd pd_drive pd 1k",
        f"Vpd_b pd_b_drive 0 {pd_b}" if pd_b else f"Bpd_b pd_b_drive 0 {PD_COMPLEMENT}",
        "Rpd_b pd_b_drive pd_b 1k",
    ]
    lines += surroundings(source_ac, transducer, next_stage=next_stage)
    lines.append(cell.instance())

    # FURTHER CHANNELS
    if not isinstance(channels, int) or channels < 1:
        raise ValueError(f"a fixture needs at least one channel, not {channels!r}")
    suffixes = [channel_suffix(channel) for channel in range(1, channels + 1)]
    for s in suffixes[1:]:
        lines += reference_sources(cell, s)
        lines += surroundings(source_ac, transducer, suffix=s, next_stage=next_stage)
        lines.append(cell.instance(s))

    # The extracted OTA's operating point does not converge from zero at ff and -20 C.
    # Starting every filter node at vcm lets gmin stepping find it.
    if guess:
        nets = [net for s in suffixes for net in filter_nets(s, top)]
        lines.append(".nodeset " + " ".join(f"v({net})={{0.33*vdd}}" for net in nets))
    return "\n".join(lines)


def run(env, name, body, control, includes=None, preload=(), warm=False):
    """Write NAME.sp in the run folder, run ngspice on it, and return the log text.

    includes defaults to the transistor filter's netlist. preload lists commands
    that must act before the circuit is read (pre_osdi). warm first solves the deck's
    operating point alone and starts every later one from it (see warm_start).
    """
    if warm:
        body = warm_start(env, name, body)
    folder = env["dir"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([
        f"* {name}",
        netlist(env) if includes is None else includes,
        body,
        ".control",
        *preload,
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        control,
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {result.returncode}")
    return check_log(log)


# WARM START
# From the fixture's guesses every operating point of the extracted OTAs needs gmin stepping,
# about 1800 iterations for the chain, and ngspice solves one again for every AC sweep. A
# bench with many sweeps first solves one operating point in a run of its own and gives
# every node's voltage to the real run as a nodeset, which then converges in a few
# iterations. The point found agrees within the solver's tolerance, about 1e-4 in a cutoff.

def warm_start(env, name, body):
    """body with the fixture's nodeset replaced by every node of a first operating point."""
    folder = env["dir"]
    log = run(env, f"{name}_op", body, "\n".join(["op", f"wrdata {name}_op.txt all"]))
    check_operating_point(log)
    return "\n".join([*without_nodeset(body), nodeset_line(folder / f"{name}_op.txt")])


def without_nodeset(body):
    return [line for line in body.splitlines() if not re.match(r"\s*\.nodeset\b", line, re.I)]


def nodeset_line(path):
    """A .nodeset of every node voltage in a one-point wrdata file (branches and device nodes left out)."""
    table = read_table(path)
    nodes = {name: values for name, values in table.items() if "#" not in name and "(" not in name}
    if len(nodes) < 4:
        raise SimulationError(f"{path}: only {len(nodes)} node voltages")
    values = []
    for node, column in nodes.items():
        if len(column) != 1 or not math.isfinite(float(np.real(column[0]))):
            raise SimulationError(f"{path}: node {node} has no single finite voltage")
        values.append(f"v({node})={float(np.real(column[0])):.9g}")
    return ".nodeset " + " ".join(values)


# TRIM SEARCH
# A code is set by altering the trim drivers, because alterparam needs a reset, and a reset
# reads the whole circuit again (about 9 s for the chain, against 4 s for its analysis).

TRIM_PULSE = "0 1n 1n 1 2"  # delay, rise, fall, width and period after the level


def trim_control(code=None):
    """Control lines that drive the trim pins to a code, or to the vector trim_code when None."""
    lines = ["let trim_high = @vdd[dc]"]
    for bit in range(3):
        if code is None:
            lines.append(f"let trim_level{bit} = trim_high * (floor(trim_code / {2**bit}) - 2 * floor(trim_code / {2**(bit + 1)}))")
            level = f"$&trim_level{bit}"
        else:
            level = "$&trim_high" if (code >> bit) & 1 else "0"
        lines += [f"alter vtrim{bit} dc = {level}", f"alter @vtrim{bit}[pulse] = [ 0 {level} {TRIM_PULSE} ]"]
    return lines

SEARCH_SWEEP = "dec 50 10k 200meg"
PICK_FILE = "pick.raw"


def search_control(codes=CODES, sweep=SEARCH_SWEEP):
    """AC sweeps of the differential output, one file per trim code."""
    lines = []
    for code in codes:
        lines += [
            *trim_control(code),
            f"ac {sweep}",
            "let zdiff = v(outp) - v(outn)",
            f"wrdata search_code{code}.txt zdiff",
            "",
        ]
    return "\n".join(lines)


def pick_control(target=TARGET_HZ):
    """Set the circuit to the code nearest target that meas.trim picks from the search files.

    ngspice cannot read a number from a text file, so the pick is written as a
    one-point rawfile and loaded. When the pick fails, trim_code stays -1 in the
    last AC plot and ngspice quits before the analysis.
    """
    return "\n".join([
        "let trim_code = -1",
        f"shell {sys.executable} {ROOT}/benches/common.py pick {target:g}",
        f"load {PICK_FILE}",
        "if trim_code < 0",
        "  echo Error: no trim code was picked",
        "  quit",
        "end",
        "set analysis_code = $&trim_code",
        *trim_control(),
        "echo analysis_code = $analysis_code",
    ])


def read_response(path):
    table = read_table(path)
    if "frequency" not in table or "zdiff" not in table or not np.iscomplexobj(table["zdiff"]):
        raise SimulationError(f"{path}: expected frequency and a complex zdiff")
    return np.real(table["frequency"]), table["zdiff"]


def search(folder, codes=CODES, target=TARGET_HZ):
    """Return the best code, its error in percent and every code's -3 dB frequency."""
    folder = Path(folder)
    cutoffs = {code: f3db(*read_response(folder / f"search_code{code}.txt")) for code in codes}
    code, error = best_code(cutoffs, codes, target)
    return code, error, cutoffs


def analysis_code(log):
    """The code that ngspice set for the analysis after the search, from its log."""
    found = re.findall(r"^analysis_code = (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise SimulationError("the log does not name exactly one analysis code")
    return int(found[0])


def check_operating_point(log):
    # A failed operating point falls back to a transient one without an error, and
    # that can leave a CMFB loop in a wrong state, so it fails the run here.
    if re.search(r"transient op started", log, re.I):
        raise SimulationError("an operating point did not converge and fell back to a transient one")


def searched_code(env, log):
    """Best code of the search, checked against the code that the analysis used."""
    check_operating_point(log)
    code, error, cutoffs = search(env["dir"], target=env["target_hz"])
    used = analysis_code(log)
    if used != code:
        raise SimulationError(f"the analysis ran at code {used}, the search picked {code}")
    return code, error, cutoffs


def _write_pick(folder, target):
    (folder / PICK_FILE).unlink(missing_ok=True)
    code, _, _ = search(folder, target=target)
    (folder / PICK_FILE).write_text("\n".join([
        "Title: trim pick",
        "Date: none",
        "Plotname: pick",
        "Flags: real",
        "No. Variables: 1",
        "No. Points: 1",
        "Variables:",
        "\t0\ttrim_code\tnotype",
        "Values:",
        f" 0\t{code}",
        "",
    ]))


# FIGURES

def report(figures):
    """Print name = value lines, and only once every figure is a finite number."""
    for name, value in figures:
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not a finite number: {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(measure, equal_pins=False, chain=False):
    """Run a bench's measure(env) and print its figures; --range 16 selects the 16 MHz range.

    equal_pins lets the bench take --range-pins, and chain lets it take --top.
    """
    try:
        report(measure(environment(equal_pins=equal_pins, chain=chain)))
    except SimulationError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "pick" or not re.fullmatch(r"[0-9.e+]+", sys.argv[2]):
        sys.exit(f"usage: {sys.argv[0]} pick TARGET_HZ")
    try:
        _write_pick(Path.cwd(), float(sys.argv[2]))
    except SimulationError as error:
        print(f"Error: trim pick failed: {error}", file=sys.stderr)
        sys.exit(1)

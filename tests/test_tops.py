import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from common import TOPS, bench_options, cell_file, fixture, netlist  # noqa: E402


def nodeset(bench):
    line = next(line for line in bench.splitlines() if line.startswith(".nodeset "))
    return re.findall(r"v\(([^)]+)\)", line)


# TOP OPTION

def test_top_option():
    assert bench_options(["--top", "aaf4"], chain=True)[4] == "aaf4"
    assert bench_options(["--range", "16"], chain=True)[4] == "biquad"
    with pytest.raises(SystemExit):
        bench_options(["--top", "aaf4"])  # a bench that does not run the chain
    with pytest.raises(SystemExit):
        bench_options(["--top", "aaf2"], chain=True)


# DESCRIPTIONS AGAINST THE CELLS

@pytest.mark.parametrize("name", sorted(TOPS))
def test_description_matches_the_cells(name):
    top = TOPS[name]
    for cell in (*top.leaves, *top.levels):
        assert re.search(rf"^\.subckt {cell} ", (ROOT / "cells" / f"{cell}.spice").read_text(), re.M)
    ports = (ROOT / "cells" / f"{top.cell}.spice").read_text().splitlines()[0].split()[2:]
    assert top.instance().split()[1:-1] == ports
    text = (ROOT / "cells" / f"{top.cell}.spice").read_text()
    for section in top.sections:
        if section.instance:
            assert re.search(rf"^{section.instance} .* {section.cell}$", text, re.M)


def test_chain_nets():
    a, b = TOPS["aaf4"].sections
    assert a.record == ("v(xdut.xa.v1p)", "v(xdut.xa.v1n)", "v(xdut.aoutp)", "v(xdut.aoutn)")
    assert b.nets == ("xdut.binp", "xdut.binn", "xdut.xb.v1p", "xdut.xb.v1n", "xdut.xb.yp", "xdut.xb.yn",
                      "outp", "outn")
    assert TOPS["biquad"].nets == ("inp", "inn", "outp", "outn", "xdut.v1p", "xdut.v1n", "xdut.yp", "xdut.yn")


# FIXTURE AND NETLIST

def test_chain_fixture():
    bench = fixture(top="aaf4")
    lines = bench.splitlines()
    assert "Xdut inp inn outp outn trim0 trim1 trim2 range range_b pd pd_b ibias_a ibias_b vdd vss aaf4" in lines
    assert {"Ibias_a vdd ibias_a dc 20u", "Ibias_b vdd ibias_b dc 20u"} <= set(lines)
    assert not any(line.startswith("Ibias ") for line in lines)
    nets = nodeset(bench)
    assert len(nets) == len(set(nets)) == 16
    assert {"xdut.xa.v1p", "xdut.aoutn", "xdut.binp", "xdut.xb.yn", "outp"} <= set(nets)


def test_chain_netlist_reads_every_level_once(tmp_path):
    given = tmp_path / "given.spice"
    given.write_text(".subckt ota a b\n.ends\n.subckt rin ap an bp bn vss\n.ends\n")
    env = {"header": "header.spice", "netlist": str(given), "top": "aaf4", "dir": tmp_path}
    included = [line.split()[1] for line in netlist(env).splitlines()]
    names = [Path(path).stem for path in included[2:]]
    assert names == ["c1bank", "c2bank", "bias", "clamp", "rnet_a", "rnet_b", "core", "biquad_a", "biquad_b", "aaf4"]


def test_chain_copy_without_the_clamp(tmp_path):
    env = {"without_clamp": True, "dir": tmp_path, "top": "aaf4"}
    assert cell_file(env, "biquad_b") == ROOT / "cells" / "biquad_b.spice"
    copy = cell_file(env, "biquad_a")
    assert copy.parent == tmp_path
    assert " clamp\n" not in copy.read_text()


# START-UP RAMP

def test_startup_ramps_both_references():
    import startup

    lines = startup.ramped(fixture(top="aaf4"), "aaf4").splitlines()
    for pin in ("ibias_a", "ibias_b"):
        assert f"{pin.capitalize()} vdd {pin} pwl(0 {{(20u)*powered}} {{tramp}} {{20u}})" in lines

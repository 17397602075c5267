"""Transistors of a SPICE subcircuit, found by the nets on their pins."""
import re
from dataclasses import dataclass

from meas.spice import SimulationError

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    line: int  # index in the subcircuit body

    @property
    def ends(self):
        """Drain and source as a set, because extraction may list them either way round."""
        return {self.drain, self.source}

    @property
    def shorted(self):
        """A dummy with its drain and source on one net."""
        return self.drain == self.source


def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    """Indices of the .subckt NAME line and of its .ends."""
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{name}\s", line + " ", re.I)), None)
    if start is None:
        raise SimulationError(f"no .subckt {name} in the netlist")
    end = next((k for k in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise SimulationError(f".subckt {name} has no .ends")
    return start, end


def transistors(body):
    """Every kit MOS in a subcircuit body, with lower-case names and nets."""
    # An extracted netlist renumbers and splits devices, so callers match nets, never names.
    devices = []
    for k, line in enumerate(body):
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][0] not in "XxMm":
            continue
        if not MOS_MODEL.match(tokens[5]):
            continue
        name, drain, gate, source, bulk = (token.lower() for token in tokens[:5])
        devices.append(Mos(name, drain, gate, source, bulk, tokens[5].lower(), k))
    return devices


def subckt_transistors(text, name):
    """Transistors of .subckt NAME in a netlist text."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, name)
    devices = transistors(lines[start + 1:end])
    if not devices:
        raise SimulationError(f".subckt {name} holds no kit transistor")
    return devices

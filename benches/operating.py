import re
import sys
from pathlib import Path

from common import SimulationError, chosen_top, environment, fixture, run

from meas.netlist import subckt_transistors

PARAMETERS = ["id", "vgs", "vds", "vdsat", "vth"]
OTAS = ("xota1", "xota2")  # in each section's core

# Tails and pairs must hold saturation with this margin at every corner. They are
# found by their nets, because the extracted OTA renames and splits its devices.
TAILS = {"tail", "ctail"}
PAIR_GATES = {"inp", "inn", "cms", "vcm"}

# Power-down switches work in triode or off, so they are left out of the saturation count.
SWITCH_GATES = {"pd", "pd_b"}


def critical(device):
    if "vdd" in device.ends and device.ends & TAILS:
        return True
    return bool(device.ends & TAILS) and device.gate in PAIR_GATES


# ngspice's show table cuts a device's name to 21 characters, too few to tell the devices of
# a core's OTAs apart, so every parameter is printed under the device's whole name.
PRINTED = re.compile(r"^@m\.(\S+)\[(\w+)\] = (\S+)\s*$", re.M)


def instance(path, device):
    """Name of the kit's MOS inside a transistor of the OTA at path."""
    return f"{path}{device.name}.m{device.model}"


def print_control(paths, devices):
    return "\n".join("print " + " ".join(f"@m.{instance(path, device)}[{parameter}]" for parameter in PARAMETERS)
                     for path in paths for device in devices)


def parse_print(text):
    """Return {instance: {parameter: value}} from the print lines."""
    devices = {}
    for name, parameter, value in PRINTED.findall(text):
        devices.setdefault(name, {})[parameter] = float(value)
    return devices


def ota_paths(top):
    """Instance path of every OTA in the testbench, with the label that the table gives it."""
    paths = {}
    for section in top.sections:
        for ota in OTAS:
            paths[f"{section.core}{ota}."] = f"{section.path[len('xdut.'):]}{ota}"
    return paths


def main():
    env = environment(chain=True)
    paths = ota_paths(chosen_top(env))
    transistors = {device.name: device for device in subckt_transistors(Path(env["netlist"]).read_text(), "ota")}
    active = {name: device for name, device in transistors.items()
              if not device.shorted and device.gate not in SWITCH_GATES}
    if not any(critical(device) for device in active.values()):
        raise SimulationError("no tail or pair found by its nets in the ota")

    control = "op\n" + print_control(paths, active.values())
    log = run(env, "operating", fixture(code=3, range_mhz=env["range_mhz"], top=env["top"]), control)
    devices = parse_print(log)

    # ROWS
    rows = []
    for path, label in paths.items():
        for _, device in sorted(active.items()):
            values = devices.get(instance(path, device), {})
            if set(values) != set(PARAMETERS):
                raise SimulationError(f"{instance(path, device)}: incomplete operating point")
            margin = abs(values["vds"]) - abs(values["vdsat"])
            region = "saturation" if margin > 0 else "triode"
            rows.append((label, device, values, margin, region))

    # TABLE
    table = env["dir"] / "operating.txt"
    with table.open("w") as out:
        out.write("ota      device  drain  gate   source   id_uA   vgs_V   vds_V  vdsat_V  margin_mV  region\n")
        for ota, device, values, margin, region in rows:
            out.write(f"{ota:8s} {device.name:7s} {device.drain:6s} {device.gate:6s} {device.source:6s} "
                      f"{values['id']*1e6:7.1f} {values['vgs']:7.3f} {values['vds']:7.3f} {values['vdsat']:8.3f} "
                      f"{margin*1e3:9.0f}  {region}\n")
    sys.stderr.write(table.read_text())

    margins = [margin for _, device, _, margin, _ in rows if critical(device)]
    print(f"critical_margin_mv = {min(margins)*1e3:.1f}")
    print(f"triode_devices = {sum(1 for row in rows if row[4] == 'triode')}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"operating: {error}")

import sys
from pathlib import Path

from common import SimulationError, environment, fixture, run

from meas.netlist import subckt_transistors

PARAMETERS = ["id", "vgs", "vds", "vdsat", "vth"]
OTAS = ("xota1", "xota2")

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


def parse_show(text):
    """Return {device: {parameter: value}} from ngspice's 'show' tables."""
    devices = {}
    names = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
            continue
        if names and fields[0] in PARAMETERS and len(fields) == len(names) + 1:
            for name, value in zip(names, fields[1:]):
                devices.setdefault(name, {})[fields[0]] = float(value)
    return devices


def main():
    env = environment()
    transistors = {device.name: device for device in subckt_transistors(Path(env["netlist"]).read_text(), "ota")}
    active = {name: device for name, device in transistors.items()
              if not device.shorted and device.gate not in SWITCH_GATES}
    if not any(critical(device) for device in active.values()):
        raise SimulationError("no tail or pair found by its nets in the ota")

    control = "op\nshow m : " + " ".join(PARAMETERS)
    log = run(env, "operating", fixture(code=3, range_mhz=env["range_mhz"]), control)
    devices = parse_show(log)

    # ROWS
    rows = []
    for name, values in sorted(devices.items()):
        parts = name.split(".")
        if len(parts) < 4 or parts[2] not in OTAS:
            continue
        if parts[3] not in transistors:
            raise SimulationError(f"{name} is not a transistor of the ota netlist")
        if parts[3] not in active:
            continue
        if set(values) != set(PARAMETERS):
            raise SimulationError(f"{name}: incomplete operating point")
        margin = abs(values["vds"]) - abs(values["vdsat"])
        region = "saturation" if margin > 0 else "triode"
        rows.append((parts[2], active[parts[3]], values, margin, region))
    if len(rows) != len(OTAS) * len(active):
        raise SimulationError(f"expected {len(OTAS) * len(active)} OTA transistors, found {len(rows)}")

    # TABLE
    table = env["dir"] / "operating.txt"
    with table.open("w") as out:
        out.write("ota    device  drain  gate   source   id_uA   vgs_V   vds_V  vdsat_V  margin_mV  region\n")
        for ota, device, values, margin, region in rows:
            out.write(f"{ota:6s} {device.name:7s} {device.drain:6s} {device.gate:6s} {device.source:6s} "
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

import sys

from common import SimulationError, environment, fixture, run

PARAMETERS = ["id", "vgs", "vds", "vdsat", "vth"]
# Tails and pairs must hold saturation with this margin at every corner.
CRITICAL = ("xmtail", "xmp1", "xmp2", "xmct", "xmc1", "xmc2")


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
    control = "op\nshow m : " + " ".join(PARAMETERS)
    log = run(env, "operating", fixture(code=3), control)
    devices = parse_show(log)

    rows = []
    for name, values in sorted(devices.items()):
        parts = name.split(".")
        if len(parts) < 4 or not parts[2].startswith("xota"):
            continue
        if set(values) != set(PARAMETERS):
            raise SimulationError(f"{name}: incomplete operating point")
        margin = abs(values["vds"]) - abs(values["vdsat"])
        region = "saturation" if margin > 0 else "triode"
        rows.append((parts[2], parts[3], values, margin, region))
    transistors = sum(1 for line in open(env["netlist"]) if "_01v8" in line and line[:1] in "XxMm")
    if not rows or len(rows) != 2 * transistors:
        raise SimulationError(f"expected {2 * transistors} OTA transistors, found {len(rows)}")

    table = env["dir"] / "operating.txt"
    with table.open("w") as out:
        out.write("ota    device   id_uA   vgs_V   vds_V  vdsat_V  margin_mV  region\n")
        for ota, device, values, margin, region in rows:
            out.write(f"{ota:6s} {device:8s} {values['id']*1e6:7.1f} {values['vgs']:7.3f} "
                      f"{values['vds']:7.3f} {values['vdsat']:8.3f} {margin*1e3:9.0f}  {region}\n")
    sys.stderr.write(table.read_text())

    critical = [margin for _, device, _, margin, _ in rows if device in CRITICAL]
    print(f"critical_margin_mv = {min(critical)*1e3:.1f}")
    print(f"triode_devices = {sum(1 for row in rows if row[4] == 'triode')}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"operating: {error}")

"""Smallest VDS over VDSAT of the receiver's transistors, from ngspice's device tables.

The offset bench writes `show m : vgs vds vdsat id` after each operating point. Device names are not used, because
the extraction of a drawn cell renumbers its devices. BSIM4 reports the voltages of a PMOS as positive numbers, so
one margin serves both types. An extraction may name either diffusion the source, so a device that conducts from
its netlist drain to its source reads a negative vds, and its margin is |vds| - vdsat. A diode-connected device is
saturated by construction and is passed over.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from misty_lens.records import RecordError

# The bias start-up's detector device rests in triode by design and its switch is off, and a layout's dummies
# carry no current. Every other device carries 10 uA or more.
LEAST_CURRENT_A = 2e-6
DIODE_V = 5e-3
PARAMETERS = ("vgs", "vds", "vdsat", "id")


def read_devices(path):
    """Devices of one `show` table: a list of dicts with device, model, vds, vdsat, id."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    devices, block = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if "IGFET" in line or line.startswith(" BSIM"):
            block = None
            continue
        key, values = words[0], words[1:]
        if key == "device":
            block = [{"device": name} for name in values]
            devices.extend(block)
            continue
        if block is None or len(values) != len(block):
            raise RecordError(f"{path}:{number}: a row that fits no device table")
        if key == "model":
            for device, value in zip(block, values):
                device["model"] = value
            continue
        if key not in PARAMETERS:
            raise RecordError(f"{path}:{number}: unexpected parameter {key!r}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise RecordError(f"{path}:{number}: {key} is not a row of numbers") from None
        for device, value in zip(block, numbers):
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {key} of {device['device']} is not a number")
            device[key] = value
    if not devices:
        raise RecordError(f"{path} lists no device")
    for device in devices:
        missing = [key for key in ("model",) + PARAMETERS if key not in device]
        if missing:
            raise RecordError(f"{path}: {device['device']} has no {', '.join(missing)}")
    return devices


def tightest(devices):
    """The conducting device with the smallest VDS - VDSAT, and that margin."""
    conducting = [device for device in devices if abs(device["id"]) >= LEAST_CURRENT_A and not diode(device)]
    if not conducting:
        raise RecordError("no device carries current")
    worst = min(conducting, key=margin)
    return worst, margin(worst)


def margin(device):
    return abs(device["vds"]) - device["vdsat"]


def diode(device):
    """Gate on the diffusion that acts as the drain."""
    gate_drain = device["vgs"] - device["vds"] if device["vds"] >= 0 else device["vgs"]
    return abs(gate_drain) <= DIODE_V


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the smallest VDS - VDSAT of the offset bench's device tables.")
    parser.add_argument("tables", nargs="+", help="show tables, as STATE=FILE (for example dark=devices_dark.txt)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    margins = {}
    try:
        for table in arguments.tables:
            state, _, name = table.partition("=")
            if not state or not name:
                raise RecordError(f"{table!r} is not STATE=FILE")
            device, margin = tightest(read_devices(Path(arguments.folder) / name))
            margins[state] = margin
            print(f"tightest {state}: {device['device']} ({device['model']}) vds {device['vds']:.4f} V, vdsat {device['vdsat']:.4f} V")
    except RecordError as error:
        print(f"headroom void: {error}", file=sys.stderr)
        return 1
    for state, margin in margins.items():
        print(f"headroom_{state}_v = {margin:.6g}")
    print(f"headroom_v = {min(margins.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

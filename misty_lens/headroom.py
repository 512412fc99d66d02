"""Smallest VDS over VDSAT of the receiver's transistors, from ngspice's device tables.

The offset bench writes `show m : vgs vds vbs vdsat id` after each operating point. Device names are not used,
because the extraction of a drawn cell renumbers its devices. BSIM4 reports the voltages of a PMOS as positive
numbers, so one margin serves both types. An extraction may name either diffusion the source, so a device that
conducts from its netlist drain to its source reads a negative vds, and its margin is |vds| - vdsat. A
diode-connected device is saturated by construction and is passed over.

A switch (the power-down switch atop a reference string, a channel's steering switch) conducts in triode on
purpose. It is told apart by its voltages alone: its gate sits on the rail that turns it on and it has only a few
millivolts across it. Its drop is reported apart from the margins.

The loss-of-signal flag's comparators and logic switch by design, so a settled comparator has a device in triode
that carries its tail. Those devices sit in subcircuits of their own, named on the command line (--pass-over, a
part of the device's path such as xlos.xq); they are counted and passed over. This names instances, not devices,
and holds while the flag's cell is a schematic.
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
PARAMETERS = ("vgs", "vds", "vbs", "vdsat", "id")

# A switch's gate lies within RAIL_V of the rail that turns it on, with at most SWITCH_DROP_V across it.
RAIL_V = 0.05
SWITCH_DROP_V = 0.05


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


def conducting(devices):
    return [device for device in devices if abs(device["id"]) >= LEAST_CURRENT_A and not diode(device)]


def passed_over(device, patterns):
    return any(pattern in device["device"] for pattern in patterns)


def tightest(devices, vdd, patterns=()):
    """The conducting device with the smallest VDS - VDSAT, and that margin; switches and the devices under the
    passed-over instances are left out."""
    judged = [device for device in conducting(devices) if not switch(device, vdd) and not passed_over(device, patterns)]
    if not judged:
        raise RecordError("no device carries current")
    worst = min(judged, key=margin)
    return worst, margin(worst)


def switches(devices, vdd):
    """The conducting devices that are switched on."""
    return [device for device in conducting(devices) if switch(device, vdd)]


def margin(device):
    return abs(device["vds"]) - device["vdsat"]


def switch(device, vdd):
    """Gate on the far rail, source on its own rail or a string's end, a few millivolts across it.

    vbs is the source's distance from the body's rail with the sign of a reverse bias for both types, so vgs - vbs is
    the gate's distance from that rail.
    """
    gate_from_rail = device["vgs"] - device["vbs"]
    return abs(gate_from_rail - vdd) <= RAIL_V and abs(device["vds"]) <= SWITCH_DROP_V


def diode(device):
    """Gate on the diffusion that acts as the drain."""
    gate_drain = device["vgs"] - device["vds"] if device["vds"] >= 0 else device["vgs"]
    return abs(gate_drain) <= DIODE_V


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the smallest VDS - VDSAT of the offset bench's device tables.")
    parser.add_argument("tables", nargs="+", help="show tables, as STATE=FILE (for example dark=devices_dark.txt)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None, help="supply, V (default: $SIGNOFF_VDD)")
    parser.add_argument("--pass-over", action="append", default=[], metavar="PATH",
                        help="part of a device path whose devices switch by design and are not judged (repeatable)")
    arguments = parser.parse_args(argv)
    margins, drops = {}, {}
    try:
        vdd = arguments.vdd
        if vdd is None:
            if not os.environ.get("SIGNOFF_VDD"):
                raise RecordError("no supply given (--vdd or SIGNOFF_VDD)")
            vdd = float(os.environ["SIGNOFF_VDD"])
        for table in arguments.tables:
            state, _, name = table.partition("=")
            if not state or not name:
                raise RecordError(f"{table!r} is not STATE=FILE")
            devices = read_devices(Path(arguments.folder) / name)
            device, margin = tightest(devices, vdd, arguments.pass_over)
            if arguments.pass_over:
                skipped = [each for each in devices if passed_over(each, arguments.pass_over)]
                if not skipped:
                    raise RecordError(f"no device lies under {', '.join(arguments.pass_over)}")
                print(f"passed over {state}: {len(skipped)} devices under {', '.join(arguments.pass_over)}")
            margins[state] = margin
            drops[state] = max((abs(each["vds"]) for each in switches(devices, vdd)), default=0.0)
            print(f"tightest {state}: {device['device']} ({device['model']}) vds {device['vds']:.4f} V, vdsat {device['vdsat']:.4f} V")
            print(f"switches {state}: {len(switches(devices, vdd))}")
    except (RecordError, ValueError) as error:
        print(f"headroom void: {error}", file=sys.stderr)
        return 1
    for state, margin in margins.items():
        print(f"headroom_{state}_v = {margin:.6g}")
    print(f"headroom_v = {min(margins.values()):.6g}")
    for state, drop in drops.items():
        print(f"switch_drop_{state}_mv = {drop * 1e3:.6g}")
    print(f"switch_drop_mv = {max(drops.values()) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

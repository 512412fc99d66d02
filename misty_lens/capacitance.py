"""Wiring capacitance of the extracted TIA: mismatch of each input and output pair in percent."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from misty_lens.records import RecordError, print_figures

PAIRS = {"input_cap_mismatch_pct": ("INP", "INN"), "output_cap_mismatch_pct": ("OUTP", "OUTN")}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise RecordError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def net_totals(text):
    """Sum every capacitor on each net; names are compared in upper case, as in SPICE."""
    totals = defaultdict(float)
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise RecordError(f"capacitor line {line.strip()!r} is cut short")
        value = farads(fields[3])
        for node in fields[1:3]:
            totals[node.upper()] += value
        count += 1
    if count == 0:
        raise RecordError("the netlist holds no capacitor")
    return totals


def mismatch_pct(totals, first, second):
    if totals.get(first, 0.0) <= 0 or totals.get(second, 0.0) <= 0:
        raise RecordError(f"no capacitance on {first} or {second}")
    a, b = totals[first], totals[second]
    return 200.0 * abs(a - b) / (a + b)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the capacitance mismatch of INP/INN and OUTP/OUTN.")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)

    def figures():
        if not arguments.netlist or not Path(arguments.netlist).is_file():
            raise RecordError(f"netlist {arguments.netlist!r} is missing")
        totals = net_totals(Path(arguments.netlist).read_text(errors="replace"))
        return {name: mismatch_pct(totals, *pair) for name, pair in PAIRS.items()}

    return print_figures("capacitance", figures)


if __name__ == "__main__":
    sys.exit(main())

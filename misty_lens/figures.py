"""Figures that a bench's post script takes from its log."""

import argparse
import os
import sys
from pathlib import Path

from misty_lens.records import RecordError, logged_value, read_log


def worst(values, higher_is_worse=True):
    """The worst of several readings of one figure; every reading must be a number."""
    values = [float(value) for value in values]
    if not values or any(value != value for value in values):
        raise RecordError("a reading is missing or not a number")
    return max(values) if higher_is_worse else min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the worst of several logged readings under one name.")
    parser.add_argument("name", help="the figure to print")
    parser.add_argument("readings", nargs="+", help="names of the readings in run.log")
    parser.add_argument("--lowest", action="store_true", help="the lowest reading is the worst")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    log = Path(arguments.folder) / "run.log"
    try:
        text = read_log(log)
        value = worst([logged_value(text, name) for name in arguments.readings], not arguments.lowest)
    except RecordError as error:
        print(f"{arguments.name} void: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""CPU minutes from the children's line of the shell's `times` (user and system, as 1m2.345s 0m0.120s)."""

import re
import sys

from misty_lens.records import RecordError

TIME = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


def minutes(line):
    words = line.split()
    if len(words) != 2:
        raise RecordError(f"{line.strip()!r} is not a line of user and system time")
    total = 0.0
    for word in words:
        match = TIME.match(word)
        if not match:
            raise RecordError(f"{word!r} is not a time as 1m2.345s")
        total += int(match.group(1)) + float(match.group(2)) / 60
    return total


def main():
    try:
        print(f"{minutes(sys.stdin.read()):.1f}")
    except RecordError as error:
        print(f"cpu_minutes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

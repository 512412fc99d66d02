"""Magic's extraction of a drawn cell with its parallel transistor fingers merged, for the long benches.

Magic writes every finger of a transistor as an instance of its own, and the dummies at the ends of each strip as
transistors with all four terminals on one net. The TIA's extraction holds about 150 of them where its schematic
holds about 20, and ngspice spends its time in the transistor models, so every bench on the extraction ran about
three times as slowly as on the schematic. Fingers that share their four nets, model and length become one
instance with their widths, finger counts, junction areas and perimeters added, as LVS merges them. Dummies whose
terminals are all one net carry nothing and are dropped. Every other line, the wiring capacitance among them, is
kept as Magic wrote it.
"""

import argparse
import sys
from pathlib import Path

from misty_lens.records import RecordError

GEOMETRY = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise RecordError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit transistor instance, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or "__nfet" not in words[5] and "__pfet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise RecordError(f"{words[0]}: {word!r} is not KEY=VALUE")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise RecordError(f"{words[0]}: {key} = {value!r} is not a number") from None
    missing = [key for key in ("w", "l") + GEOMETRY if key not in parameters]
    if missing:
        raise RecordError(f"{words[0]} has no {', '.join(missing)}")
    return words[0], *words[1:6], parameters


def merged(text):
    """The netlist with parallel fingers merged and shorted dummies dropped; (text, instances before, after)."""
    lines = logical_lines(text)
    opening = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(opening) != 1:
        raise RecordError(f"the netlist holds {len(opening)} subcircuits, not one")

    kept, groups, count = [], {}, 0
    for line in lines:
        found = transistor(line)
        if found is None:
            kept.append(line)
            continue
        count += 1
        name, drain, gate, source, bulk, model, parameters = found
        if drain == gate == source == bulk:
            continue

        # drain and source are interchangeable, so a finger drawn the other way round joins its partners
        if drain > source:
            drain, source = source, drain
            parameters = {**parameters, "ad": parameters["as"], "as": parameters["ad"], "pd": parameters["ps"], "ps": parameters["pd"]}
        key = (drain, gate, source, bulk, model, parameters["l"])
        group = groups.setdefault(key, {"name": name, "w": 0.0, "nf": 0, **{each: 0.0 for each in GEOMETRY}})
        group["w"] += parameters["w"]
        group["nf"] += int(parameters.get("nf", 1))
        for each in GEOMETRY:
            group[each] += parameters[each]

    devices = []
    for (drain, gate, source, bulk, model, length), group in groups.items():
        geometry = " ".join(f"{each}={group[each]:.6g}" for each in GEOMETRY)
        devices.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length:.6g} nf={group['nf']} {geometry}")
    start = next(number for number, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    return "\n".join(kept[:start] + devices + kept[start:]) + "\n", count, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel transistor fingers of an extracted cell.")
    parser.add_argument("extracted", help="Magic's extracted netlist, as signoff extract writes it")
    parser.add_argument("merged", help="the netlist to write")
    arguments = parser.parse_args(argv)
    try:
        source = Path(arguments.extracted)
        if not source.is_file():
            raise RecordError(f"{source} is missing")
        text, before, after = merged(source.read_text())
        if after == 0:
            raise RecordError(f"{source} holds no transistor")
    except RecordError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    Path(arguments.merged).write_text(f"* {source.name} with its parallel fingers merged by misty_lens/extraction.py\n" + text)
    print(f"{source}: {before} transistor instances, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())

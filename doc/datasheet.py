"""Writes doc/datasheet.md from doc/datasheet_template.md and the records of the last sign-off run."""

import argparse
import csv
import json
import re
import statistics
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from misty_lens.records import RecordError, logged_value

CONFIGS = {"misty_lens": "signoff/misty_lens.toml", "tia": "signoff/tia.toml", "array": "signoff/array.toml"}
LOCKED = {
    "misty_lens": "signoff/misty_lens.limits.toml",
    "tia": "signoff/tia.limits.toml",
    "array": "signoff/array.limits.toml",
}
RECEIVER = ["misty_lens", "tia"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIGNOFF = Path("build/signoff")
EYE_LONG = Path("build/eye_long/spec")
PENDING = Path("signoff/pending")

PARAMETERS = [
    ("rt", "transimpedance to the sense point (la3 output)", "kOhm", 1e-3),
    ("gd", "driver gain", "V/V", 1.0),
    ("f1", "first pole", "MHz", 1e-6),
    ("f2", "second pole", "MHz", 1e-6),
    ("flf", "offset loop pole", "MHz", 1e-6),
    ("vs_sat", "la3 limited swing, differential", "V", 1.0),
    ("vo_sat", "driver limited swing into 100 fF, differential", "V", 1.0),
    ("ztia", "TIA transimpedance (limiter input)", "kOhm", 1e-3),
    ("ioff", "input offset", "fA", 1e15),
    ("inoise", "input noise density", "pA/rtHz", 1e12),
    ("gsup", "supply conductance into the input", "nS", 1e9),
    ("csup", "supply capacitance into the input", "fF", 1e15),
    ("idd", "supply current", "mA", 1e3),
]


def rows_of(config):
    """Every row of a configuration: the locked file's are the specification's, the rest are the project's."""
    locked = tomllib.loads(Path(LOCKED[config]).read_text())
    own = tomllib.loads(Path(CONFIGS[config]).read_text())
    rows = []
    for origin, table in (("specification", locked), ("project", own)):
        for spec in table.get("spec", []):
            rows.append({**spec, "origin": origin, "config": config})
    return rows


def values_of(config):
    path = SIGNOFF / config / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing: run make check first")
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except ValueError:
                raise RecordError(f"{path}: {entry['row']} at {entry['where']} reads {entry['value']!r}") from None
            found.setdefault(entry["row"], []).append((entry["where"], value, entry["netlist"]))
    return found


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}" if value == round(value) else f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.2f}".rstrip("0").rstrip(".")
    if magnitude >= 1e-3:
        return f"{value:.3g}"
    return f"{value:.2g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f"at least {number(row['min'])}"
    if "max" in row:
        return f"at most {number(row['max'])}"
    return "reported"


def status(row, readings, pending):
    key = f"{row['config']}:spec:{row['name']}"
    if not readings:
        return "not run"
    values = [value for _, value, _ in readings]
    met = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in values)
    if row.get("stretch"):
        if "min" not in row and "max" not in row:
            return "reported"
        return "stretch, met" if met else "stretch, not met"
    if met:
        return "met"
    return "pending" if key in pending else "not met"


def typical(readings):
    at_tt = [value for where, value, _ in readings if re.split(r"[ ,]", where)[0] == "tt"]
    if not at_tt:
        return None
    return statistics.median(at_tt)


def drawn(config):
    """Whether a configuration simulates a drawn block from its extraction."""
    table = tomllib.loads(Path(CONFIGS[config]).read_text())
    return bool(table.get("library", {}).get("layout")) or any(cell.get("layout") for cell in table.get("cell", []))


def source(row):
    if row["figure"].split(".")[0] in ("model", "model_compare"):
        return "model"
    return "extracted" if drawn(row["config"]) else "schematic"


def rows_table(pending, configs):
    lines = [
        "| Row | Origin | Limit | Min | Typ (tt) | Max | Unit | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for config in configs:
        found = values_of(config)
        for row in rows_of(config):
            readings = found.get(row["name"], [])
            values = [value for _, value, _ in readings]
            middle = typical(readings)
            cells = [
                f"{row['about']} (`{row['name']}`)",
                row["origin"],
                limit_text(row),
                number(min(values)) if values else "none",
                number(middle) if middle is not None else "not run at tt",
                number(max(values)) if values else "none",
                row.get("unit", "") or "",
                source(row),
                status(row, readings, pending),
            ]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_folder(corner, bench="model"):
    return SIGNOFF / "misty_lens" / "spec" / bench / corner


def model_parameters():
    table = {}
    for corner in CORNERS:
        path = model_folder(corner) / "parameters.json"
        if not path.is_file():
            raise RecordError(f"{path} is missing")
        table[corner] = json.loads(path.read_text())
    lines = ["| Parameter | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, meaning, unit, scale in PARAMETERS:
        cells = [number(table[corner][name] * scale) for corner in CORNERS]
        lines.append(f"| {name}, {meaning} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def logged(folder, name):
    for log in ("command.log", "post.log", "run.log"):
        path = folder / log
        if path.is_file():
            return logged_value(path.read_text(errors="replace"), name)
    raise RecordError(f"{folder} holds no log")


def model_comparison():
    transistor = values_of("misty_lens")
    acquired = dict((where, value) for where, value, _ in transistor.get("acquisition_time", []))
    tau = dict((where, value) for where, value, _ in transistor.get("loop_time_constant", []))
    long_eye = {}
    long_values = EYE_LONG / "values.csv"
    if not long_values.is_file():
        raise RecordError(f"{long_values} is missing: run make eye-long first")
    with long_values.open() as handle:
        for entry in csv.DictReader(handle):
            long_eye[(entry["row"], entry["where"])] = float(entry["value"])
    lines = [
        "| Figure | Corner | Model | Transistors | Transistor run |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        folder = model_folder(corner)
        lines.append(f"| -3 dB bandwidth (MHz) | {corner} | {number(logged(folder, 'model_bw_mhz'))} | "
                     f"{number(logged(folder, 'transistor_bw_mhz'))} | model bench, TIA extracted |")
    for corner in CORNERS:
        folder = model_folder(corner, "model_compare")
        lines.append(f"| PRBS15 eye width over the eye-long bits (UI) | {corner} | "
                     f"{number(logged(folder, 'long_eye_width_ui'))} | "
                     f"{number(long_eye[('eye_width_long', corner)])} | make eye-long, TIA extracted |")
        lines.append(f"| PRBS15 crossing skew over the eye-long bits (UI) | {corner} | "
                     f"{number(logged(folder, 'long_crossing_skew_ui'))} | "
                     f"{number(long_eye[('pulse_width_distortion_long', corner)])} | make eye-long, TIA extracted |")
        lines.append(f"| Loop wander over the eye-long bits (uA p-p) | {corner} | "
                     f"{number(logged(folder, 'long_loop_wander_ua'))} | "
                     f"{number(long_eye[('loop_wander_long', corner)])} | make eye-long, TIA extracted |")
    for corner in CORNERS:
        folder = model_folder(corner, "model_compare")
        lines.append(f"| Acquisition after the light step (us) | {corner} | {number(logged(folder, 'acquire_us'))} | "
                     f"{number(acquired[corner])} | acquire bench, TIA extracted |")
    for corner in CORNERS:
        folder = model_folder(corner, "model_compare")
        lines.append(f"| Loop time constant under data after the step (us) | {corner} | "
                     f"{number(logged(folder, 'loop_tau_us'))} | {number(tau[corner])} | acquire bench, TIA extracted |")
    return "\n".join(lines)


def pending_list():
    keys = set()
    lines = []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        keys.add(key)
        lines.append(f"| {key} | {reason.strip()} |")
    table = "| Item | Reason |\n|---|---|\n" + "\n".join(lines) if lines else "Nothing is pending."
    return keys, table


def run_stamp(config="misty_lens"):
    report = SIGNOFF / config / "report.json"
    if not report.is_file():
        raise RecordError(f"{report} is missing: run make check first")
    verdict = json.loads(report.read_text()).get("verdict", "unknown")
    when = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"the sign-off run of {when} (`make check`, verdict of {CONFIGS[config]}: {verdict})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from its template and the last sign-off run.")
    parser.add_argument("--template", type=Path, default=Path("doc/datasheet_template.md"))
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.md"))
    arguments = parser.parse_args(argv)
    try:
        pending, pending_table = pending_list()
        fields = {
            "RUN": run_stamp(),
            "ROWS": rows_table(pending, RECEIVER),
            "ARRAY_RUN": run_stamp("array"),
            "ARRAY_ROWS": rows_table(pending, ["array"]),
            "MODEL_PARAMETERS": model_parameters(),
            "MODEL_COMPARISON": model_comparison(),
            "PENDING": pending_table,
        }
    except (RecordError, KeyError, OSError) as error:
        print(f"datasheet not written: {error}", file=sys.stderr)
        return 1
    text = arguments.template.read_text()
    missing = set(re.findall(r"@@(\w+)@@", text)) - set(fields)
    if missing:
        print(f"datasheet not written: the template asks for {', '.join(sorted(missing))}", file=sys.stderr)
        return 1
    for name, value in fields.items():
        text = text.replace(f"@@{name}@@", value)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

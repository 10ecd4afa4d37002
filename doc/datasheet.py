#!/usr/bin/env python3
"""Records a sign-off run's spec tables and writes doc/datasheet.md from one recorded run."""

import argparse
import csv
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = Path("signoff") / "omega.toml"
PENDING = Path("signoff") / "pending"
README = Path("README.md")
TARGET = Path("doc") / "datasheet.md"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RUN_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.+-]*")
MODEL_ABOUT = re.compile(r"\((?:[^()]*,\s*)?model\)\s*$", re.IGNORECASE)

DESIGN = (
    "omega-inject-clock is a SKY130 clock multiplier for a DRAM PHY. It multiplies a 70 to 100 MHz reference (REF) "
    "by 8 and drives the CK and CK_B clocks at 560 to 800 MHz, for -40 to 125 °C on 1.8 V ±5%; the loop does not yet "
    "lock at every corner (pending rows below). The oscillator is "
    "a three-stage inverter ring on a regulated rail, and every rising REF edge fires a short NMOS injection pulse "
    "across its first stage, which pulls the ring's phase onto the reference. A charge-pump loop compares the "
    "divided ring clock with REF and trims the rail until the ring's own frequency is 8 × REF. The divided clock is "
    "taken where the injector's two nodes cross and the PFD's REF edge passes replicas of the gates on the way, so "
    "in lock the ring's own edge falls on the injection instant and the injection does almost no work. A "
    "thermometer band code sets the ring's range, and the logic steps it when the control voltage reaches a "
    "window comparator threshold."
)


class DatasheetError(Exception):
    pass


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_configuration(root, path):
    """Rows, benches, corners and drawn cells of a configuration and the file it includes, in file order."""
    main = read_toml(root / path)
    parts = []
    if "include" in main:
        included = read_toml(root / main["include"])
        parts.append(("specification", included))
    parts.append(("own", main))

    rows, benches, corners, cells = {}, {}, [], {}
    for origin, part in parts:
        corners += part.get("corner", [])
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            cells[cell["name"]] = cell
        for entry in part.get("spec", []):
            if entry["name"] in rows:
                raise DatasheetError(f"{path}: row {entry['name']} is written twice")
            rows[entry["name"]] = dict(entry, origin=origin)
    library = main.get("library", {})
    return {"name": Path(path).stem, "rows": rows, "benches": benches, "corners": corners, "cells": cells,
            "library": library}


def limit_words(row):
    """The limit as signoff writes it in table.md, and as the datasheet writes it."""
    low, high = row.get("min"), row.get("max")
    signoff = ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", low), ("most", high)) if bar is not None)
    if low is not None and high is not None:
        words = f"{number(low)} to {number(high)}"
    elif low is not None:
        words = f"at least {number(low)}"
    elif high is not None:
        words = f"at most {number(high)}"
    else:
        words = "no limit"
    return signoff or "no limit", words


def read_pending(path, configuration):
    """Reasons of the pending list's rows NAME:spec:ROW of this configuration."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    reasons = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == configuration and parts[1] == "spec":
            reasons[parts[2].split("/")[0]] = reason.strip()
    return reasons


def first_sentence(text):
    return re.split(r"(?<=\.)\s+(?=[A-Z(])", text.strip(), maxsplit=1)[0]


def read_ports(path):
    """The rows of the README's Ports table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    section = re.search(r"^## Ports\s*\n(.*?)(?=^#|\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise DatasheetError(f"{path} has no Ports section")
    table = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(table) < 3:
        raise DatasheetError(f"{path}: the Ports section holds no table")
    return [cells(line) for line in table]


# run files

def cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] or parts[-1]:
        raise DatasheetError(f"not a table line: {line!r}")
    return [part.strip().replace(r"\|", "|") for part in parts[1:-1]]


def read_values(path):
    """Values of every row, as (where, value, unit, netlist) in file order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    if not text.endswith("\n"):
        raise DatasheetError(f"{path} is truncated (its last line has no end)")
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")
    values = {}
    for line_number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}, line {line_number}: {len(fields)} fields where {len(VALUE_COLUMNS)} belong")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {line_number}: {value!r} is not a number") from None
        if not math.isfinite(value) or not row or not where or not netlist:
            raise DatasheetError(f"{path}, line {line_number}: incomplete value line")
        values.setdefault(row, []).append((where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_table(path):
    """Lines of signoff's table.md by their Row text."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) < 2 or cells(lines[0]) != TABLE_COLUMNS or not re.fullmatch(r"(\|-+)+\|", lines[1]):
        raise DatasheetError(f"{path} does not start with signoff's table header")
    table = {}
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: {len(found)} cells where {len(TABLE_COLUMNS)} belong: {line!r}")
        entry = dict(zip(TABLE_COLUMNS, found))
        if entry["Row"] in table:
            raise DatasheetError(f"{path}: row {entry['Row']!r} appears twice")
        table[entry["Row"]] = entry
    if not table:
        raise DatasheetError(f"{path} holds no rows")
    return table


def parse_where(text):
    """Corner, mismatch sample and parameters of a values.csv place such as 'ss_hot sample 3 freq=5.6e8'."""
    words = text.split()
    corner, sample, parameters = words[0], None, {}
    index = 1
    while index < len(words):
        if words[index] == "sample" and index + 1 < len(words):
            sample = int(words[index + 1])
            index += 2
            continue
        key, equals, value = words[index].partition("=")
        if not equals:
            raise DatasheetError(f"cannot read the place {text!r}")
        parameters[key] = float(value)
        index += 1
    return corner, sample, parameters


# rows of the datasheet

def number(value):
    text = f"{value:.5g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.3e}"
    return text


def spread(numbers):
    low, high = min(numbers), max(numbers)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def parameter_words(key, value):
    if key in ("freq", "fref"):
        return f"{key} = {value / 1e6:g} MHz"
    if key == "temp":
        return f"{key} = {value:g} °C"
    if key == "vdd":
        return f"{key} = {value:g} V"
    return f"{key} = {value:g}"


def source_of(row, values, configuration):
    """Model, schematic or extracted layout, from the row's bench and about text and the netlist column."""
    bench = row.get("figure", "").rpartition(".")[0]
    if bench == "model" or MODEL_ABOUT.search(row.get("about", "")):
        return "model"
    cells_of_bench = configuration["benches"].get(bench, {}).get("cell", [])
    if isinstance(cells_of_bench, str):
        cells_of_bench = [cells_of_bench]
    drawn = any(configuration["cells"].get(cell, {}).get("layout") or configuration["cells"].get(cell, {})
                .get("parasitics") for cell in cells_of_bench) or configuration["library"].get("parasitics")
    names = []
    for netlist in dict.fromkeys(netlist for _, _, _, netlist in values):
        if netlist == "schematic":
            names.append("schematic")
        elif netlist == "layout" or (netlist == "configured" and drawn):
            names.append("extracted layout")
        elif netlist == "configured":
            names.append("configured netlist")
        else:
            raise DatasheetError(f"row {row['name']}: unknown netlist {netlist!r}")
    return " and ".join(names)


def measured_row(row, values, status, corners, configuration):
    places = [(parse_where(where), value) for where, value, _, _ in values]
    unknown = sorted({corner for (corner, _, _), _ in places} - set(corners))
    if unknown:
        raise DatasheetError(f"row {row['name']}: corner {unknown[0]} is not in the configuration")
    used = [corner for corner in corners if any(place[0] == corner for place, _ in places)]
    conditions = [", ".join(used)]
    parameters = {}
    for (_, _, found), _ in places:
        for key, value in found.items():
            parameters.setdefault(key, set()).add(value)
    conditions += [", ".join(parameter_words(key, value) for value in sorted(found))
                   for key, found in parameters.items()]
    samples = {sample for (_, sample, _), _ in places if sample is not None}
    if samples:
        conditions.append(f"{len(samples)} mismatch samples")

    numbers = [value for _, value in places]
    typical = [value for (corner, sample, _), value in places if corner == "tt" and sample is None]
    typical = typical or [value for (corner, _, _), value in places if corner == "tt"]

    words = status.removesuffix(" (stretch)")
    state = {"met": "met", "missed": "unmet", "measured": "measured"}.get(words.split(" ")[0])
    if state is None:
        raise DatasheetError(f"row {row['name']}: unknown status {status!r}")
    return {
        "conditions": "; ".join(conditions),
        "min": number(min(numbers)),
        "typ": spread(typical) if typical else "",
        "max": number(max(numbers)),
        "state": state + " (stretch)" * bool(row.get("stretch")),
        "source": source_of(row, values, configuration),
    }


def check_agreement(name, row, values, entry):
    signoff_limit, _ = limit_words(row)
    if entry["Limit"] != signoff_limit:
        raise DatasheetError(f"row {name}: the run was judged against {entry['Limit']!r}, the configuration says "
                             f"{signoff_limit!r}")
    numbers = [value for _, value, _, _ in values]
    if entry["Least"] != f"{min(numbers):.5g}" or entry["Greatest"] != f"{max(numbers):.5g}":
        raise DatasheetError(f"row {name}: values.csv spans {min(numbers):.5g} to {max(numbers):.5g} where table.md "
                             f"gives {entry['Least']} to {entry['Greatest']}, so one of them is cut short")
    units = {unit for _, _, unit, _ in values}
    if units != {row.get("unit", "")}:
        raise DatasheetError(f"row {name}: unit {sorted(units)} in values.csv, {row.get('unit', '')!r} configured")


def collect(run, root=ROOT, configuration_path=CONFIGURATION, pending_path=PENDING):
    """Every configured row with its figures from the recorded run, or why it has none."""
    configuration = read_configuration(root, configuration_path)
    values = read_values(run / "values.csv")
    table = read_table(run / "table.md")
    pending = read_pending(root / pending_path, configuration["name"])
    rows = configuration["rows"]

    by_text = {}
    for name, row in rows.items():
        text = row.get("about") or name
        if text in by_text:
            raise DatasheetError(f"rows {by_text[text]} and {name} share the text {text!r}")
        by_text[text] = name
    for text in table:
        if text not in by_text:
            raise DatasheetError(f"table.md row {text!r} is not a configured row")
    in_table = {by_text[text]: entry for text, entry in table.items()}
    for name in values:
        if name not in rows:
            raise DatasheetError(f"values.csv row {name} is not a configured row")
        if name not in in_table:
            raise DatasheetError(f"row {name} is in values.csv but not in table.md")
    for name, entry in in_table.items():
        if name not in values and entry["Status"].removesuffix(" (stretch)") != "not measured":
            raise DatasheetError(f"row {name} is {entry['Status']} in table.md but has no values in values.csv")

    corners = [corner["name"] for corner in configuration["corners"]]
    measured, missing = [], []
    for name, row in rows.items():
        _, limit = limit_words(row)
        common = {"name": name, "about": row.get("about", ""), "limit": limit, "unit": row.get("unit", ""),
                  "bench": row.get("figure", "").rpartition(".")[0],
                  "pending": first_sentence(pending[name]) if name in pending else ""}
        if name in values:
            check_agreement(name, row, values[name], in_table[name])
            measured.append(common | measured_row(row, values[name], in_table[name]["Status"], corners,
                                                  configuration))
        else:
            common["note"] = "its bench ran and gave no figure" if name in in_table else ""
            missing.append(common)
    return configuration, measured, missing


# writing

def read_run_line(run):
    try:
        line = (run / "run.txt").read_text().strip()
    except OSError as error:
        raise DatasheetError(f"{run / 'run.txt'}: cannot read ({error.strerror})") from error
    name, separator, command = line.partition(": ")
    if not separator or not RUN_NAME.fullmatch(name) or not command:
        raise DatasheetError(f"{run / 'run.txt'} does not read 'NAME: COMMAND'")
    return name, command


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows]
    return lines


def describe(about, name):
    text = re.sub(r"\s*\([^()]*\)\s*$", "", about) if about else ""
    return f"{text} (`{name}`)" if text else f"`{name}`"


def render(run, root=ROOT, configuration_path=CONFIGURATION, pending_path=PENDING, readme=README):
    name, command = read_run_line(run)
    configuration, measured, missing = collect(run, root, configuration_path, pending_path)
    ports = read_ports(root / readme)
    folder = run.relative_to(root) if run.is_relative_to(root) else run

    lines = [
        f"<!-- Generated by doc/datasheet.py from {folder}. Do not edit by hand. -->",
        "# omega-inject-clock datasheet",
        "",
        f"This file is generated by `doc/datasheet.py` from the recorded run in `{folder}` and must not be edited "
        f"by hand. To change it, record another run and write it again with `make datasheet RUN=NAME`.",
        "",
        DESIGN,
        "",
        "## Pins",
        "",
        *table_lines(ports[0], ports[2:]),
        "",
        "## Corners",
        "",
        "Every figure is judged at the corners below, with the limits of the specification and of the design "
        "review's own rows.",
        "",
    ]
    corner_rows = []
    for corner in configuration["corners"]:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}"
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    lines += table_lines(["Corner", "Process", "VDD (V)", "Temperature (°C)", "Resistors and capacitors"],
                         corner_rows)

    unmet = [row for row in measured if row["state"] == "unmet"]
    lines += [
        "",
        "## Characteristics",
        "",
        f"The figures come from the run {name}, made by `{command}`. Min and max are taken over every corner, "
        "mismatch sample and condition at which the row was run, and typ is the value at tt (where the bench prints "
        "two values, such as CK and CK_B, both are given). The source is the netlist that the run simulated, or "
        "model where the row is read from the behavioural model, which the model bench fits at each corner to the "
        "blocks' schematics. The loop rows are those of the ring core's schematic: with the ring core's drawn layout "
        "in the loop, the reference spur fails at every corner and the loop does not lock at ss_hot at 100 MHz "
        "(pending list, extracted_core).",
        "",
        f"The run measured {len(measured)} rows, and {len(unmet)} of them {'is' if len(unmet) == 1 else 'are'} unmet.",
        "",
    ]
    body = []
    for row in measured:
        state = row["state"] + ", pending" * bool(row["pending"])
        body.append([describe(row["about"], row["name"]), row["conditions"], row["min"], row["typ"], row["max"],
                     row["limit"], row["unit"], state, row["source"]])
    lines += table_lines(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Status", "Source"], body)

    waiting = [row for row in measured if row["pending"]]
    if waiting:
        lines += ["", "## Pending rows", "",
                  "These measured rows are on the pending list, for the reason that it gives first.", ""]
        lines += [f"- `{row['name']}`: {row['pending']}" for row in waiting]

    if missing:
        lines += ["", "## Not measured in this run", "",
                  "The rows below are not measured in this run, mostly because their bench was not part of it. "
                  "Where a row is on the pending list, the first sentence of its reason is given.", ""]
        body = []
        for row in missing:
            note = "; ".join(part for part in (row["note"], row["pending"] and f"pending: {row['pending']}") if part)
            body.append([describe(row["about"], row["name"]), row["limit"], row["unit"], row["bench"], note])
        lines += table_lines(["Parameter", "Limit", "Unit", "Bench", "Note"], body)
    return "\n".join(lines) + "\n"


def record(source, name, command, root=ROOT):
    if not RUN_NAME.fullmatch(name):
        raise DatasheetError(f"{name!r} is not a run name (letters, digits and _ . + -)")
    if "\n" in command or not command.strip():
        raise DatasheetError("the command must be one line")
    values, table = source / "spec" / "values.csv", source / "spec" / "table.md"
    read_values(values)
    read_table(table)
    target = root / "doc" / "runs" / name
    target.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(values, target / "values.csv")
    shutil.copyfile(table, target / "table.md")
    (target / "run.txt").write_text(f"{name}: {command.strip()}\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record a run's spec tables, or write the datasheet from one.")
    steps = parser.add_subparsers(dest="step", required=True)
    recording = steps.add_parser("record", help="copy a run folder's spec/values.csv and spec/table.md")
    recording.add_argument("source", type=Path, help="the run folder (holding spec/)")
    recording.add_argument("name", help="name of the recorded run, under doc/runs/")
    recording.add_argument("--command", required=True, help="the command that made the run")
    writing = steps.add_parser("write", help="write the datasheet from a recorded run")
    writing.add_argument("run", type=Path, help="the recorded run folder, doc/runs/NAME")
    writing.add_argument("--output", type=Path, default=ROOT / TARGET)
    writing.add_argument("--root", type=Path, default=ROOT, help="the project holding signoff/ and README.md")
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "record":
            print(record(arguments.source, arguments.name, arguments.command))
        else:
            text = render(arguments.run.resolve(), arguments.root.resolve())
            arguments.output.write_text(text)
            print(arguments.output)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()

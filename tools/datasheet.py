#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet.py  datasheet of the stage from its runs
# ------------------------------------------------------------------
import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_plots  # noqa: E402
from datasheet_plots import DatasheetError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCHES  = {"model"}
LOGIC_BENCHES  = {"logic", "flow"}
CFFC_HEADING   = "### Effect of the clock-feedthrough compensation"
CFFC_HEADER    = ["Gain", "With the kick (ns)", "Plates static (ns)"]
PINS_HEADING   = "## 4 Pins"
PINS_HEADER    = ["Pin", "Direction", "Function"]
CROSSINGS_NAME = "noasettle-pga crossing results"



# ---------------------------------------------------------------- configuration

def read_config(path, root=ROOT):
    """A sign-off configuration with its included files merged in."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}")
    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        part = read_config(os.path.join(root, include), root)
        for key, value in part.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            elif isinstance(value, dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


def spec_rows(config, path):
    rows = config.get("spec", [])
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    for row in rows:
        if "statistic" in row:
            raise DatasheetError(f"{path}: row {row['name']} has a statistic, which the datasheet does not judge")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
    return rows


def drawn_cells(config):
    """Cells that the configuration simulates from their layout."""
    library = config.get("library", {})
    drawn = set(library.get("cells", [])) if "layout" in library else set()
    drawn |= {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    return drawn


def thd_record(config):
    """Record arguments that the thd bench's post script is given."""
    bench = next((bench for bench in config.get("bench", []) if bench.get("name") == "thd"), None)
    if bench is None or "post" not in bench:
        raise DatasheetError("the configuration has no thd bench with a post script")
    record = {}
    for name, kind in (("t0", float), ("period", float), ("samples", int), ("cycles", int)):
        match = re.search(rf"--{name}\s+(\S+)", bench["post"])
        if not match:
            raise DatasheetError(f"thd post script has no --{name}")
        record[name] = kind(match.group(1))
    return record


# ---------------------------------------------------------------- values

def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no values file")
    values = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_COLUMNS}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
            entry = dict(zip(VALUES_COLUMNS, fields))
            if not entry["row"] or not entry["where"]:
                raise DatasheetError(f"{path}:{number}: empty row name or point")
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number")
            if not math.isfinite(entry["value"]):
                raise DatasheetError(f"{path}:{number}: value {entry['value']} is not finite")
            values.append(entry)
    return values


def margin(row, value):
    """Distance to the nearer limit, positive when the value meets it."""
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    return min(distances)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def tidy_point(where):
    return re.sub(r"=(-?\d+)\.0\b", r"=\1", where)


def source_of(row, extracted, library):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    if not extracted:
        return "schematic"
    words = "extracted " + ", ".join(sorted(extracted))
    if set(library) - set(extracted):
        words += ", other cells schematic"
    return words


def judge(rows, values, extracted, library, path="values"):
    """One line of the table for each row of the specification."""
    names = {row["name"] for row in rows}
    for entry in values:
        if entry["row"] not in names:
            raise DatasheetError(f"{path}: row {entry['row']} is not in the specification")

    judged = []
    for row in rows:
        unit = row.get("unit", "")
        points = [entry for entry in values if entry["row"] == row["name"]]
        for entry in points:
            if entry["unit"] != unit:
                raise DatasheetError(
                    f"{path}: row {row['name']} has unit {entry['unit']!r}, the specification {unit!r}")
        line = {
            "name":    row["name"],
            "about":   row.get("about", row["name"]),
            "limit":   limit_text(row),
            "unit":    unit,
            "stretch": bool(row.get("stretch", False)),
            "source":  source_of(row, extracted, library),
            "figure":  row["figure"],
            "points":  len(points),
            "worst":   None,
            "where":   "",
            "margin":  None,
        }
        if points:
            worst = min(points, key=lambda entry: margin(row, entry["value"]))
            line["worst"] = worst["value"]
            line["where"] = tidy_point(worst["where"])
            line["margin"] = margin(row, worst["value"])
            line["status"] = "met" if line["margin"] >= 0 else "missed"
        else:
            line["status"] = "not measured"
        if line["stretch"]:
            line["status"] += " (stretch)"
        judged.append(line)
    return judged


# ---------------------------------------------------------------- runs

def git_commit(folder):
    try:
        result = subprocess.run(["git", "-C", folder, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    commit = result.stdout.strip()
    changes = subprocess.run(["git", "-C", folder, "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    if changes.stdout.strip():
        commit += " with uncommitted changes"
    return commit


def extracted_cells(run):
    cells = os.path.join(run, "cells")
    if not os.path.isdir(cells):
        return set()
    return {name for name in os.listdir(cells)
            if os.path.isfile(os.path.join(cells, name, "flat.spice"))}


def read_verdict(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no sign-off report")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r'"verdict"\s*:\s*"([A-Z]+)"', text)
    if not match:
        raise DatasheetError(f"{path}: no verdict")
    return match.group(1)


def judge_run(run, config_path=None, root=ROOT):
    """The judged rows of one sign-off run folder, and what names the run."""
    run = os.path.normpath(run)
    if not os.path.isdir(run):
        raise DatasheetError(f"{run}: no such run folder")
    name = os.path.basename(run)
    config_path = config_path or os.path.join(root, "signoff", f"{name}.toml")
    config = read_config(config_path, root)
    rows = spec_rows(config, config_path)

    drawn = drawn_cells(config)
    extracted = extracted_cells(run)
    if extracted != drawn:
        raise DatasheetError(
            f"{run}: the run extracted {sorted(extracted) or 'no cell'}, "
            f"its configuration draws {sorted(drawn) or 'no cell'}")

    values_path = os.path.join(run, "spec", "values.csv")
    values = read_values(values_path)
    library = config.get("library", {}).get("cells", [])
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(values_path), datetime.timezone.utc)
    return {
        "name":       name,
        "config":     os.path.relpath(config_path, root),
        "folder":     run,
        "commit":     git_commit(run),
        "date":       stamp.strftime("%Y-%m-%d %H:%M UTC"),
        "verdict":    read_verdict(run),
        "corners":    config.get("corner", []),
        "labels":     sorted({entry["netlist"] for entry in values}),
        "extracted":  sorted(extracted),
        "rows":       judge(rows, values, extracted, library, values_path),
    }


# ---------------------------------------------------------------- tables

def formatted(value, digits=5):
    return "" if value is None else f"{value:.{digits}g}"


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return text


def spec_table(judged):
    header = ["Row", "Parameter", "Limit", "Worst", "Unit", "Where", "Margin", "Points", "Source", "Status"]
    lines = []
    for line in judged:
        margin_text = "" if line["margin"] is None else f"{line['margin']:+.4g}"
        lines.append([f"`{line['name']}`", line["about"], line["limit"], formatted(line["worst"]),
                      line["unit"], line["where"], margin_text, line["points"],
                      line["source"], line["status"]])
    return markdown_table(header, lines)


def read_markdown_table(lines, start, header, path):
    """The first table at or after line start, which must have this header."""
    index = start
    while index < len(lines) and not lines[index].startswith("|"):
        index += 1
    if index + 1 >= len(lines):
        raise DatasheetError(f"{path}: no table after line {start + 1}")
    cells = [cell.strip() for cell in lines[index].strip().strip("|").split("|")]
    if cells != header:
        raise DatasheetError(f"{path}:{index + 1}: table header {cells}, expected {header}")
    if not set(lines[index + 1].strip()) <= set("|-: "):
        raise DatasheetError(f"{path}:{index + 2}: no table rule")
    rows = []
    for line_number, line in enumerate(lines[index + 2:], index + 3):
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header) or not line.rstrip().endswith("|"):
            raise DatasheetError(f"{path}:{line_number}: unparsed table line: {line}")
        rows.append(cells)
    if not rows:
        raise DatasheetError(f"{path}:{index + 1}: table has no rows")
    return rows


def section_start(lines, heading, path):
    if heading not in lines:
        raise DatasheetError(f"{path}: no section '{heading}'")
    return lines.index(heading)


def read_readme(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")

    pins = read_markdown_table(lines, section_start(lines, PINS_HEADING, path), PINS_HEADER, path)

    start = section_start(lines, CFFC_HEADING, path)
    cffc = []
    for gain, kick, static in read_markdown_table(lines, start, CFFC_HEADER, path):
        try:
            cffc.append((int(gain), float(kick), float(static)))
        except ValueError:
            raise DatasheetError(f"{path}: CFFC row {gain} | {kick} | {static} is not numbers")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("#")), len(lines))
    paragraph = " ".join(lines[start:end])
    match = re.search(r"come from (`make cffc` .*? on commit [0-9a-f]{7,40}[^.]*)\.", paragraph)
    if not match:
        raise DatasheetError(f"{path}: the CFFC section names no make cffc run and commit")
    return {"pins": pins, "cffc": cffc, "cffc_run": match.group(1)}


# ---------------------------------------------------------------- crossings

def rst_sections(lines):
    """Titles and bodies of the sections of an RST file underlined with '='."""
    def is_rule(text):
        return bool(text) and set(text) == {"="}

    titles = []
    for index in range(1, len(lines)):
        title, rule = lines[index - 1].strip(), lines[index].strip()
        if is_rule(rule) and title and not is_rule(title) and not title.startswith("..") \
                and len(rule) >= len(title):
            titles.append((title, index - 1))
    bodies = []
    for position, (title, line) in enumerate(titles):
        end = titles[position + 1][1] if position + 1 < len(titles) else len(lines)
        if position + 1 < len(titles) and is_rule(lines[end - 1].strip()):
            end -= 1
        bodies.append((title, lines[line + 2:end]))
    return bodies


def rst_list_tables(body, path):
    """(paragraph before, rows) of each list-table, rows as lists of cells."""
    tables = []
    index = 0
    while index < len(body):
        if body[index].strip() != ".. list-table::":
            index += 1
            continue
        before = []
        back = index - 1
        while back >= 0 and not body[back].strip():
            back -= 1
        while back >= 0 and body[back].strip() and not body[back].startswith(" "):
            before.insert(0, body[back].strip())
            back -= 1
        index += 1
        rows = []
        while index < len(body) and (not body[index].strip() or body[index].startswith(" ")):
            text = body[index].strip()
            if text.startswith("* - "):
                rows.append([text[4:].strip()])
            elif text.startswith("- "):
                if not rows:
                    raise DatasheetError(f"{path}: list-table cell before its first row: {text}")
                rows[-1].append(text[2:].strip())
            elif text and not text.startswith(":"):
                raise DatasheetError(f"{path}: unparsed list-table line: {text}")
            index += 1
        if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
            raise DatasheetError(f"{path}: a list-table with ragged or missing rows")
        tables.append((" ".join(before), rows))
    return tables


def read_crossings(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    sections = dict(rst_sections(lines))
    if CROSSINGS_NAME not in sections:
        raise DatasheetError(f"{path}: not the crossing results")
    points = next((body for title, body in sections.items() if title.endswith("Points and benches")), None)
    results = next((body for title, body in sections.items() if title.endswith("Results")), None)
    if points is None or results is None:
        raise DatasheetError(f"{path}: no 'Points and benches' or 'Results' section")
    point_tables = rst_list_tables(points, path)
    result_tables = rst_list_tables(results, path)
    if len(point_tables) != 1 or not result_tables:
        raise DatasheetError(f"{path}: expected one table of points and at least one of results")
    run = re.search(r"on commit ([0-9a-f]{7,40}) \((\d{4}-\d{2}-\d{2})\)", " ".join(results))
    if not run:
        raise DatasheetError(f"{path}: the results name no commit and date")
    return {"points": point_tables[0][1], "results": result_tables,
            "commit": run.group(1), "date": run.group(2)}


def rst_to_markdown(text):
    return re.sub(r"``([^`]+)``", r"`\1`", text)


# ---------------------------------------------------------------- layout

def layout_size(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no layout log")
    with open(path) as handle:
        match = re.search(r"^ota_core: ([0-9.]+) x ([0-9.]+) um$", handle.read(), re.M)
    if not match:
        raise DatasheetError(f"{path}: no 'ota_core: W x H um' line")
    return float(match.group(1)), float(match.group(2))


# ---------------------------------------------------------------- document

RUN_TITLES = {"noasettle": "Whole stage", "ota_core": "OTA core alone"}

SOURCES = [
    ("extracted ota_core, other cells schematic",
     "Testbench of the whole stage with ota_core simulated from its layout extraction "
     "(capacitance only) and the other four cells from their schematics"),
    ("extracted ota_core", "ota_core alone, simulated from its layout extraction (capacitance only)"),
    ("model", "The real-number model of the stage"),
    ("logic", "Logic simulation of the sequencer, or the sequencer through the OpenROAD flow"),
]

DESCRIPTION = (
    "noasettle-pga is a fully differential switched-capacitor programmable-gain stage, "
    "built as a SKY130 hard macro for the multiplexed electrode front end of a wearable ECG "
    "and bio-impedance chip, where it drives the chip's 12-bit SAR ADC. Each side samples the "
    "input on 2 pF in phase 1. In phase 2 a part of that array, chosen by the gain pins, is "
    "flipped around a folded-cascode OTA, which gives gains of 1, 2, 4 and 8. At the start of "
    "amplify, MOS capacitors driven from the phase clocks kick the OTA's tail and sink bias "
    "lines (clock-feedthrough compensation), which shortens settling. The output settles to "
    "0.05% 80 ns into amplify at a 5 MHz clock, except at slow_hot, and the first samples "
    "after a wake or a gain change can miss that limit (section 4.1 and the pending list). "
    "A SystemVerilog sequencer clocked by p1 "
    "registers the gain code, powers the stage down between bursts and wakes it in a fixed "
    "number of cycles, after which it raises ready.")


# What a row's figure is, where the row's words alone would claim more.
# Each note is printed below the table of a run that holds the row.
ROW_NOTES = {
    "wake_error": (
        "The `wake_error` figure is the first sample after ready against the end of its own "
        "amplify phase. Against the settled output of the held input, which the row names, the "
        "first sample after ready misses 0.05% at every corner when pd is released soon after "
        "power-on with the vcm pin uncharged, and at slow when it is released 0.4 us after the "
        "supply comes up with the pin's load already at avdd/2. No bench of the project makes "
        "that comparison. The misses come from runs on commit cdfcb1e that held the first "
        "sample against an amplify phase nine cycles later with the same input."),
    "ota_gain": (
        "The OTA's DC gain is taken in amplify, with the tail and sink lines held at their "
        "amplify-phase levels and the output common mode at the CMFB's balance."),
}


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def figure_caption(figure, text):
    return f"*Figure {figure}. {text}*"


def corner_table(corners):
    lines = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner['res']}, cap {corner['cap']}"
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return markdown_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                          lines)


def conditions_table(corners):
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    lines = [
        ["Supply (avdd, dvdd)", f"{min(supplies):g} to {max(supplies):g} V"],
        ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        ["Phase clocks (p1, p1d, p2, p2d)", "5 MHz, non-overlapping, 200 ps edges"],
        ["Source impedance", "1 kOhm in series with each input"],
        ["Load", "1 pF per side (the ADC)"],
        ["Reference current (iref)", "10 uA"],
        ["Input common mode", "vcm +- 0.1 V"],
    ]
    return markdown_table(["Parameter", "Value"], lines)


def shown_path(path, root=ROOT):
    """PATH as the project names it: relative to this checkout, or to the
    checkout that holds it. A folder in no checkout is refused, so no
    machine's path reaches the datasheet."""
    path = os.path.abspath(path)
    relative = os.path.relpath(path, root)
    if not relative.startswith(".."):
        return relative
    try:
        top = subprocess.run(["git", "-C", path, "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{path}: outside this checkout and in no other")
    return os.path.relpath(path, top)


def run_section(section, run, root=ROOT):
    title = RUN_TITLES.get(run["name"], run["name"])
    commit = run["commit"] or "not in a git checkout"
    text = [f"### 4.{section} {title}", "",
            f"The rows of `{run['config']}` are given below. They come from `signoff run "
            f"{run['config']}` in {shown_path(run['folder'], root)}, whose values file is dated "
            f"{run['date']}. The checkout that holds that folder was at commit {commit} when this "
            f"datasheet was generated, and the run's verdict was SIGNOFF {run['verdict']}.", ""]
    text += spec_table(run["rows"])
    text.append("")

    missing = [line["name"] for line in run["rows"] if line["worst"] is None]
    missed = [line for line in run["rows"] if line["margin"] is not None and line["margin"] < 0]
    notes = []
    if missing:
        names = ", ".join(f"`{name}`" for name in missing)
        notes.append(f"The run's values file holds no figure for {len(missing)} "
                     f"{'row' if len(missing) == 1 else 'rows'}, which {'is' if len(missing) == 1 else 'are'} "
                     f"not measured here: {names}.")
        benches = sorted({line["figure"].split(".")[0] for line in run["rows"] if line["worst"] is None})
        absent = [bench for bench in benches if not os.path.isdir(os.path.join(run["folder"], "spec", bench))]
        if absent:
            notes.append(f"The run holds no folder of the {'bench' if len(absent) == 1 else 'benches'} "
                         f"{listed(absent)}.")
    for line in missed:
        kind = "a stretch row, which gates nothing" if line["stretch"] else "a binding row"
        notes.append(f"`{line['name']}` misses its limit by {-line['margin']:.4g} {line['unit']} "
                     f"at {line['where']} ({kind}).")
    if not missing and not missed:
        notes.append("Every row is measured and meets its limit.")
    if run["extracted"] and "schematic" in run["labels"]:
        notes.append(f"The values file labels the simulated figures 'schematic', as sign-off does for a "
                     f"configuration of kind models. The run's cell folder holds the extraction of "
                     f"{listed(run['extracted'])} that its benches simulated.")
    text += [" ".join(notes), ""]
    for line in run["rows"]:
        if line["name"] in ROW_NOTES:
            text += [ROW_NOTES[line["name"]], ""]
    return text


def document(context):
    runs = context["runs"]
    corners = runs[0]["corners"]
    text = [f"<!-- written by tools/datasheet.py (make datasheet) on commit {context['commit']}; "
            "do not edit -->", "",
            "# noasettle-pga datasheet", "",
            "## 1 General description", "", DESCRIPTION, "",
            "## 2 Pins", "",
            "The macro's pins are listed in the table below. The sequencer runs on dvdd, and every "
            "analog block on avdd.", ""]
    text += markdown_table(PINS_HEADER, context["readme"]["pins"])

    text += ["", "## 3 Operating conditions", "",
             "The stage is specified under the conditions in the table below.", ""]
    text += conditions_table(corners)
    text += ["", "Every row of the specification is judged at the corners below, unless the row "
             "names fewer.", ""]
    text += corner_table(corners)

    text += ["", "## 4 Electrical characteristics", "",
             "Each row of the specification is given with the worst figure over the points that its "
             "sign-off run simulated, the corner and point where it was found, and its margin to the "
             "limit, which is positive when the limit is met. The figures are read from each run's "
             "values file and from nothing else. The source of each figure is one of those below.", ""]
    text += markdown_table(["Source", "Meaning"], SOURCES)
    text.append("")
    for section, run in enumerate(runs, 1):
        text += run_section(section, run, context["root"])

    text += ["## 5 Clock-feedthrough compensation", "",
             "The next table gives the time from the start of a 500 ns amplify phase until each "
             "output stays within 0.05% of its own final value, for the stage as built and for a "
             "copy whose kick plates are held at their sampling levels. These are reported "
             f"figures, not rows of the specification. They come from {context['readme']['cffc_run']}, "
             "as the noasettle-pga README gives them in section 2 (Effect of the clock-feedthrough "
             "compensation).", ""]
    lines = [[gain, f"{kick:g}", f"{static:g}", f"{100 * (static - kick) / static:.0f}"]
             for gain, kick, static in context["readme"]["cffc"]]
    text += markdown_table(["Gain", "With the kick (ns)", "Plates static (ns)", "Shorter by (%)"], lines)

    crossings = context["crossings"]
    text += ["", "## 6 Crossing points", "",
             "`make crossings` runs each block's shortest bench at points between the locked "
             "corners, outside CI. The points are listed below, from the noasettle-pga crossing "
             "results, section 1.", ""]
    text += markdown_table(crossings["points"][0], crossings["points"][1:])
    text += ["", "The results below are taken from section 2 of the same document.", ""]
    for before, rows in crossings["results"]:
        if before:
            text += [rst_to_markdown(before), ""]
        text += markdown_table(rows[0], rows[1:])
        text.append("")

    text += context["plots"]
    return "\n".join(text).rstrip("\n") + "\n"


# ---------------------------------------------------------------- main

def plots_section(data, figures, out, layout, commit, root=ROOT):
    folder = shown_path(data["folder"], root)
    here = os.path.dirname(os.path.abspath(out))
    link = os.path.relpath(os.path.abspath(figures), here)
    picture = os.path.join(root, "doc", "ota_core_layout.png")
    if not os.path.isfile(picture):
        raise DatasheetError(f"{picture}: no layout picture")
    text = ["## 7 Typical performance", "",
            "The plots below come from runs of `signoff sim` that `make datasheet` makes at the "
            f"typical corner (tt, 1.8 V, 27 C) on commit {commit}, one run folder each under "
            f"{folder}. They are not rows of the specification.", "",
            "### 7.1 Settling", "",
            f"![settling]({link}/settle.png)", "",
            figure_caption(1, "Differential output (left) and its error against the final value (right) "
                           "in the judged amplify phase, for a 0.8 V differential step at each gain. "
                           f"Bench plot_settle (the settle bench's stage and timing), typical corner, "
                           f"{data['settle_cells']}, run folder {folder}/settle. The dotted line is "
                           f"{data['sample_ns']:g} ns into amplify."), "",
            "The error at that instant, read from the same waveforms, is given below.", ""]
    lines = [[gain, f"{final:.4f}", f"{error:.3g}"] for gain, (error, final) in data["errors"].items()]
    text += markdown_table(["Gain", "Final value (V)", "Error 80 ns into amplify (%)"], lines)

    text += ["", "### 7.2 Distortion", "",
             f"![spectrum]({link}/thd.png)", "",
             figure_caption(2, f"Spectrum of the {len(data['thd_samples'])}-sample record at gain 2, "
                            f"1.0 Vpp differential output, THD {data['thd_dbc']:.1f} dBc and SFDR "
                            f"{data['sfdr_dbc']:.1f} dB. Bench thd, typical corner, "
                            f"{data['thd_cells']}, run folder {folder}/thd."), "",
             "### 7.3 Noise", "",
             f"![noise shares]({link}/noise.png)", "",
             figure_caption(3, "Shares of the output noise power that .noise gives in amplify, by device group, "
                            "at gain 2. "
                            f"The estimate is {data['noise_vin']:.1f} uV input-referred, from "
                            f"{data['noise_ktc']:.1f} uV of sampled kT/C and {data['noise_ota']:.1f} uV "
                            f"from the OTA. Bench noise, typical corner, {data['noise_cells']}, run "
                            f"folder {folder}/noise."), "",
             "The noise run uses the schematics, because the extraction renumbers the OTA's devices "
             "and the groups would then match none of them.", "",
             "### 7.4 Wake", "",
             f"![wake]({link}/wake.png)", "",
             figure_caption(4, "Power-down release, ready and the differential output with a held input "
                            "at gain 2, for both releases of the wake bench's pd pattern. Bench plot_wake "
                            "(the wake bench's stage and sequencer), typical corner, "
                            f"{data['wake_cells']}, run folder {folder}/wake."), "",
             "### 7.5 Layout", "",
             f"![ota_core layout]({os.path.relpath(picture, here)})", "",
             figure_caption(5, f"The drawn OTA core, {layout[0]:g} x {layout[1]:g} um, as `make layout-png` "
                            "pictures the GDS that layout/ota_core.tcl draws."), ""]
    return text


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet from sign-off runs and plot runs.")
    parser.add_argument("runs", nargs="*",
                        default=["build/signoff/noasettle", "build/signoff/ota_core"],
                        help="sign-off run folders, each named after its configuration in signoff/")
    parser.add_argument("--plots", default="build/datasheet", help="folder of the plot runs")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--figures", default="doc/datasheet")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--crossings", default="doc/crossings.rst")
    parser.add_argument("--layout-log", default="build/layout/magic.log")
    parser.add_argument("--tables", action="store_true",
                        help="print the judged rows of the runs and write nothing")
    args = parser.parse_args(argv)

    runs = [judge_run(run) for run in args.runs]
    if args.tables:
        for section, run in enumerate(runs, 1):
            print("\n".join(run_section(section, run)))
        return 0

    commit = git_commit(ROOT) or "not in a git checkout"
    config = read_config(os.path.join(ROOT, "signoff", f"{runs[0]['name']}.toml"))
    data = datasheet_plots.collect(args.plots, thd_record(config), config.get("library", {}).get("cells", []))
    context = {
        "root":      ROOT,
        "commit":    commit,
        "runs":      runs,
        "readme":    read_readme(args.readme),
        "crossings": read_crossings(args.crossings),
    }
    layout = layout_size(args.layout_log)
    sizes = datasheet_plots.draw(data, args.figures)
    context["plots"] = plots_section(data, args.figures, args.out, layout, commit)
    with open(args.out, "w") as handle:
        handle.write(document(context))
    for name, size in sizes.items():
        print(f"datasheet: {os.path.join(args.figures, name)} {size / 1024:.0f} kB")
    print(f"datasheet: {args.out}")
    return 0


def entry(argv):
    try:
        return main(argv)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))

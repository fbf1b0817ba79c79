#!/usr/bin/env python3
"""Datasheet results tables"""

import argparse
import csv
import fnmatch
import glob
import json
import os
import re
import sys
import tomllib

import analog_area

CORNERS = ("tt", "ss", "ff")
POWER_BLOCKS = ("bias", "refbuf", "pfd", "prop", "tdc", "dac", "ico", "restore", "divider", "outbuf")
NO_FIGURE = "no figure"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
KIND = re.compile(r"\(([^()]*)\)\s*$")


class TablesError(ValueError):
    """An input of the tables is missing or cannot be read."""


def read_config(path):
    """(specification rows, project rows) of a configuration and the limits file it includes."""
    if not os.path.exists(path):
        raise TablesError(f"no configuration {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TablesError(f"{path}: {error}") from error
    included = data.get("include", [])
    locked = []
    for name in [included] if isinstance(included, str) else included:
        beside = os.path.join(os.path.dirname(path), os.path.basename(name))
        inner, own = read_config(name if os.path.exists(name) else beside)
        locked += inner + own
    own = data.get("spec", [])
    for row in locked + own:
        if "." not in row.get("figure", "") or "name" not in row:
            raise TablesError(f"a row of {path} has no name or no bench.figure: {row}")
        if "min" not in row and "max" not in row:
            raise TablesError(f"row {row['name']} of {path} has no limit")
    return locked, own


def read_values(path):
    """{row: {corner: [(value, settings)]}} from a values.csv that signoff wrote."""
    if not os.path.exists(path):
        raise TablesError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise TablesError(f"{path} does not start with row,where,value,unit,netlist")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise TablesError(f"{path}:{line}: {len(fields)} fields, not 5")
            words = fields[1].split()
            if not fields[0] or not words:
                raise TablesError(f"{path}:{line}: no row or no place")
            try:
                value = float(fields[2])
            except ValueError as error:
                raise TablesError(f"{path}:{line}: value {fields[2]!r} is not a number") from error
            if value != value or value in (float("inf"), float("-inf")):
                raise TablesError(f"{path}:{line}: value {fields[2]!r} is not finite")
            settings = " ".join(words[1:])
            values.setdefault(fields[0], {}).setdefault(words[0], []).append((value, settings))
    return values


def read_report(path):
    """Verdict and {row: item text} of the spec check in a report.json that signoff wrote."""
    if not os.path.exists(path):
        raise TablesError(f"no report {path}")
    with open(path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise TablesError(f"{path}: {error}") from error
    if not isinstance(report, dict) or report.get("verdict") not in ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"):
        raise TablesError(f"{path} has no verdict")
    items = {}
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        items[item.get("name", "")] = item.get("text", "")
    return report["verdict"], items


def read_pending(path):
    """{key: reason} of the pending list."""
    if not os.path.exists(path):
        raise TablesError(f"no pending list {path}")
    reasons = {}
    with open(path) as handle:
        for text in handle:
            if not text.strip() or text.lstrip().startswith("#"):
                continue
            words = text.split(None, 1)
            if len(words) < 2:
                raise TablesError(f"{path}: row {words[0]} has no reason")
            reasons[words[0]] = words[1].strip()
    return reasons


def read_figures(spec_folder, bench, corner="*"):
    """{name: value} printed by one bench in a sign-off run; {} when the bench did not run there."""
    logs = sorted(glob.glob(os.path.join(spec_folder, bench, corner, "command.log")))
    if not logs:
        return {}
    figures = {}
    with open(logs[0]) as handle:
        for number, text in enumerate(handle, start=1):
            found = FIGURE_LINE.match(text)
            if not found:
                continue
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise TablesError(f"{logs[0]}:{number}: {found.group(2)!r} is not a number") from error
    return figures


def margin(row, value):
    """Distance to the nearer limit; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, pairs):
    return min(pairs, key=lambda pair: margin(row, pair[0]))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "") + (" (stretch)" if row.get("stretch") else "")


def kind(row):
    found = KIND.search(row.get("about", ""))
    return found.group(1) if found else "not stated"


def number(value):
    return f"{value:.5g}"


def cell_text(pairs, row):
    value, settings = worst(row, pairs)
    return number(value) + (f" (at {settings})" if settings else "")


def judge(row, values):
    """(cells by corner, status, best pair) of one row."""
    bound = row.get("corners", list(CORNERS))
    cells, found = {}, []
    for corner in CORNERS:
        pairs = values.get(corner, [])
        if pairs:
            cells[corner] = cell_text(pairs, row)
            found += pairs
        else:
            cells[corner] = NO_FIGURE if corner in bound else ""
    if any(not values.get(corner) for corner in bound):
        status = NO_FIGURE
    else:
        status = "met" if margin(row, worst(row, found)[0]) >= 0 else "missed"
    best = max(found, key=lambda pair: margin(row, pair[0])) if found else None
    return cells, status, best


def results_table(rows, values):
    lines = ["| Row | Limit | tt | ss | ff | Bench | Kind | Status |", "|---|---|---|---|---|---|---|---|"]
    judged = []
    for row in rows:
        cells, status, best = judge(row, values.get(row["name"], {}))
        judged.append((row, status, best))
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells[corner] for corner in CORNERS)
                     + f" | {row['figure'].split('.')[0]} | {kind(row)} | {status} |")
    return lines, judged


def unmet_table(judged, pending, items):
    lines = ["| Row | Best figure | Status | Reason |", "|---|---|---|---|"]
    for row, status, best in judged:
        if status == "met":
            continue
        figure = NO_FIGURE if best is None else number(best[0]) + (f" {row['unit']}" if row.get("unit") else "")
        if row.get("stretch"):
            reason = "stretch row, which gates nothing"
        else:
            keys = sorted((key for key in pending if fnmatch.fnmatchcase(f"lanclk:spec:{row['name']}", key)),
                          key=lambda key: "*" in key)
            reason = pending[keys[0]] if keys else items.get(row["name"]) or "not on the pending list"
        lines.append(f"| {row['name']} | {figure} | {status} | {reason.replace('|', '/')} |")
    return lines if len(lines) > 2 else ["Every row is met."]


def power_table(loop):
    lines = ["| Block | Power at tt (mW) |", "|---|---|"]
    for block in POWER_BLOCKS:
        value = loop.get(f"power_{block}_mw")
        lines.append(f"| {block} | {NO_FIGURE if value is None else number(value)} |")
    for name, label in (("logic_power_mw", "logic (OpenSTA)"), ("power_mw", "total")):
        value = loop.get(name)
        lines.append(f"| {label} | {NO_FIGURE if value is None else number(value)} |")
    return lines


def area_table(flow, netlists):
    lines = ["| Block | Devices or cells | Fins | Area (um2) | Source |", "|---|---|---|---|---|"]
    total = 0.0
    for name, block in analog_area.estimate(netlists):
        lines.append(f"| {name} | {block['devices']} | {block['fins']} | {block['area_um2']:.1f} | estimate |")
        total += block["area_um2"]
    lines.append(f"| analog total | | | {total:.1f} | estimate |")
    area, cells = flow.get("logic_area_um2"), flow.get("logic_cells")
    lines.append(f"| logic | {NO_FIGURE if cells is None else f'{cells:.0f}'} | | "
                 f"{NO_FIGURE if area is None else f'{area:.1f}'} | flow, layout |")
    return lines


def build(config, spec_folder, report, pending, netlists, run, commit, date, values_path=None):
    locked, own = read_config(config)
    values = read_values(values_path or os.path.join(spec_folder, "values.csv"))
    verdict, items = read_report(report)
    reasons = read_pending(pending)
    loop = read_figures(spec_folder, "loop", "tt")
    flow = read_figures(spec_folder, "flow")
    unknown = sorted(set(values) - {row["name"] for row in locked + own})
    if unknown:
        raise TablesError(f"values for rows that the configuration does not hold: {', '.join(unknown)}")

    spec_lines, spec_judged = results_table(locked, values)
    own_lines, own_judged = results_table(own, values)
    out = [
        "<!-- Generated by scripts/datasheet_tables.py (make datasheet) from a sign-off run's values.csv and report.json,",
        "     the limits and circuits/*.sp. Do not edit; run the generator again. -->",
        "",
        "# lanclk results",
        "",
        f"These tables hold the figures of {run} on commit {commit} ({date}), whose verdict was SIGNOFF {verdict}. "
        "Each cell is the worst figure at that corner, with its conditions where they differ from the corner's. "
        f"\"{NO_FIGURE}\" means that the run gave no figure for a row that binds there, and an empty cell means that "
        "the row does not bind at that corner. Kind says whether the row is judged on the model, the schematic or the logic's layout.",
        "",
        "## Specification rows",
        "",
        *spec_lines,
        "",
        "## Project rows",
        "",
        *own_lines,
        "",
        "## Rows not met",
        "",
        "Each row that was missed or gave no figure is listed with its best figure over the corners and the reason "
        "that the pending list gives.",
        "",
        *unmet_table(spec_judged + own_judged, reasons, items),
        "",
        "## Power by block",
        "",
        "Supply power of each block in the transistor loop at tt and 5.0 GHz (loop bench, schematic), with the logic's "
        "OpenSTA power (synthesised logic).",
        "",
        *power_table(loop),
        "",
        "## Area",
        "",
        f"The analog blocks are estimated from their devices in circuits/*.sp at {analog_area.RULE}. "
        "The logic's area is the placed standard-cell area that the flow bench prints (layout).",
        "",
        *area_table(flow, netlists),
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lanclk.toml")
    parser.add_argument("--spec", default="build/signoff/lanclk/spec", help="spec folder of the sign-off run")
    parser.add_argument("--values", help="values.csv (default: in the spec folder)")
    parser.add_argument("--report", default="build/signoff/lanclk/report.json")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--circuits", default="circuits/*.sp")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", default="doc/datasheet_results.md")
    args = parser.parse_args(argv)
    if not args.commit.strip() or not args.date.strip():
        print("datasheet_tables: give the run's commit and date", file=sys.stderr)
        return 1
    netlists = sorted(glob.glob(args.circuits))
    try:
        text = build(args.config, args.spec, args.report, args.pending, netlists, args.run, args.commit, args.date,
                     args.values)
    except (TablesError, analog_area.AreaError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"datasheet_tables: wrote {args.out} from {args.spec}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

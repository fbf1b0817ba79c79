#!/usr/bin/env python3
"""Doubled wire-load table"""

import argparse
import csv
import os
import re
import sys
import tomllib

ROW_LINE = re.compile(r"^row (\w+), (.+?) on the [^:]*: (\S+) .* at (.+)$")


class TableError(ValueError):
    """An input of the table is missing or cannot be read."""


def load_rows(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    if not os.path.exists(config):
        raise TableError(f"no configuration {config}")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    included = data.get("include")
    if included:
        for name in [included] if isinstance(included, str) else included:
            beside = os.path.join(os.path.dirname(config), name)
            rows.extend(load_rows(beside if os.path.exists(beside) else name))
    for spec in data.get("spec", []):
        if "." not in spec.get("figure", ""):
            raise TableError(f"row {spec.get('name')} in {config} has no bench.figure")
        if "min" not in spec and "max" not in spec:
            raise TableError(f"row {spec['name']} in {config} has no limit")
        rows.append(spec)
    return rows


def place(where):
    """Corner and settings of a values.csv place, without the wire setting."""
    words = where.split()
    if not words:
        raise TableError("empty place in values.csv")
    return words[0], " ".join(sorted(word for word in words[1:] if not word.startswith("wire=")))


def read_values(path):
    """{(row, corner, settings): value} from a values.csv that signoff wrote."""
    if not os.path.exists(path):
        raise TableError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise TableError(f"{path} does not start with row,where,value")
        for line, fields in enumerate(reader, start=2):
            if len(fields) < 3:
                raise TableError(f"{path}:{line}: too few fields")
            try:
                value = float(fields[2])
            except ValueError as error:
                raise TableError(f"{path}:{line}: value {fields[2]!r} is not a number") from error
            values[(fields[0],) + place(fields[1])] = value
    return values


def margin(spec, value):
    """Distance to the nearer limit in the row's unit; negative when outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def read_statuses(log):
    """{(row, corner, settings): status} from the row lines of a signoff sim log."""
    statuses = {}
    if not os.path.exists(log):
        return statuses
    with open(log) as handle:
        for text in handle:
            found = ROW_LINE.match(text.strip())
            if found:
                statuses[(found.group(1),) + place(found.group(4))] = found.group(2)
    return statuses


def read_run(folder, bench, corner):
    """Values, statuses and run facts of one wire-2 run; None if it never ran."""
    base = os.path.join(folder, bench, corner)
    if not os.path.exists(base + ".rc"):
        return None
    with open(base + ".rc") as handle:
        text = handle.read().strip()
    if not text.lstrip("-").isdigit():
        raise TableError(f"{base}.rc holds {text!r}, not an exit status")
    run = {"rc": int(text), "commit": "unknown", "cpu": None, "wall": None}
    if os.path.exists(base + ".commit"):
        with open(base + ".commit") as handle:
            run["commit"] = handle.read().strip() or "unknown"
    if os.path.exists(base + ".time"):
        with open(base + ".time") as handle:
            for line in handle:
                words = line.split()
                if words[:1] != ["time:"]:
                    continue
                try:
                    run["cpu"] = float(words[2]) + float(words[3])
                    run["wall"] = float(words[5])
                except (IndexError, ValueError) as error:
                    raise TableError(f"{base}.time: cannot read {line.strip()!r}") from error
    values_file = os.path.join(base, "spec", "values.csv")
    run["values"] = read_values(values_file) if os.path.exists(values_file) else {}
    run["statuses"] = read_statuses(base + ".log")
    return run


def number(value):
    return "" if value is None else f"{value:.4g}"


def build(config, bases, runs_folder, benches, corners):
    """Table lines of every row whose bench is listed, and the run lines."""
    rows = load_rows(config)
    base_values = {}
    for path, _ in bases:
        base_values.update(read_values(path))
    runs = {(bench, corner): read_run(runs_folder, bench, corner) for bench in benches for corner in corners}
    lines = []
    for spec in rows:
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            continue
        settings = " ".join(sorted(f"{key}={value:g}" for key, value in spec.get("at", {}).items()))
        for corner in spec.get("corners", corners):
            if corner not in corners:
                continue
            key = (spec["name"], corner, settings)
            first = base_values.get(key)
            run = runs[(bench, corner)]
            second = None if run is None else run["values"].get(key)
            status = "not run" if run is None else run["statuses"].get(key, "no figure")
            margins = [None if value is None else margin(spec, value) for value in (first, second)]
            move = None if None in margins else margins[1] - margins[0]
            label = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
            where = corner + (f" {settings}" if settings else "")
            run_name = "" if run is None else f"{bench}/{corner} at {run['commit']}"
            lines.append([label, where, limit_text(spec), number(first), number(second),
                          number(margins[0]), number(margins[1]), number(move), status, run_name])
    run_lines = []
    for (bench, corner), run in runs.items():
        if run is None:
            run_lines.append([bench, corner, "", "not run", "", "", ""])
            continue
        judged = sum(1 for key in run["statuses"])
        run_lines.append([bench, corner, run["commit"], str(run["rc"]), number(run["cpu"]), number(run["wall"]),
                          f"{judged} rows judged"])
    return lines, run_lines


def markdown(lines, run_lines, bases, benches, corners):
    text = ["*Generated by `make wire-loads` (mk/wireloads.mk, scripts/wire_table.py) from its signoff sim runs;"
            " rerun it rather than editing this file.*", "",
            "# Doubled wire loads", "",
            "Every estimated wire capacitor of the schematics scales with the corner parameter wire, which the"
            " locked corners set to 1. Because nothing analog is drawn in this project, each bench below was run"
            " again with `signoff sim signoff/lanclk.toml BENCH --corner C --at wire=2`, so every local and"
            " block-to-block wire load is doubled. The figures are from the schematic (or the model fitted to"
            " schematic benches, where the row says so).", "",
            "Figures at wire 1 come from " + "; ".join(f"{name} ({path})" for path, name in bases) + ".",
            f"Benches run at wire 2: {' '.join(benches)}; corners: {' '.join(corners)}.", "",
            "The margin is the distance to the nearer limit in the row's unit, negative outside the limits, and"
            " the move is the margin at wire 2 less the margin at wire 1. The status at wire 2 is signoff's own"
            " verdict in that run's log.", "",
            "## Rows", "",
            "| Row | Corner | Limit | Wire 1 | Wire 2 | Margin, wire 1 | Margin, wire 2 | Move | Status at wire 2 | Run at wire 2 |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    text += ["", "## Runs", "",
             "Each run is one bench at one corner with wire 2, in its own folder under build/wireloads, named by the"
             " commit it ran on. CPU and wall times are in seconds.", "",
             "| Bench | Corner | Commit | Exit status | CPU s | Wall s | Rows |", "|---|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in run_lines]
    return "\n".join(text) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--base", action="append", required=True,
                        help="values.csv of a run at wire 1; later files win where rows repeat")
    parser.add_argument("--base-run", action="append", required=True, help="name of each --base run")
    parser.add_argument("--runs", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if len(args.base) != len(args.base_run):
        parser.error("give one --base-run for each --base")
    bases = list(zip(args.base, args.base_run))
    benches, corners = args.benches.split(), args.corners.split()
    print(f"wire table: {len(benches)} benches at {len(corners)} corners from {args.runs}", flush=True)
    try:
        lines, run_lines = build(args.config, bases, args.runs, benches, corners)
    except TableError as error:
        print(f"wire table: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(markdown(lines, run_lines, bases, benches, corners))
    print(f"wire table: {len(lines)} rows written to {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

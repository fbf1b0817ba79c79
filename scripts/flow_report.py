"""Figures of the routed loop logic from the flow's reports"""

import re

SECTIONS = ("corner", "setup", "hold", "unconstrained", "cells", "paths", "end")
FLOORPLAN_SECTIONS = ("corner", "unconstrained", "end")
NUMBER = r"(-?\d+(?:\.\d+)?)"
GROUP_ROW = re.compile(rf"^(\S+)(?: \([^)]*\))?\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
HEADERS = (
    re.compile(r"^(?:max_delay/setup|min_delay/hold) group \S+$"),
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
)
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")


class ReportError(ValueError):
    """A report section is missing or a line in it cannot be read."""


def split_sections(text, names=SECTIONS):
    """Lines of each '== name' section of one timing report."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            words = line[3:].split()
            if not words or words[0] not in names:
                raise ReportError(f"unknown section line: {line!r}")
            current = words[0]
            if current in sections:
                raise ReportError(f"section {current} appears twice")
            sections[current] = [" ".join(words[1:])] if current == "corner" else []
        elif current is not None and line.strip():
            sections[current].append(line.strip())
    for name in names:
        if name not in sections:
            raise ReportError(f"section {name} missing")
    return sections


def worst_slack(lines, name):
    """Worst slack in ps over the path groups of one report_checks -format end table."""
    slacks = []
    for line in lines:
        if any(header.match(line) for header in HEADERS):
            continue
        match = GROUP_ROW.match(line)
        if not match:
            raise ReportError(f"{name}: garbled line {line!r}")
        slack = float(match.group(4))
        if (slack < 0) != (match.group(5) == "VIOLATED"):
            raise ReportError(f"{name}: slack and status disagree in {line!r}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{name}: no path group")
    return min(slacks)


def count_unconstrained(lines):
    """Endpoints without a constraint from the check_setup warnings."""
    count = 0
    for line in lines:
        match = UNCONSTRAINED.match(line)
        if not match:
            raise ReportError(f"unconstrained: garbled line {line!r}")
        count += int(match.group(1))
    return count


def read_floorplan(text):
    """Corner and unconstrained endpoints of the floorplan's constraint check."""
    sections = split_sections(text, FLOORPLAN_SECTIONS)
    return {"corner": sections["corner"][0], "unconstrained": count_unconstrained(sections["unconstrained"])}


def read_timing(text):
    """Slacks in ns, unconstrained endpoints, cells and area of one corner's report."""
    sections = split_sections(text)
    unconstrained = count_unconstrained(sections["unconstrained"])

    # Read the cell count and area
    cells = area = None
    for line in sections["cells"]:
        match = re.match(rf"^(cells|area) {NUMBER}$", line)
        if not match:
            raise ReportError(f"cells: garbled line {line!r}")
        if match.group(1) == "cells":
            cells = int(float(match.group(2)))
        else:
            area = float(match.group(2))
    if cells is None or area is None:
        raise ReportError("cells: count or area missing")

    return {
        "corner": sections["corner"][0],
        "setup_ns": worst_slack(sections["setup"], "setup") / 1000.0,
        "hold_ns": worst_slack(sections["hold"], "hold") / 1000.0,
        "unconstrained": unconstrained,
        "cells": cells,
        "area_um2": area,
    }


def read_violations(text):
    """Router violations after the last detailed routing iteration."""
    counts = [int(value) for value in VIOLATIONS.findall(text)]
    if not counts:
        raise ReportError("route log: no violation count")
    return counts[-1]

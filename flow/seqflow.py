"""Figures of the sequencer's OpenROAD run: worst slack at the slow and fast corners, and violations.

Reads what flow/run.sh leaves in build/flow and prints "name = value" lines. Any report that is
missing, empty where it must hold a figure, or unparsed stops the bench with exit status 1.
"""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN = Path("results/ihp-sg13g2/mekra_seq/base")
REPORTS = Path("reports/ihp-sg13g2/mekra_seq/base")
LOGS = Path("logs/ihp-sg13g2/mekra_seq/base")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
PATH_SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SLACK = re.compile(rf"^worst slack (\w+) (\w+) {NUMBER}\s*$")
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)
# The deck's density rules that a block of this size meets only with fill; each must have run.
DENSITY_RULES = ("AFil.g/g1", "AFil.g2/g3", "GFil.g", "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
                 "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k", "TM1.c/d", "TM2.c/d")


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def report_slack(text, check, corner, where="report"):
    """Worst slack of one OpenSTA report: its paths and its closing worst-slack line.

    Every line that mentions a slack must parse, the report must hold at least one path, and
    the closing line must name this check and corner and agree with the worst path within
    the report's 0.1 ps digits.
    """
    paths, closing = [], []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = PATH_SLACK.match(line)
        if match:
            paths.append(float(match.group(1)))
            continue
        match = WORST_SLACK.match(line)
        if match:
            closing.append((match.group(1), match.group(2), float(match.group(3))))
            continue
        raise FlowError(f"{where}: unparsed slack line: {line.strip()}")
    if not paths:
        raise FlowError(f"{where}: no timed path")
    if len(closing) != 1:
        raise FlowError(f"{where}: {len(closing)} worst-slack lines, expected one")
    name, place, worst = closing[0]
    if (name, place) != (check, corner):
        raise FlowError(f"{where}: worst slack of {name} {place}, expected {check} {corner}")
    if not all(math.isfinite(value) for value in paths + [worst]):
        raise FlowError(f"{where}: slack not finite")
    if abs(min(paths) - worst) > 1e-4:
        raise FlowError(f"{where}: worst path {min(paths):g} ns against closing line {worst:g} ns")
    return min(paths)


def slacks(folder):
    """Slack of each check at each corner, in ns, from sta/CHECK_CORNER.rpt."""
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            path = Path(folder) / "sta" / f"{check}_{corner}.rpt"
            figures[check, corner] = report_slack(read_text(path), check, corner, str(path))
    return figures


def route_violations(report, log):
    """Detailed router's violations: entries of its DRC report, held to the count in its log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log: no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"route log counts {counts[-1]} violations, its report {entries}")
    return entries


def antenna_violations(log):
    """Net and pin antenna violations of the last check_antennas in the route log."""
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("route log: no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_markers(path):
    """KLayout markers of a report database, split into density rules and the others.

    Every rule of DENSITY_RULES must be among the rules that ran.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")
    described = {}
    for category in root.find("categories").iter("category"):
        described[category.findtext("name", "").strip()] = category.findtext("description", "")
    if not described:
        raise FlowError(f"{path}: no rule ran")
    skipped = [rule for rule in DENSITY_RULES if rule not in described]
    if skipped:
        raise FlowError(f"{path}: density rules did not run: {' '.join(skipped)}")
    density = other = 0
    for item in root.find("items").iter("item"):
        rule = item.findtext("category", "").strip().strip("'")
        if rule not in described:
            raise FlowError(f"{path}: marker of unknown rule {rule!r}")
        text = item.findtext("multiplicity", "1").strip()
        if not text.isdigit():
            raise FlowError(f"{path}: unparsed multiplicity {text!r}")
        if DENSITY_RULE.search(described[rule]):
            density += int(text)
        else:
            other += int(text)
    return density, other


def electrical_violations(text):
    """Slew, capacitance and fanout violators of report_check_types -violators (empty when none)."""
    count = len(re.findall(r"\(VIOLATED\)\s*$", text, re.MULTILINE))
    if text.strip() and not count:
        raise FlowError("electrical report: text but no violator")
    return count


def check_setup(text):
    """check_setup -verbose prints nothing when every endpoint is constrained and no loop is cut."""
    if text.strip():
        raise FlowError("check_setup: " + text.strip().splitlines()[0])


def area(text):
    match = re.search(rf"Design area {NUMBER} um\^2 {NUMBER}% utilization", text)
    if not match:
        raise FlowError("area report: no design area")
    return float(match.group(1)), float(match.group(2))


def cell_count(text):
    """Cells other than fill, from report_cell_usage."""
    total = re.search(r"^\s*Total\s+(\d+)\s", text, re.MULTILINE)
    if not total:
        raise FlowError("cell report: no total")
    fill = re.search(r"^\s*Fill cell\s+(\d+)\s", text, re.MULTILINE)
    return int(total.group(1)) - (int(fill.group(1)) if fill else 0)


def figures(folder):
    folder = Path(folder)
    values = {}
    slack = slacks(folder)
    for (check, corner), value in slack.items():
        values[f"{check}_{corner}_ns"] = value
    values["worst_slack_ns"] = min(slack.values())

    check_setup(read_text(folder / "sta" / "check_setup.rpt"))
    electrical = electrical_violations(read_text(folder / "sta" / "electrical.rpt"))
    route = route_violations(read_text(folder / REPORTS / "5_route_drc.rpt"),
                             read_text(folder / LOGS / "5_2_route.log"))
    antenna = antenna_violations(read_text(folder / LOGS / "5_2_route.log"))
    # The kit's full deck on the filled layout: every marker counts, density rules too
    density, other = drc_markers(folder / "drc" / "6_filled.lyrdb")
    values["route_violations"] = route
    values["antenna_violations"] = antenna
    values["electrical_violations"] = electrical
    values["drc_markers"] = density + other
    values["density_markers"] = density
    values["violations"] = route + antenna + electrical + density + other

    values["area_um2"], values["utilisation_pct"] = area(read_text(folder / "sta" / "area.rpt"))
    values["cells"] = cell_count(read_text(folder / "sta" / "cells.rpt"))
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: seqflow.py BUILD_FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

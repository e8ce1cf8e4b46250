#!/usr/bin/env python3
# ============================================================================
# flow_figures.py  -  violations and slack from the ORFS reports
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

FINISH_REPORT = "6_finish.rpt"
DRC_REPORT = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"
ROUTE_LOG = "5_2_route.log"

CORNERS = ("slow", "fast")

SECTION_RULE = re.compile(r"^={20,}\s*$")
DIVIDER = re.compile(r"^-{20,}\s*$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
WORST_LINE = re.compile(r"^worst slack max\s+(-?\d+(?:\.\d+)?)\s*$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^violation type:")


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError:
        raise ReportError(f"no {what} at {path}")


# ----------------------------------------------------------------------------
# Final report sections
# ----------------------------------------------------------------------------

def sections(text):
    """Body lines of each section, keyed by its title without the stage word.

    ORFS writes a section as a rule of '=', the title ("finish report_wns"),
    a rule of '-' and the body, which runs to the next rule of '='.
    """
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if SECTION_RULE.match(lines[index]) and index + 2 < len(lines) and DIVIDER.match(lines[index + 2]):
            title = lines[index + 1].strip().partition(" ")[2]
            body = []
            index += 3
            while index < len(lines) and not SECTION_RULE.match(lines[index]):
                body.append(lines[index])
                index += 1
            found[title] = body
        else:
            index += 1
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"the final report has no section '{title}'")
    return found[title]


def path_slacks(body, title):
    """(corner, slack) of each path that report_checks printed."""
    blocks = []
    for line in body:
        if line.startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
    if not blocks:
        raise ReportError(f"the final report has no path under '{title}'")

    paths = []
    for block in blocks:
        corners = [match.group(1) for match in map(CORNER_LINE.match, block) if match]
        slacks = [float(match.group(1)) for match in map(SLACK_LINE.match, block) if match]
        if len(corners) != 1 or len(slacks) != 1:
            raise ReportError(f"a path under '{title}' lacks its corner or its slack")
        if corners[0] not in CORNERS:
            raise ReportError(f"a path under '{title}' is timed at corner '{corners[0]}'")
        paths.append((corners[0], slacks[0]))
    return paths


def worst_slack(found, kind):
    title = f"report_checks -path_delay {kind}"
    return min(slack for _, slack in path_slacks(section(found, title), title))


def timed_corners(found):
    body = section(found, "report_power")
    return {match.group(1) for match in map(CORNER_LINE.match, body) if match}


def slack_figures(text):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    found = sections(text)

    corners = timed_corners(found)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ReportError(f"the final report does not time the {' and '.join(missing)} corner")

    setup = worst_slack(found, "max")
    hold = worst_slack(found, "min")

    # The summary line must agree with the worst path, or a section was misread.
    summary = [match.group(1) for match in map(WORST_LINE.match, section(found, "report_worst_slack")) if match]
    if len(summary) != 1:
        raise ReportError("the final report's 'report_worst_slack' section holds no single 'worst slack max' line")
    if abs(float(summary[0]) - setup) > 0.005:
        raise ReportError(f"worst setup slack {setup:.2f} ns of the paths differs from the summary's {summary[0]} ns")
    return setup, hold


# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"the route log holds no {what} count")
    return int(counts[-1])


def violation_figures(route_log, drc_report, antenna_report):
    """Detailed-route DRC violations and antenna net violations of the final route."""
    drc = last_count(DRC_COUNT, route_log, "DRC violation")
    antenna = last_count(ANTENNA_COUNT, route_log, "antenna violation")

    entries = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if entries != drc:
        raise ReportError(f"the DRC report lists {entries} violations where the route log counts {drc}")
    if antenna == 0 and antenna_report.strip():
        raise ReportError("the antenna report is not empty where the route log counts no violation")
    return drc, antenna


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Routing violations and slack of an ORFS run")
    parser.add_argument("--reports", required=True, help="the run's reports folder")
    parser.add_argument("--logs", required=True, help="the run's logs folder")
    args = parser.parse_args(argv)

    reports, logs = Path(args.reports), Path(args.logs)
    try:
        drc, antenna = violation_figures(read_text(logs / ROUTE_LOG, "route log"),
                                         read_text(reports / DRC_REPORT, "DRC report"),
                                         read_text(reports / ANTENNA_REPORT, "antenna report"))
        setup, hold = slack_figures(read_text(reports / FINISH_REPORT, "final report"))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"flow_figures: {drc} DRC and {antenna} antenna violations", file=sys.stderr)
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

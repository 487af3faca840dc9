#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# run.py: pll_logic's flow and its figures
# ---------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "pll_logic"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


# ---- detailed routing's DRC

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def route_violations(log_text):
    """Violations after the last iteration of detailed routing."""
    counts = [int(m.group(1)) for m in map(VIOLATIONS.search, log_text.splitlines()) if m]
    if not counts:
        raise ReportError("route log: no violation count")
    if "Design has unrouted nets" in log_text:
        raise ReportError("route log: unrouted nets")
    return counts[-1]


def drc_report_violations(report_text):
    """Markers in the router's DRC report; each one opens with its type."""
    count = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox =|comment:)", line):
            raise ReportError(f"DRC report: unread line {line!r}")
    return count


def drc_violations(log_text, report_text):
    logged = route_violations(log_text)
    reported = drc_report_violations(report_text)
    if logged != reported:
        raise ReportError(f"DRC: the log counts {logged}, the report lists {reported}")
    return logged


# ---- timing at one corner

SECTIONS = ("corner", "check_setup", "unannotated", "paths", "groups", "worst", "end")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
ENDPOINT = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)\s*$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")
ANNOTATION = re.compile(r"^Found (\d+) (partially unannotated drivers|unannotated drivers with loads)\.$")


def split_sections(text):
    sections, name = {}, None
    for line in text.splitlines():
        marker = re.match(r"^== (\S+)(?: (\S+))?$", line)
        if marker:
            name = marker.group(1)
            if name in sections:
                raise ReportError(f"timing log: section {name} twice")
            sections[name] = [marker.group(2)] if marker.group(2) else []
        elif name is not None:
            sections[name].append(line)
    if list(sections) != list(SECTIONS):
        raise ReportError(f"timing log: sections {list(sections)}, not {list(SECTIONS)}")
    return sections


def group_slacks(lines):
    """Worst setup and hold slack over the path groups' worst endpoints."""
    worst = {"max_delay/setup": None, "min_delay/hold": None}
    kind = None
    for line in lines:
        if not line.strip() or TABLE.match(line):
            continue
        group = GROUP.match(line)
        if group:
            kind = group.group(1)
            continue
        row = ENDPOINT.match(line)
        if not row or kind is None:
            raise ReportError(f"timing log: unread line {line!r}")
        slack = float(row.group(4))
        if (slack < 0) != (row.group(5) == "VIOLATED"):
            raise ReportError(f"timing log: slack {slack} marked {row.group(5)}")
        if worst[kind] is None or slack < worst[kind]:
            worst[kind] = slack
    if None in worst.values():
        raise ReportError("timing log: no setup or no hold path")
    return worst["max_delay/setup"], worst["min_delay/hold"]


def timing_slacks(text, corner):
    """Setup and hold slack in ns from the timing log of one corner."""
    sections = split_sections(text)
    if sections["corner"] != [corner]:
        raise ReportError(f"timing log: corner {sections['corner']}, not {corner}")
    problems = [line for line in sections["check_setup"] if line.strip()]
    if problems:
        raise ReportError(f"timing log: check_setup reports {problems[0]!r}")

    counts = {}
    for line in sections["unannotated"]:
        found = ANNOTATION.match(line)
        if found:
            counts[found.group(2)] = int(found.group(1))
        elif line.strip():
            raise ReportError(f"timing log: unannotated net {line.strip()!r}")
    if len(counts) != 2 or any(counts.values()):
        raise ReportError(f"timing log: parasitics not annotated on every driver ({counts})")

    setup, hold = group_slacks(sections["groups"])

    worst = {}
    for line in sections["worst"]:
        found = WORST.match(line)
        if found:
            worst[found.group(1)] = float(found.group(2))
        elif line.strip():
            raise ReportError(f"timing log: unread line {line!r}")
    if sorted(worst) != ["max", "min"]:
        raise ReportError("timing log: worst setup or hold slack missing")
    if abs(worst["max"] - setup) > 1e-3 or abs(worst["min"] - hold) > 1e-3:
        raise ReportError(f"timing log: worst slack {worst} against the groups' {setup}, {hold}")
    return setup, hold


# ---- the run

def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def read_figures(work):
    base = Path("sky130hd") / DESIGN / "base"
    figures = {"drc_violations": drc_violations(
        read_text(work / "logs" / base / "5_2_route.log"),
        read_text(work / "reports" / base / "5_route_drc.rpt"))}
    for corner in CORNERS:
        setup, hold = timing_slacks(read_text(work / f"timing_{corner}.log"), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    # every run starts from synthesis: ORFS does not follow its configuration's changes
    make = subprocess.run(["make", "-f", str(ROOT / "flow" / "Makefile"), "clean", "all"],
                          cwd=ROOT, env=env)
    if make.returncode != 0:
        print(f"flow failed: make exited with {make.returncode}", file=sys.stderr)
        return 1
    try:
        figures = read_figures(work)
    except ReportError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

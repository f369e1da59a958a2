#!/usr/bin/env python3
"""Decimator flow bench"""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
DESIGN = pathlib.PurePath("sky130hd", "decimator", "base")
TIMEOUT_S = 3600

STAGE = re.compile(r"^Running (\S+), stage (\S+)")
SECTION = re.compile(r"^=+\n([^\n]+)\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)


class FlowError(Exception):
    pass


def progress(message):
    print(f"decimator_flow: {message}", flush=True)


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    values = {}
    for name in names:
        if name not in metrics:
            raise FlowError(f"{path} holds no {name}")
        try:
            values[name] = float(metrics[name])
        except (TypeError, ValueError):
            raise FlowError(f"{path}: {name} is '{metrics[name]}', not a number") from None
    return values


def report_sections(text):
    """Sections of an ORFS report: title line between rules, then its body."""
    return {title.strip(): body for title, body in SECTION.findall(text)}


def section(sections, title, path):
    if title not in sections:
        raise FlowError(f"{path} has no section '{title}'")
    return sections[title]


def number(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{where}: expected one match of '{pattern}', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"{where}: '{found[0]}' is not a number") from None


def route_violations(drc_report):
    """Violations listed by the detailed router, one 'violation type:' line each."""
    return sum(1 for line in read_text(drc_report).splitlines() if "violation type:" in line)


def final_slacks(final_report):
    """Worst setup slack and the slack of the worst hold path from the final report."""
    sections = report_sections(read_text(final_report))
    setup = number(r"^worst slack max (\S+)$",
                   section(sections, "finish report_worst_slack", final_report), final_report)
    hold = number(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$",
                  section(sections, "finish report_checks -path_delay min", final_report), final_report)
    return setup, hold


def read_figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    # routing and antenna violations
    listed = route_violations(reports / "5_route_drc.rpt")
    route = read_metrics(logs / "5_2_route.json", [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
    ])
    routing = max(listed, int(route["detailedroute__route__drc_errors"]))
    antenna = int(route["detailedroute__antenna__violating__nets"])

    # slew, capacitance and fanout limits at the end
    final = read_metrics(logs / "6_report.json", [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__setup__ws",
        "finish__timing__hold__ws",
    ])
    electrical = sum(int(final[name]) for name in (
        "finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"))

    # Take the worse of the report and the metrics, which are written by separate commands.
    setup, hold = final_slacks(reports / "6_finish.rpt")
    setup = min(setup, final["finish__timing__setup__ws"])
    hold = min(hold, final["finish__timing__hold__ws"])

    progress(f"routing {routing}, antenna {antenna}, slew, capacitance and fanout {electrical} violations")
    return routing + antenna + electrical, setup, hold


def run_flow(log):
    progress(f"running {RUN_SCRIPT.relative_to(ROOT)}, log in {log}")
    start = time.monotonic()
    with log.open("w") as stream:
        try:
            process = subprocess.Popen(["bash", str(RUN_SCRIPT)], cwd=ROOT, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise FlowError("bash is not installed") from None
        for line in process.stdout:
            stream.write(line)
            match = STAGE.match(line)
            if match:
                progress(f"stage {match.group(2)} at {time.monotonic() - start:.0f} s")
            if time.monotonic() - start > TIMEOUT_S:
                process.kill()
                raise FlowError(f"the flow ran past {TIMEOUT_S} s")
        status = process.wait()
    if status != 0:
        tail = log.read_text().strip().splitlines()[-5:]
        raise FlowError(f"the flow failed (exit {status}), see {log}:\n  " + "\n  ".join(tail))
    progress(f"flow finished in {time.monotonic() - start:.0f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run in build/flow without running the flow")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    log_folder = pathlib.Path(folder) if folder else WORK
    log_folder.mkdir(parents=True, exist_ok=True)

    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")
        if not args.reports_only:
            run_flow(log_folder / "flow.log")
        violations, setup, hold = read_figures(WORK)
    except FlowError as error:
        print(f"decimator_flow: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

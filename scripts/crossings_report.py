#!/usr/bin/env python3
"""Crossings report"""

import argparse
import csv
import datetime
import json
import pathlib
import sys
import tomllib

# Blocks that each bench stands for at the crossings
BENCH_BLOCKS = {
    "ota_open_loop": "bias, ota1, ota2, sc_cmfb (DC operating point and open-loop gain)",
    "ota_stability": "ota1, ota2 and their sc_cmfb loops, in both phase networks",
    "comparator_resolve": "comparator",
    "switch_resistance": "bootstrap_switch, boosted_switch, the CMFB output gate and the Cd2 plate short at their circuit sizes",
    "clock_phases": "clock_generator",
    "integrator1_settling": "integrator1, loaded by integrator2",
    "modulator_startup": "integrator2 and reference_dac, which only the whole modulator exercises",
}

PASSIVE_WORDS = {"high": "high", "low": "low", "typ": "typical", None: "typical"}


class ReportError(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Write doc/crossings.rst from a crossings sign-off run.")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--run", default="build/signoff/crossings", help="output folder of the run")
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--signoff", default="signoff/adc.toml", help="the sign-off configuration, for the benches left out")
    return parser.parse_args(argv)


def read_config(path):
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not rows or not benches:
        raise ReportError(f"{path}: needs [[corner]], [[bench]] and [[spec]] entries")
    unmapped = [name for name in benches if name not in BENCH_BLOCKS]
    if unmapped:
        raise ReportError(f"{path}: no block is named for the benches {', '.join(unmapped)}")
    return corners, rows, benches


def read_benches(path):
    """Bench names of another configuration."""
    try:
        with open(path, "rb") as stream:
            return [bench["name"] for bench in tomllib.load(stream).get("bench", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ReportError(f"{path}: {error}") from None


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "version"):
        if key not in report:
            raise ReportError(f"{path}: no '{key}' entry")
    if "spec" not in report["checks"]:
        raise ReportError(f"{path}: the run holds no spec check")
    return report, path


def read_values(folder):
    """Values of each row at each corner, as {(row, corner): value}, and the netlists of each row."""
    path = folder / "spec" / "values.csv"
    values, netlists = {}, {}
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ReportError(f"{path}: expected the columns row, where, value")
            for line in reader:
                try:
                    number = float(line["value"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path}: not a number in {line}") from None
                values[(line["row"], line["where"])] = number
                netlists.setdefault(line["row"], set()).add(line.get("netlist") or "unknown")
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    return values, netlists


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def table(header, lines):
    """An RST grid table, with every cell padded to its column."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    out = [rule, line(header), rule.replace("-", "=")]
    for cells in lines:
        out += [line(cells), rule]
    return out


def render(corners, rows, benches, left_out, report, values, netlists, report_path, run_date):
    spec = report["checks"]["spec"]
    passed = sum(item["status"] == "pass" for item in spec["items"])
    items = {item["name"]: item for item in spec["items"]}
    corner_names = [corner["name"] for corner in corners]
    command = "signoff run crossings/crossings.toml --only spec"

    out = ["Crossings", "=========", ""]
    out += [
        "The corners of the sign-off pair slow transistors with high passives and fast",
        "transistors with low ones, at the matching end of the supply. The crossings",
        "below take each block's shortest bench to the combinations that those corners",
        "leave out, with the sign-off's rows and limits for those benches. Fast transistors",
        "at the high supply and 110 C are where the boosted and floating nodes leak most.",
        "The first OTA's open-loop gain, which the sign-off reads from ``integrator1_gain``,",
        "is held to the same 60 dB on ``ota_open_loop`` here.",
        "You run them outside CI with ``make crossings``, which rewrites this page.",
        "",
        f"This page was written by ``scripts/crossings_report.py`` from ``{report_path}``,",
        f"made by ``{command}`` (signoff {report['version']}) on {run_date}.",
        f"Its spec check reads {spec['status'].upper()}, with {passed} of {len(spec['items'])} items passed"
        f" in {spec.get('seconds', 0):.0f} s, and the run's verdict was {report['verdict']}"
        " (a run limited by ``--only`` is never a sign-off).",
        "",
        "Corners",
        "-------",
        "",
    ]
    out += table(
        ["Corner", "MOS", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
          PASSIVE_WORDS.get(corner.get("res"), corner.get("res")),
          PASSIVE_WORDS.get(corner.get("cap"), corner.get("cap"))] for corner in corners])
    out += ["", "Benches", "-------", ""]
    out += table(["Bench", "Blocks it stands for"], [[name, BENCH_BLOCKS[name]] for name in benches])
    out.append("")
    if left_out:
        out.append("The sign-off's other benches are not run at the crossings: "
                   + ", ".join(f"``{name}``" for name in left_out) + ".")
    if not any(row.get("samples") for row in rows):
        out.append("No row draws mismatch samples.")

    out += ["", "Results", "-------", "",
            "A value marked with an asterisk misses its limit. A dash means the bench gave no value there.", ""]
    result_lines, missed = [], []
    for row in rows:
        cells = [row["name"], limit_text(row)]
        for corner in corner_names:
            value = values.get((row["name"], corner))
            if value is None:
                cells.append("-")
                continue
            mark = "" if within(row, value) else " *"
            cells.append(f"{value:.5g}{mark}")
        item = items.get(row["name"])
        status = item["status"] if item else "not judged"
        if item and "pending" in item:
            status += " (pending)"
        cells += [", ".join(sorted(netlists.get(row["name"], {"-"}))), status]
        result_lines.append(cells)
        if not item or item["status"] != "pass":
            missed.append((row["name"], item["text"] if item else "the run holds no item for this row"))
    out += table(["Row", "Limit", *corner_names, "Netlist", "Status"], result_lines)

    other = [item for item in spec["items"] if item["name"] not in {row["name"] for row in rows}
             and item["status"] != "pass"]
    missed += [(item["name"], item["text"]) for item in other]
    out += ["", "Failures", "--------", ""]
    if missed:
        out += [f"- ``{name}``: {text}" for name, text in missed]
    else:
        out.append("Every row was met at every crossing.")
    if spec.get("notes"):
        out += ["", "Notes from the run", "------------------", ""]
        out += [f"- {note}" for note in spec["notes"]]
    return "\n".join(out) + "\n"


def main(argv=None):
    arguments = parse_arguments(argv)
    folder = pathlib.Path(arguments.run)
    try:
        print(f"reading {arguments.config}", flush=True)
        corners, rows, benches = read_config(arguments.config)
        print(f"reading {folder}/report.json and {folder}/spec/values.csv", flush=True)
        report, report_path = read_report(folder)
        values, netlists = read_values(folder)
        left_out = [name for name in read_benches(arguments.signoff) if name not in benches]
    except ReportError as error:
        print(f"crossings_report: error: {error}", file=sys.stderr)
        return 1

    run_date = datetime.date.fromtimestamp(report_path.stat().st_mtime).isoformat()
    text = render(corners, rows, benches, left_out, report, values, netlists, report_path.as_posix(),
                  run_date)
    pathlib.Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}: verdict {report['verdict']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

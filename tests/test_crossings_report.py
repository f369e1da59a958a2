"""Crossings report tests"""

import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings_report.py"

CONFIG = """
kind = "models"
kit = "sky130"

[[corner]]
name = "slow_high"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.62
temp = 110
res = "low"
cap = "low"

[[bench]]
name = "clock_phases"
deck = "benches/clock_phases.sp"

[[spec]]
name = "clock_gap"
figure = "clock_phases.gap12_ns"
unit = "ns"
min = 1.0
max = 8.0

[[spec]]
name = "clock_early_lead"
figure = "clock_phases.lead1_ns"
unit = "ns"
min = 0.5
"""


def write_run(folder, values, gap_status="pass", lead_status="fail"):
    """A run folder with a report whose lead row fails at fast_low."""
    (folder / "spec").mkdir(parents=True)
    report = {
        "version": "test", "verdict": "FAIL",
        "checks": {"spec": {"status": "fail", "seconds": 12.0, "notes": ["a note from the run"], "items": [
            {"name": "clock_gap", "status": gap_status, "text": "met"},
            {"name": "clock_early_lead", "status": lead_status, "text": "missed: 0.3 ns (at least 0.5) at fast_low"},
        ]}},
    }
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text(values)


def run_script(tmp_path, config=CONFIG):
    config_path = tmp_path / "crossings.toml"
    config_path.write_text(config)
    signoff_path = tmp_path / "adc.toml"
    signoff_path.write_text('[[bench]]\nname = "clock_phases"\n\n[[bench]]\nname = "modulator_dc"\n')
    output = tmp_path / "crossings.rst"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--config", str(config_path), "--run", str(tmp_path / "run"),
         "--signoff", str(signoff_path), "--output", str(output)],
        capture_output=True, text=True)
    return result, output


GOOD_VALUES = ("row,where,value,unit,netlist\n"
               "clock_gap,slow_high,1.5,ns,schematic\n"
               "clock_gap,fast_low,1.9,ns,schematic\n"
               "clock_early_lead,slow_high,1.01,ns,schematic\n"
               "clock_early_lead,fast_low,0.3,ns,schematic\n")


def test_report_marks_the_miss_and_names_its_run(tmp_path):
    write_run(tmp_path / "run", GOOD_VALUES)
    result, output = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "scripts/crossings_report.py" in text
    assert "signoff run crossings/crossings.toml --only spec" in text
    assert "verdict was FAIL" in text
    assert "reads FAIL, with 1 of 2 items passed" in text
    assert "not run at the crossings: ``modulator_dc``." in text
    lead = next(line for line in text.splitlines() if line.startswith("| clock_early_lead"))
    assert "0.3 *" in lead and "1.01 " in lead and "| fail" in lead
    gap = next(line for line in text.splitlines() if line.startswith("| clock_gap"))
    assert "*" not in gap and "1.5" in gap and "1.9" in gap
    assert "``clock_early_lead``: missed: 0.3 ns" in text
    assert "a note from the run" in text


def test_corner_columns_follow_the_configuration(tmp_path):
    write_run(tmp_path / "run", GOOD_VALUES)
    result, output = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    header = next(line for line in output.read_text().splitlines() if line.startswith("| Row"))
    assert header.index("slow_high") < header.index("fast_low")


def test_missing_value_shows_a_dash(tmp_path):
    write_run(tmp_path / "run", GOOD_VALUES.replace("clock_gap,fast_low,1.9,ns,schematic\n", ""))
    result, output = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    gap = next(line for line in output.read_text().splitlines() if line.startswith("| clock_gap"))
    assert " - " in gap


def test_missing_report_fails(tmp_path):
    result, output = run_script(tmp_path)
    assert result.returncode == 1
    assert "report.json" in result.stderr
    assert not output.exists()


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path / "run", GOOD_VALUES.replace("1.5", "fast"))
    result, output = run_script(tmp_path)
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not output.exists()


def test_bench_without_blocks_fails(tmp_path):
    write_run(tmp_path / "run", GOOD_VALUES)
    result, _ = run_script(tmp_path, CONFIG.replace('name = "clock_phases"', 'name = "unknown_bench"'))
    assert result.returncode == 1
    assert "unknown_bench" in result.stderr

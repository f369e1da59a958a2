"""CPU table tests"""

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_table  # noqa: E402

START = 1_800_000_000


def make_run(folder, seconds, command="run.log.cmd"):
    folder.mkdir(parents=True)
    files = ("run.sp", "cells.spice", command) if command == "run.log.cmd" else (command,)
    for name in files:
        (folder / name).write_text("x")
        os.utime(folder / name, (START, START))
    log = folder / cpu_table.COMMANDS[command]
    log.write_text("x")
    os.utime(log, (START + seconds, START + seconds))


@pytest.fixture
def run_tree(tmp_path):
    make_run(tmp_path / "adc" / "spec" / "modulator_dc" / "typical_x_0.6", 300)
    make_run(tmp_path / "adc" / "spec" / "modulator_dc" / "slow_cold_x_0.6", 420)
    make_run(tmp_path / "adc" / "spec" / "model_sndr" / "slow_hot", 240, "command.log.cmd")
    fault = tmp_path / "adc" / "faults" / "comparator_slow_ready"
    make_run(fault / "run" / "spec" / "comparator_resolve" / "slow_cold", 60)
    # the fault's nested sign-off run has a log but no deck, and is no simulation of its own
    for name in ("run.log.cmd", "run.log"):
        (fault / name).write_text("x")
        os.utime(fault / name, (START, START + 5000))
    make_run(tmp_path / "integrator1" / "spec" / "integrator1_settling" / "typical", 90)
    # a scratch simulation beside the whole run is not part of it
    make_run(tmp_path / "adc.sim.clock_phases" / "spec" / "clock_phases" / "typical", 999)
    return tmp_path


def test_sums_each_bench(run_tree):
    runs = cpu_table.bench_runs(run_tree)
    assert sorted(runs[("adc", "spec", "modulator_dc")]) == [300, 420]
    assert runs[("adc", "spec", "model_sndr")] == [240]
    assert runs[("adc", "faults comparator_slow_ready", "comparator_resolve")] == [60]
    assert runs[("integrator1", "spec", "integrator1_settling")] == [90]
    assert len(runs) == 4


def test_table_longest_first_with_total(run_tree):
    table = cpu_table.render(cpu_table.bench_runs(run_tree), "test run")
    rows = [line for line in table.splitlines() if line.startswith("| ") and "---" not in line][1:]
    assert rows[0].startswith("| adc | spec | modulator_dc | 2 | 12.0 | 7.0 |")
    assert rows[1].startswith("| adc | spec | model_sndr | 1 | 4.0 |")
    assert rows[-1] == "| all | | | 5 | 18.5 | |"


def test_order_follows_time_not_name(tmp_path):
    make_run(tmp_path / "adc" / "spec" / "aaa" / "typical", 10)
    make_run(tmp_path / "adc" / "spec" / "zzz" / "typical", 20)
    first = cpu_table.render(cpu_table.bench_runs(tmp_path), "t").splitlines()[6]
    assert "zzz" in first


def test_unfinished_run_fails(run_tree):
    (run_tree / "adc" / "spec" / "modulator_dc" / "typical_x_0.6" / "run.log").unlink()
    with pytest.raises(cpu_table.TableError, match="did not finish"):
        cpu_table.bench_runs(run_tree)


def test_missing_or_empty_run_fails(tmp_path):
    assert cpu_table.main(["--run", str(tmp_path / "absent")]) == 1
    (tmp_path / "adc").mkdir()
    assert cpu_table.main(["--run", str(tmp_path)]) == 1


def test_readme_markers(run_tree, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{cpu_table.BEGIN}\nstale table\n{cpu_table.END}\ntail\n")
    assert cpu_table.main(["--run", str(run_tree), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "stale table" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "| all | | | 5 | 18.5 | |" in text
    readme.write_text("no markers\n")
    assert cpu_table.main(["--run", str(run_tree), "--readme", str(readme)]) == 1

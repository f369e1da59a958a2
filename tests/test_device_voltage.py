"""Device voltage post-processor tests"""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "device_voltage.py"
CASE = ROOT / "tests" / "cases" / "device_voltage"

sys.path.insert(0, str(ROOT / "scripts"))
import loop_timing  # noqa: E402
import spice_raw  # noqa: E402

VDD = 1.8
TIMES = [0.0, 1e-9, 2e-9, 3e-9]

# Node voltages of the case netlist at TIMES
WAVEFORMS = {
    "vdd": [1.8, 1.8, 1.8, 1.8],
    "a": [0.0, 1.8, 1.8, 0.0],
    "b": [0.6, 0.6, 0.9, 0.6],
    "xtop.mid": [1.8, 0.0, -0.1, 1.8],
    "xtop.boost": [1.8, 0.5, 2.6, 1.8],
    "xtop.gate": [0.0, 2.0, 3.7, 0.0],
}


def write_raw(path, waveforms, times=TIMES, truncate=0, names=None):
    """Binary raw file in ngspice's layout: time first, then v(node) for each node."""
    nodes = list(waveforms)
    names = names or ["time"] + [f"v({node})" for node in nodes]
    lines = ["Title: * case", "Date: Sun Dec 27 12:00:00  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(times)}", "Variables:"]
    for number, name in enumerate(names):
        kind = "time" if number == 0 else "voltage"
        lines.append(f"\t{number}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([times] + [waveforms[node] for node in nodes]).astype("<f8").tobytes()
    if truncate:
        data = data[:-truncate]
    path.write_bytes(("\n".join(lines) + "\n").encode() + data)


def case_folder(tmp_path, waveforms=None, **options):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    write_raw(tmp_path / "run.raw", waveforms or WAVEFORMS, **options)
    return tmp_path


def run_script(folder, *extra):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), "--vdd", str(VDD), *extra],
                            capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout + result.stderr)
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = float(value)
    return values


def test_known_case(tmp_path):
    result = run_script(case_folder(tmp_path))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["device_voltage_over_vdd_v"] == pytest.approx(2.8 - VDD, abs=1e-6)
    assert values["junction_reverse_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert values["junction_forward_max_v"] == pytest.approx(0.1, abs=1e-6)
    assert "xtop.x0 g-s 2.8000 V at 0.0020 us" in result.stdout
    assert "4 devices" in result.stdout


def test_capacitor_plates_win_when_larger(tmp_path):
    waveforms = dict(WAVEFORMS, **{"xtop.gate": [0.0, 2.0, 3.4, 0.0]})
    result = run_script(case_folder(tmp_path, waveforms))
    assert result.returncode == 0
    assert figures(result.stdout)["device_voltage_over_vdd_v"] == pytest.approx(2.7 - VDD, abs=1e-6)
    assert "largest terminal pairs:\n  xtop.xc1 c0-c1 2.7000 V" in result.stdout


def test_pfet_junction_polarity(tmp_path):
    # Raise the inverter output above vdd: a forward p+ drain in the n-well
    waveforms = dict(WAVEFORMS, **{"xtop.mid": [1.8, 0.0, -0.1, 2.25]})
    result = run_script(case_folder(tmp_path, waveforms))
    assert result.returncode == 0
    assert figures(result.stdout)["junction_forward_max_v"] == pytest.approx(0.45, abs=1e-6)
    assert "largest forward junctions:\n  xtop.xinv.xmp d-b 0.4500 V" in result.stdout


def test_raw_removed_after_run(tmp_path):
    folder = case_folder(tmp_path)
    result = run_script(folder)
    assert result.returncode == 0
    assert not (folder / "run.raw").exists()
    assert "removed" in result.stdout


def test_keep_leaves_raw(tmp_path):
    folder = case_folder(tmp_path)
    assert run_script(folder, "--keep").returncode == 0
    assert (folder / "run.raw").exists()


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert "device_voltage_over_vdd_v" not in result.stdout


def test_missing_vector_fails(tmp_path):
    waveforms = {node: values for node, values in WAVEFORMS.items() if node != "xtop.gate"}
    folder = case_folder(tmp_path, waveforms)
    result = run_script(folder)
    assert_fails(result, "xtop.gate (xtop.x0)")
    assert not (folder / "run.raw").exists()


def test_truncated_raw_fails(tmp_path):
    assert_fails(run_script(case_folder(tmp_path, truncate=8)), "truncated")


def test_missing_raw_fails(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "run.raw").unlink()
    assert_fails(run_script(folder), "run.raw is missing")


def test_raw_without_data_line_fails(tmp_path):
    folder = case_folder(tmp_path)
    text = (folder / "run.raw").read_bytes()
    (folder / "run.raw").write_bytes(text[:text.index(b"Binary:")])
    assert_fails(run_script(folder), "no 'Binary:' line")


def test_ascii_raw_fails(tmp_path):
    folder = case_folder(tmp_path)
    text = (folder / "run.raw").read_bytes()
    (folder / "run.raw").write_bytes(text[:text.index(b"Binary:")] + b"Values:\n 0 0.0\n")
    assert_fails(run_script(folder), "ASCII raw file")


def test_missing_netlist_fails(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "cells.spice").unlink()
    assert_fails(run_script(folder), "cells.spice is missing")


def test_no_device_fails(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "run.sp").write_text("* empty\nvdd vdd 0 1.8\n.end\n")
    (folder / "cells.spice").write_text("* none\n")
    assert_fails(run_script(folder), "no MOS or MIM capacitor found")


def test_unknown_model_fails(tmp_path):
    folder = case_folder(tmp_path)
    cells = (folder / "cells.spice").read_text().replace("xinv vdd vss a mid pair", "xinv vdd vss a mid missing")
    (folder / "cells.spice").write_text(cells)
    assert_fails(run_script(folder), "model 'missing'")


def test_missing_vdd_fails(tmp_path):
    folder = case_folder(tmp_path)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)], capture_output=True,
                            text=True, env=environment, timeout=60)
    assert_fails(result, "vdd is not given")


def test_ngspice_raw_round_trip(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the raw format"

    # Write two subcircuit nodes through ngspice's own binary raw
    deck = tmp_path / "round_trip.sp"
    deck.write_text("""raw round trip
.subckt half in out
r1 in inner 500
r3 inner out 500
r2 out 0 1k
.ends half
vin top 0 pwl(0 0 10n 1.5)
xh top mid half
.save all
.control
tran 1n 10n
write run.raw
.endc
.end
""")
    simulation = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    raw = spice_raw.RawFile(tmp_path / "run.raw")
    top = raw.column("top")
    middle = raw.column("mid")
    assert np.allclose(raw.column("xh.inner"), 0.75 * top, atol=1e-6)
    assert top[-1] == pytest.approx(1.5, abs=1e-6)
    assert np.allclose(middle, top / 2, atol=1e-6)
    assert np.allclose(top, 1.5 * raw.time / 10e-9, atol=1e-6)


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert loop_timing.crossings(time, voltage, 0.5, rising=True) == pytest.approx([0.5])
    assert loop_timing.crossings(time, voltage, 1.5, rising=False) == pytest.approx([2.5])


class FakeRaw:
    def __init__(self, time, columns):
        self.time = np.asarray(time)
        self.columns = {name: np.asarray(values) for name, values in columns.items()}

    def column(self, node):
        return self.columns[node]


def test_group_edges_take_last_fall_and_first_rise():
    time = np.arange(0, 20e-9, 0.1e-9)

    def step(at, rising):
        wave = np.where(time >= at, VDD, 0.0)
        return wave if rising else VDD - wave

    raw = FakeRaw(time, {"a": step(3e-9, False), "b": step(5e-9, False), "c": step(9e-9, True),
                         "d": step(7e-9, True)})
    off = loop_timing.group_edges(raw, VDD, (("a",), ("b",)), False, 0, 20e-9)
    on = loop_timing.group_edges(raw, VDD, (("c",), ("d",)), True, 0, 20e-9)
    assert max(off)[1] == "b"
    assert min(on)[1] == "d"
    assert min(on)[0] - max(off)[0] == pytest.approx(2e-9, abs=0.11e-9)


def test_group_edges_missing_gate_fails():
    time = np.arange(0, 20e-9, 0.1e-9)
    raw = FakeRaw(time, {"a": np.zeros_like(time)})
    with pytest.raises(loop_timing.TimingError, match="does not fall"):
        loop_timing.group_edges(raw, VDD, (("a",),), False, 0, 20e-9)


def test_decision_errors_against_state_sign():
    time = np.arange(0, 4e-6, 1e-9)
    period = 100e-9
    falls = np.arange(50e-9, 4e-6, period)[:loop_timing.SETTLING_DECISIONS + 4]

    # Strobe 2 ns after each fall, with X2 alternating +5, -5, +0.5 and -5 mV
    strobe = np.zeros_like(time)
    state = np.zeros_like(time)
    levels = [5e-3, -5e-3, 0.5e-3, -5e-3]
    for number, edge in enumerate(falls):
        strobe[(time >= edge + 2e-9) & (time < edge + 40e-9)] = VDD
        state[(time >= edge - 10e-9) & (time < edge + 40e-9)] = levels[number % 4]
    raw = FakeRaw(time, {"xmod.ph1b": strobe, "xmod.x2p": state / 2, "xmod.x2n": -state / 2})

    # Decisions 1, 1, 0, 0: the second is wrong, the third is below 1 mV
    wrong, small, nearest = loop_timing.decision_errors(raw, VDD, [1, 1, 0, 0], falls)
    assert [entry[0] for entry in wrong] == [loop_timing.SETTLING_DECISIONS + 1]
    assert small == 1
    assert nearest == pytest.approx(0.5e-3, rel=1e-3)


FIGURES_SCRIPT = ROOT / "scripts" / "modulator_figures.py"


def run_figures(folder, bench):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(FIGURES_SCRIPT), bench, "--dir", str(folder), "--vdd", str(VDD),
                             "--x", "0.5"], capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout + result.stderr)
    return result


def test_startup_post_prints_device_figures(tmp_path):
    result = run_figures(case_folder(tmp_path), "startup")
    assert result.returncode == 0
    assert figures(result.stdout)["device_voltage_over_vdd_v"] == pytest.approx(1.0, abs=1e-6)
    assert not (tmp_path / "run.raw").exists()


def test_dc_post_without_bitstream_fails(tmp_path):
    folder = case_folder(tmp_path)
    result = run_figures(folder, "dc")
    assert result.returncode != 0
    assert "bitstream.dat is missing" in result.stderr
    assert "device_voltage_over_vdd_v" not in result.stdout

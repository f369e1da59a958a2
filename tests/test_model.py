"""Real-number loop model tests"""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "modulator_model.sv"
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"

sys.path.insert(0, str(ROOT / "scripts"))
import sndr  # noqa: E402

BOLTZMANN = 1.380649e-23
FFT_LENGTH = 65536
TONE_CYCLES = 31
TONE_DBFS = -3.0
SETTLING_DECISIONS = 32
COUNTED_DECISIONS = 192
TONE_SEEDS = range(1, 33)


def read_params(path):
    """Parameter file as a dict, read independently of the model."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        text = line.split("#", 1)[0].strip()
        if text:
            name, value = (part.strip() for part in text.split("="))
            values[name] = float(value)
    return values


def compile_model(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    simulation = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(MODEL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"
    return simulation


def run_model(folder, params, *plusargs, simulation=None, expect_success=True):
    """Compile (unless given) and run the model, returning the finished process."""
    simulation = simulation or compile_model(folder)
    command = ["vvp", "-n", str(simulation), f"+params={params}", f"+out={folder / 'bits.txt'}", *plusargs]
    print("running", " ".join(command[3:]), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=folder)
    if expect_success:
        assert result.returncode == 0, f"model failed:\n{result.stdout}{result.stderr}"
    return result


def read_bits(folder):
    return np.loadtxt(folder / "bits.txt", dtype=int, ndmin=1)


def read_states(folder):
    """Columns n, X1, X2, y with X1[0] = X2[0] = 0 prepended."""
    table = np.loadtxt(folder / "states.txt", ndmin=2)
    return np.vstack([[0.0, 0.0, 0.0, table[0, 3]], table])


@pytest.mark.parametrize("x", [-0.6, 0.0, 0.6])
def test_ones_density_ideal(tmp_path, x):
    clocks = SETTLING_DECISIONS + COUNTED_DECISIONS
    run_model(tmp_path, IDEAL, f"+dc={x}", f"+clocks={clocks}")
    bits = read_bits(tmp_path)
    assert len(bits) == clocks

    ones = int(np.sum(bits[SETTLING_DECISIONS:clocks]))
    expected = COUNTED_DECISIONS * (1 + x) / 2
    print(f"x = {x:+.1f}: {ones} ones in {COUNTED_DECISIONS}, expected {expected:.1f}", flush=True)
    assert abs(ones - expected) <= 3


def test_first_integrator_noise(tmp_path):
    params_path = CASES / "model_noise.params"
    params = read_params(params_path)
    clocks = 65536
    run_model(tmp_path, params_path, "+hold_y=1", f"+clocks={clocks}", f"+states={tmp_path / 'states.txt'}")
    states = read_states(tmp_path)
    assert len(states) == clocks + 1
    assert np.all(states[:, 3] == 1)

    # Expected variance from the parameter file
    kt = BOLTZMANN * (params["temp_c"] + 273.15)
    sigma1_v2 = 4 * kt / params["cs1"] + 2 * kt / params["coff1"] + params["vn_ota1_v2"]
    a1 = params["cs1"] / params["ci1"]
    g1 = (1 - 1 / (params["gain1"] * params["beta1"])) * (1 - params["eps1"])
    expected = (g1 * a1) ** 2 * sigma1_v2

    increments = np.diff(states[:, 1])
    measured = float(np.var(increments))
    print(f"X1 increments over {clocks} clocks: variance {measured:.4e} V^2, "
          f"expected (g1 a1 sigma1)^2 = {expected:.4e} V^2, ratio {measured / expected:.4f}", flush=True)
    assert measured == pytest.approx(expected, rel=0.05)


def test_first_integrator_pole(tmp_path):
    params_path = CASES / "model_pole.params"
    params = read_params(params_path)
    clocks = 400
    run_model(tmp_path, params_path, "+hold_y=1", f"+clocks={clocks}", f"+states={tmp_path / 'states.txt'}")
    x1 = read_states(tmp_path)[:, 1]

    # Expected pole and its common mistake
    lambda1 = 1 - (params["cs1"] + params["cp1"]) / (params["ci1"] * params["gain1"])
    mistaken = 1 - 1 / (params["gain1"] * params["beta1"])
    g1 = (1 - 1 / (params["gain1"] * params["beta1"])) * (1 - params["eps1"])
    b1 = params["cs1"] / params["ci1"]

    # With y held at +1 and no input, X1 approaches its fixed point by lambda1 a clock.
    fixed_point = -g1 * b1 * params["vref"] / (1 - lambda1)
    n = np.arange(clocks + 1)
    expected_x1 = fixed_point * (1 - lambda1 ** n)
    increments = np.diff(x1)
    ratios = increments[1:] / increments[:-1]
    print(f"pole: measured {np.mean(ratios):.9f} (spread {np.ptp(ratios):.2e}), "
          f"expected {lambda1:.9f}, 1 - 1/(A beta) would give {mistaken:.9f}", flush=True)
    print(f"X1 after {clocks} clocks {x1[-1]:.6f} V, expected {expected_x1[-1]:.6f} V", flush=True)
    assert abs(lambda1 - mistaken) > 1e-3
    assert np.all(np.abs(ratios - lambda1) < 1e-7)
    assert np.allclose(x1, expected_x1, rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("case, message", [
    ("model_missing_parameter.params", "missing parameter voc"),
    ("model_unknown_parameter.params", "unknown parameter gain3"),
    ("model_garbled_line.params", "value of cs2 is not a number"),
])
def test_bad_parameter_file_stops(tmp_path, case, message):
    result = run_model(tmp_path, CASES / case, "+dc=0", "+clocks=16", expect_success=False)
    output = result.stdout + result.stderr
    print(f"{case}: exit {result.returncode}, {output.strip().splitlines()[0] if output.strip() else 'no output'}",
          flush=True)
    assert result.returncode != 0
    assert message in output


def test_missing_parameter_file_stops(tmp_path):
    result = run_model(tmp_path, tmp_path / "absent.params", "+clocks=16", expect_success=False)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


def test_tone_clocks_take_seconds(tmp_path):
    simulation = compile_model(tmp_path)
    result = run_model(tmp_path, IDEAL, f"+amplitude_dbfs={TONE_DBFS}", f"+cycles={TONE_CYCLES}",
                       simulation=simulation)
    bits = read_bits(tmp_path)
    assert len(bits) == FFT_LENGTH
    analysis = sndr.analyse(bits)
    print(result.stdout.strip(), flush=True)
    print(f"ideal parameters, seed 1: tone bin {analysis.tone_bin}, SNDR {analysis.sndr_db:.2f} dB", flush=True)
    assert analysis.tone_bin == TONE_CYCLES
    assert 75 < analysis.sndr_db < 95


def mean_tone_sndr(folder, simulation, params_path):
    """SNDR of the -3 dBFS tone from the in-band noise averaged over the seeds."""
    signal_power = []
    noise_power = []
    for seed in TONE_SEEDS:
        run_model(folder, params_path, f"+amplitude_dbfs={TONE_DBFS}", f"+cycles={TONE_CYCLES}",
                  f"+seed={seed}", simulation=simulation)
        analysis = sndr.analyse(read_bits(folder))
        assert analysis.tone_bin == TONE_CYCLES
        signal_power.append(analysis.signal_power)
        noise_power.append(analysis.noise_power)
        print(f"{params_path.name} seed {seed}: SNDR {analysis.sndr_db:.2f} dB", flush=True)
    return 10 * math.log10(np.mean(signal_power) / np.mean(noise_power))


def test_second_integrator_errors_barely_move_sndr(tmp_path):
    # One run scatters by about 1 dB, so the in-band noise is averaged over 32 seeds.
    simulation = compile_model(tmp_path)
    realistic = mean_tone_sndr(tmp_path, simulation, CASES / "model_integrator2_realistic.params")
    worse = mean_tone_sndr(tmp_path, simulation, CASES / "model_integrator2_worse.params")
    print(f"second integrator realistic (gain 2000, eps 1e-4, vos 1 mV, cp 50 fF): SNDR {realistic:.2f} dB",
          flush=True)
    print(f"second integrator ten times worse (gain 200, eps 1e-3, vos 10 mV, cp 500 fF): SNDR {worse:.2f} dB",
          flush=True)
    print(f"change {worse - realistic:+.2f} dB over {len(TONE_SEEDS)} seeds", flush=True)
    assert abs(worse - realistic) < 0.5

"""Model parameter extraction tests"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import model_parameters  # noqa: E402
from model_parameters import ParameterError  # noqa: E402


def settling_waveform(tau, start=0.1, final=0.5, slew_s=20e-9, stop_s=240e-9):
    """Linear slew to 20% of the step, then an exponential tail with time constant tau."""
    time_s = np.linspace(0, stop_s, 4801)
    step = final - start
    remaining = np.where(time_s < slew_s, 1 - 0.8 * time_s / slew_s,
                         0.2 * np.exp(-(time_s - slew_s) / tau))
    return time_s, final - step * remaining


# Settling fit

@pytest.mark.parametrize("tau", [8e-9, 17e-9, 30e-9])
def test_settling_fit_finds_the_time_constant(tau):
    time_s, value = settling_waveform(tau)
    print(f"tau {tau * 1e9:g} ns")
    fitted = model_parameters.settling_time_constant(time_s, value, 0.1, 0.5)
    assert fitted == pytest.approx(tau, rel=0.02)


def test_settling_fit_of_a_falling_step():
    time_s, value = settling_waveform(17e-9, start=0.5, final=0.1)
    assert model_parameters.settling_time_constant(time_s, value, 0.5, 0.1) == pytest.approx(17e-9, rel=0.02)


def test_settling_fit_reads_only_the_window_from_ten_to_one_percent():
    # A slower tail below 1% must not move the fit, and a faster one above 10% neither.
    tau = 17e-9
    time_s, value = settling_waveform(tau, stop_s=400e-9)
    error = (0.5 - value) / 0.4
    slow = error < 0.01
    t_one = time_s[np.argmax(slow)]
    error[slow] = 0.01 * np.exp(-(time_s[slow] - t_one) / (5 * tau))
    value = 0.5 - 0.4 * error
    fitted = model_parameters.settling_time_constant(time_s, value, 0.1, 0.5, upper=0.1, lower=0.01)
    assert fitted == pytest.approx(tau, rel=0.05)


def test_settling_fit_window_must_run_from_ten_to_one_percent():
    time_s, value = settling_waveform(17e-9)
    with pytest.raises(ParameterError, match="not a window"):
        model_parameters.settling_time_constant(time_s, value, 0.1, 0.5, upper=0.01, lower=0.1)


def test_settling_fit_fails_without_a_tail_below_one_percent():
    time_s, value = settling_waveform(17e-9, stop_s=60e-9)
    with pytest.raises(ParameterError, match="does not fall below"):
        model_parameters.settling_time_constant(time_s, value, 0.1, 0.5)


def test_settling_fit_fails_on_a_zero_step():
    time_s = np.linspace(0, 1e-7, 100)
    with pytest.raises(ParameterError, match="zero"):
        model_parameters.settling_time_constant(time_s, np.zeros(100), 0.0, 0.0)


# Capacitor sums

def test_capacitor_units_and_groups():
    subcircuits = model_parameters.read_subcircuits(CASES / "model_capacitors.spice")
    units = model_parameters.capacitor_units(subcircuits["integrator1"])
    print(f"{len(units)} units")
    assert len(units) == 7
    assert model_parameters.group_units(units, ("s_p", "cs_p")) == [(10, 10), (10, 10)]
    assert model_parameters.group_units(units, ("g_p", "s_p")) == [(10, 10)]
    assert model_parameters.group_units(units, ("ci_p", "outp")) == [(6, 6)] * 3


def test_wiring_in_parallel_and_on_the_summing_node():
    subcircuits = model_parameters.read_subcircuits(CASES / "model_capacitors.spice")
    wiring = model_parameters.plain_capacitors(subcircuits["integrator1"])
    assert model_parameters.wiring_between(wiring, ("s_p", "cs_p")) == pytest.approx(10e-15)
    assert model_parameters.wiring_between(wiring, ("ci_p", "outp")) == pytest.approx(5e-15)

    # 100 fF and 50 fF to ground, 20 fF to the opposite summing node counted twice
    parasitic = model_parameters.summing_node_parasitic(wiring, model_parameters.INTEGRATOR1_GROUPS)
    assert parasitic == pytest.approx(190e-15)


def test_spice_numbers():
    assert model_parameters.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert model_parameters.spice_number("20f") == pytest.approx(20e-15)
    assert model_parameters.spice_number("2meg") == pytest.approx(2e6)
    assert model_parameters.spice_number("15.65") == pytest.approx(15.65)
    with pytest.raises(ParameterError):
        model_parameters.spice_number("w")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        model_parameters.read_subcircuits(tmp_path / "none.spice")


# Deck output

def test_measures_are_read():
    values = model_parameters.read_measures("x = 1\nstep_final_v = 4.0e-01\n", ["step_final_v"])
    assert values == {"step_final_v": 0.4}


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "not printed"),
    ("step_final_v = abc\n", "not a number"),
    ("step_final_v = 1e30\n", "found nothing"),
    ("step_final_v = nan\n", "found nothing"),
    ("", "not printed"),
])
def test_missing_or_garbled_measures_fail(text, message):
    with pytest.raises(ParameterError, match=message):
        model_parameters.read_measures(text, ["step_final_v"])


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        model_parameters.read_columns(tmp_path / "settling.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1e-9 0.1\n2e-9 x\n")
    with pytest.raises(ParameterError, match="does not parse"):
        model_parameters.read_columns(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text("1e-9\n2e-9\n")
    with pytest.raises(ParameterError, match="columns"):
        model_parameters.read_columns(short, 2)


def test_noise_integral(tmp_path):
    # 10 nV/rtHz flat from 1 MHz to 101 MHz gives 1e-8 V^2
    frequency = np.linspace(1e6, 101e6, 201)
    spectrum = tmp_path / "noise.dat"
    np.savetxt(spectrum, np.column_stack([frequency, np.full(201, 10e-9)]))
    assert model_parameters.integrated_variance(spectrum) == pytest.approx(1e-8, rel=1e-9)


def test_unfilled_placeholder_fails(tmp_path):
    with pytest.raises(ParameterError, match="unfilled"):
        model_parameters.write_deck("title\n.include @HEADER@\n", tmp_path / "deck", {})


def test_corner_settings_must_be_set(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ParameterError, match="not set"):
        model_parameters.corner_settings()


# Parameter file

def write_parameters(path, skip=None, extra=""):
    lines = [f"{name} = 1e-12" for name in model_parameters.PARAMETER_NAMES if name != skip]
    path.write_text("# test\n\n" + "\n".join(lines) + "\n" + extra)
    return path


def test_parameter_file_is_read(tmp_path):
    parameters = model_parameters.read_parameter_file(write_parameters(tmp_path / "model.params"))
    assert set(parameters) == set(model_parameters.PARAMETER_NAMES)


@pytest.mark.parametrize("skip, extra, message", [
    ("voc", "", "missing voc"),
    (None, "gain1 2000\n", "expected 'name = value'"),
    (None, "gain1 = high\n", "not a number"),
])
def test_bad_parameter_file_fails(tmp_path, skip, extra, message):
    path = write_parameters(tmp_path / "model.params", skip, extra)
    with pytest.raises(ParameterError, match=message):
        model_parameters.read_parameter_file(path)

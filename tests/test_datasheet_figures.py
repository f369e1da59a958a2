"""Tests of the datasheet's noise terms and its reading of sign-off values"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_figures  # noqa: E402


def test_sampled_noise_terms():
    # 4kT/Cs over OSR at 300 K and 2 pF is 6.47e-11 V^2, offset storage half of it at equal capacitors
    parameters = {"temp_c": 26.85, "cs1": 2e-12, "coff1": 2e-12, "vn_ota1_v2": 1.28e-8}
    sampling, storage, ota = datasheet_figures.sampled_noise(parameters)
    assert sampling == pytest.approx(6.470e-11, rel=1e-3)
    assert storage == pytest.approx(sampling / 2, rel=1e-9)
    assert ota == pytest.approx(1.0e-10, rel=1e-9)


def test_sampled_noise_follows_temperature_and_capacitor():
    cold = {"temp_c": 0.0, "cs1": 2e-12, "coff1": 4e-12, "vn_ota1_v2": 0.0}
    hot = dict(cold, temp_c=110.0)
    assert datasheet_figures.sampled_noise(hot)[0] / datasheet_figures.sampled_noise(cold)[0] == \
        pytest.approx(383.15 / 273.15)
    sampling, storage, _ = datasheet_figures.sampled_noise(cold)
    assert storage == pytest.approx(sampling / 4)


def test_transistor_density_reads_each_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "ones_density,typical x=-0.6,-0.002083,,schematic\n"
                      "ones_density,slow_cold x=0.6,0.003125,,schematic\n"
                      "supply_current,typical x=0.0,299.4,uA,schematic\n")
    points = datasheet_figures.transistor_density(values)
    assert points == {"typical": [(-0.6, -0.002083)], "slow_cold": [(0.6, 0.003125)]}


def test_transistor_density_refuses_garbled_place(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nones_density,typical,-0.002,,schematic\n")
    with pytest.raises(datasheet_figures.FigureError):
        datasheet_figures.transistor_density(values)


def test_transistor_density_refuses_a_file_without_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet_figures.FigureError):
        datasheet_figures.transistor_density(values)

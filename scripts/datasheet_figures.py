#!/usr/bin/env python3
"""Datasheet curves and tables from the model and the benches"""

import argparse
import csv
import datetime
import math
import os
import pathlib
import sys

import matplotlib
import numpy as np

import sndr
from loop_model import ModelError, compile_model, simulate
from model_parameters import ParameterError, read_parameter_file
from model_sndr import CLOCKS, TONE_CYCLES

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

BOLTZMANN = 1.380649e-23
OSR = sndr.SAMPLE_RATE_HZ / (2 * sndr.BAND_HZ)
AMPLITUDES_DBFS = [-90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1]
DENSITY_INPUTS = [round(-0.9 + 0.1 * k, 1) for k in range(19)]
DENSITY_CLOCKS = 224
DENSITY_SETTLING = 32
STEP_PHASE_AFTER_S = 8.5e-6
GENERATOR = "scripts/datasheet_figures.py"


class FigureError(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Make the datasheet's curves and tables.")
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=FILE",
                        help="model parameters of a corner, as model_sndr wrote them (repeatable)")
    parser.add_argument("--values", help="values.csv of a whole signoff run, for the transistor ones-density")
    parser.add_argument("--settling", help="settling.dat written by integrator1_settling at its worst corner")
    parser.add_argument("--settling-corner", default="slow_hot")
    parser.add_argument("--work", default="build/datasheet", help="folder for model runs")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs and the generated RST")
    return parser.parse_args(argv)


def corner_files(entries):
    files = {}
    for entry in entries:
        corner, _, path = entry.partition("=")
        if not corner or not path:
            raise FigureError(f"--params {entry}: expected CORNER=FILE")
        if not pathlib.Path(path).is_file():
            raise FigureError(f"--params {entry}: {path} is missing")
        files[corner] = pathlib.Path(path).resolve()
    return files


def tone(binary, parameter_file, folder, amplitude_dbfs, seed=1):
    folder.mkdir(parents=True, exist_ok=True)
    bits = simulate(binary, parameter_file, folder / "bits.txt", CLOCKS,
                    [f"+amplitude_dbfs={amplitude_dbfs:g}", f"+cycles={TONE_CYCLES}"], seed)
    return bits


def sweep(binary, parameter_file, folder):
    """SNDR against amplitude; a record with no tone found is kept as a miss."""
    rows = []
    for amplitude in AMPLITUDES_DBFS:
        print(f"  {amplitude:+d} dBFS", flush=True)
        bits = tone(binary, parameter_file, folder / f"tone_{amplitude}", amplitude)
        try:
            analysis = sndr.analyse(bits)
            if analysis.tone_bin != TONE_CYCLES:
                rows.append((amplitude, None, f"largest bin {analysis.tone_bin}, not the tone"))
            else:
                rows.append((amplitude, analysis.sndr_db, ""))
        except sndr.SndrError as error:
            rows.append((amplitude, None, str(error)))
    return rows


def noiseless_copy(parameter_file, folder):
    """The same parameters with kT/C and OTA noise taken out, for the quantisation share."""
    parameters = read_parameter_file(parameter_file)
    parameters.update(temp_c=-273.15, vn_ota1_v2=0.0, vn_ota2_v2=0.0)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "noiseless.params"
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    return parameters, path


def sampled_noise(parameters):
    """In-band kT/C of sampling and of offset storage, and the OTA estimate, in V^2."""
    kelvin = parameters["temp_c"] + 273.15
    sampling = 4 * BOLTZMANN * kelvin / parameters["cs1"] / OSR
    storage = 2 * BOLTZMANN * kelvin / parameters["coff1"] / OSR
    return sampling, storage, parameters["vn_ota1_v2"] / OSR


def error_budget(binary, parameter_file, folder):
    """In-band noise of each source, input-referred, at -3 dBFS."""
    parameters = read_parameter_file(parameter_file)
    sampling, storage, ota = sampled_noise(parameters)

    # quantisation and loop errors from a run without noise
    _, quiet = noiseless_copy(parameter_file, folder)
    full_scale = parameters["vref"]
    quiet_bits = tone(binary, quiet, folder / "quiet", -3.0)
    noisy_bits = tone(binary, parameter_file, folder / "noisy", -3.0)
    quantisation = sndr.analyse(quiet_bits).noise_power * full_scale ** 2
    analysis = sndr.analyse(noisy_bits)
    model_noise = analysis.noise_power * full_scale ** 2
    signal = analysis.signal_power * full_scale ** 2
    return {"sampling": sampling, "storage": storage, "ota": ota, "quantisation": quantisation,
            "model": model_noise, "signal": signal, "sndr_db": analysis.sndr_db}


def density_curve(binary, parameter_file, folder):
    counts = []
    for x in DENSITY_INPUTS:
        run = folder / f"dc_{x:+.1f}"
        run.mkdir(parents=True, exist_ok=True)
        bits = simulate(binary, parameter_file, run / "bits.txt", DENSITY_CLOCKS, [f"+dc={x:g}"])
        counted = bits[DENSITY_SETTLING:]
        counts.append(float(np.mean(counted)) - (1 + x) / 2)
    return counts


def transistor_density(values_path):
    points = {}
    with open(values_path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "ones_density":
                continue
            corner, _, condition = row["where"].partition(" x=")
            if not condition:
                raise FigureError(f"{values_path}: unparsed place '{row['where']}'")
            points.setdefault(corner, []).append((float(condition), float(row["value"])))
    if not points:
        raise FigureError(f"{values_path}: no ones_density rows")
    return points


def plot_spectrum(bits, path, corner):
    power = sndr.spectrum_power(sndr.bipolar(bits))
    frequency = np.arange(len(power)) * sndr.SAMPLE_RATE_HZ / len(bits)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    # a full-scale sine of +-1 carries 0.5
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.6)
    axes.axvline(sndr.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"Model output spectrum, -3 dBFS at 968.75 Hz, {corner}")
    axes.set_ylim(-180, 10)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def plot_sweep(sweeps, path):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, rows in sweeps.items():
        points = [(amplitude, value) for amplitude, value, _ in rows if value is not None]
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    axes.axhline(74, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 8 kHz (dB)")
    axes.set_title("Model SNDR against amplitude")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(figure, path)


def plot_density(model_errors, transistor_points, path, corner):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(DENSITY_INPUTS, model_errors, marker="o", markersize=3, label=f"model, {corner}")
    for name, points in sorted(transistor_points.items()):
        points.sort()
        axes.plot(*zip(*points), marker="s", linestyle="none", markersize=4, label=f"transistors, {name}")
    axes.axhline(0.03, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.03, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("DC input x (fraction of full scale)")
    axes.set_ylabel("ones-density error")
    axes.set_title("Ones-density minus (1 + x)/2 over 192 clocks")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def plot_settling(path_in, path, corner):
    data = np.loadtxt(path_in)
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 10:
        raise FigureError(f"{path_in}: expected time, X1, time and ph2 columns")

    # show the step's ph2, from its rise
    time, value, phase = data[:, 0], data[:, 1], data[:, 3]
    rising = np.where((time > STEP_PHASE_AFTER_S) & (phase > phase.max() / 2))[0]
    if not len(rising):
        raise FigureError(f"{path_in}: no ph2 after {STEP_PHASE_AFTER_S * 1e6:g} us")
    start = time[rising[0]]
    shown = (time >= start) & (time <= start + 250e-9)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot((time[shown] - start) * 1e9, value[shown], linewidth=0.8)
    axes.set_xlabel("time from the rise of ph2 (ns)")
    axes.set_ylabel("X1, differential (V)")
    axes.set_title(f"First integrator, largest step, extracted, {corner}")
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR})
    pyplot.close(figure)
    print(f"wrote {path}", flush=True)


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def write_tables(path, sweeps, budget, budget_corner, sources, values):
    lines = [f".. generated by {GENERATOR}, do not edit by hand", ""]
    lines += [f"Written on {datetime.date.today().isoformat()} from model runs of {CLOCKS} clocks, seed 1, "
              "with the parameters in " +
              ", ".join(f"``{os.path.relpath(file)}`` ({corner})" for corner, file in sources.items()) + "."]
    if values:
        lines += [f"The transistor points of the ones-density curve come from ``{values}``."]
    lines += [""]
    header = ["Amplitude (dBFS)"] + [f"SNDR, {corner} (dB)" for corner in sweeps]
    rows = []
    for index, amplitude in enumerate(AMPLITUDES_DBFS):
        cells = [f"{amplitude:+d}"]
        for corner_rows in sweeps.values():
            _, value, reason = corner_rows[index]
            cells.append(f"{value:.1f}" if value is not None else "no tone found")
        rows.append(cells)
    lines += [".. _sndr-sweep:", "", rst_table(header, rows), ""]

    total = budget["sampling"] + budget["storage"] + budget["ota"] + budget["quantisation"]
    entries = [("kT/C of sampling, 4kT/Cs1", budget["sampling"]),
               ("kT/C of offset storage, 2kT/Coff1", budget["storage"]),
               ("OTA noise of ota1 (estimate from .noise)", budget["ota"]),
               ("quantisation and loop errors (model without noise)", budget["quantisation"]),
               ("sum", total),
               ("model with every term", budget["model"])]
    rows = [[name, f"{value:.3g}", f"{10 * math.log10(budget['signal'] / value):.1f}"] for name, value in entries]
    lines += [".. _error-budget:", "",
              f"In-band noise at -3 dBFS, referred to the input, at {budget_corner}:", "",
              rst_table(["Source", "Noise (V^2)", "SNR alone (dB)"], rows), ""]
    pathlib.Path(path).write_text("\n".join(lines))
    print(f"wrote {path}", flush=True)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        files = corner_files(arguments.params)
        work = pathlib.Path(arguments.work).resolve()
        doc = pathlib.Path(arguments.doc)
        binary = compile_model(work)
        first = next(iter(files))

        # sweeps at every corner given
        sweeps = {}
        for corner, path in files.items():
            print(f"sweeping the amplitude at {corner}", flush=True)
            sweeps[corner] = sweep(binary, path, work / corner)

        # spectrum, budget and ones-density at the first corner
        print(f"error budget at {first}", flush=True)
        budget = error_budget(binary, files[first], work / first / "budget")
        plot_spectrum(tone(binary, files[first], work / first / "spectrum", -3.0), doc / "model_spectrum.png", first)
        plot_sweep(sweeps, doc / "sndr_sweep.png")
        print(f"ones-density against x at {first}", flush=True)
        errors = density_curve(binary, files[first], work / first / "density")
        points = transistor_density(arguments.values) if arguments.values else {}
        plot_density(errors, points, doc / "ones_density.png", first)
        if arguments.settling:
            plot_settling(arguments.settling, doc / "settling.png", arguments.settling_corner)
        write_tables(doc / "datasheet_figures.rst", sweeps, budget, first, files, arguments.values)
    except (FigureError, ModelError, ParameterError, sndr.SndrError, OSError, ValueError) as error:
        print(f"datasheet_figures: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

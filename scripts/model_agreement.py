#!/usr/bin/env python3
"""Ones-count of the loop model against the transistor modulator at x = +0.6"""

import argparse
import pathlib
import sys

import numpy as np

import model_parameters
from bitstream import BitstreamError, read_wrdata
from loop_model import ModelError, compile_model, simulate
from model_parameters import ParameterError
from ones_density import COUNTED_DECISIONS, SETTLING_DECISIONS, decisions

ROOT = pathlib.Path(__file__).resolve().parents[1]
X = 0.6
MODULATOR = ROOT / "circuits" / "modulator.spice"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Compare the loop model's ones with the transistor modulator's.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def model_ones(folder, parameter_file):
    clocks = SETTLING_DECISIONS + COUNTED_DECISIONS
    binary = compile_model(folder)
    print(f"running the model for {clocks} clocks at x = {X:+g}", flush=True)
    bits = simulate(binary, parameter_file, folder / "bits.txt", clocks, [f"+dc={X:g}"])
    return int(np.count_nonzero(bits[SETTLING_DECISIONS:]))


def transistor_ones(settings, folder, log):
    deck = model_parameters.write_deck(
        model_parameters.TEMPLATES / "modulator_dc.sp", folder,
        {"HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"],
         "MODULATOR": MODULATOR, "X": f"{X:g}"})
    _, elapsed = model_parameters.run_deck(deck, log)
    waveforms = read_wrdata(folder / "bitstream.dat")
    bits = decisions(waveforms, settings["SIGNOFF_VDD"])
    return int(np.count_nonzero(bits)), elapsed


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        settings = model_parameters.corner_settings()
        folder = pathlib.Path(arguments.dir or settings["SIGNOFF_DIR"])

        # transistor modulator through the signoff netlist
        transistor_count, elapsed = transistor_ones(settings, folder / "model_decks" / "modulator_dc",
                                                    model_parameters.Log())

        # parameters, then the model
        parameter_file, parameters = model_parameters.run_extraction(folder)
        model_count = model_ones(folder / "model", parameter_file)
    except (ParameterError, ModelError, BitstreamError) as error:
        print(f"model_agreement: error: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"info: parameter {name} {value:.6g}")
    print(f"info: model ones {model_count} of {COUNTED_DECISIONS}, decisions {SETTLING_DECISIONS} "
          f"to {SETTLING_DECISIONS + COUNTED_DECISIONS - 1}")
    print(f"info: transistor ones {transistor_count} of {COUNTED_DECISIONS}, modulator run {elapsed:.0f} s")
    print(f"count_difference = {model_count - transistor_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

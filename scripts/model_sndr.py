#!/usr/bin/env python3
"""SNDR of the loop model at the signoff corner"""

import argparse
import pathlib
import sys

import numpy as np

import model_parameters
from loop_model import ModelError, compile_model, simulate
from model_parameters import ParameterError
from sndr import BAND_HZ, SAMPLE_RATE_HZ, SndrError, sndr_db

CLOCKS = 2 ** 16
AMPLITUDE_DBFS = -3.0
TONE_CYCLES = 31


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Measure the loop model's SNDR with parameters from this corner.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        settings = model_parameters.corner_settings()
        folder = pathlib.Path(arguments.dir or settings["SIGNOFF_DIR"])

        # parameters from the corner's decks
        parameter_file, parameters = model_parameters.run_extraction(folder)

        # model with a -3 dBFS tone
        model_folder = folder / "model"
        binary = compile_model(model_folder)
        print(f"running the model for {CLOCKS} clocks, {AMPLITUDE_DBFS:g} dBFS at {TONE_CYCLES} cycles", flush=True)
        bits = simulate(binary, parameter_file, model_folder / "bits.txt", CLOCKS,
                        [f"+amplitude_dbfs={AMPLITUDE_DBFS:g}", f"+cycles={TONE_CYCLES}"])
        figure = sndr_db(bits, SAMPLE_RATE_HZ, BAND_HZ)
    except (ParameterError, ModelError, SndrError) as error:
        print(f"model_sndr: error: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"info: parameter {name} {value:.6g}")
    print(f"info: tone {TONE_CYCLES * SAMPLE_RATE_HZ / CLOCKS:g} Hz, {int(np.count_nonzero(bits))} ones of {CLOCKS}")
    print(f"sndr_db = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

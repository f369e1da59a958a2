#!/usr/bin/env python3
"""Ones-density of the modulator_dc bench"""

import argparse
import os
import pathlib
import sys

import numpy as np

from bitstream import BitstreamError, falling_edges, read_wrdata, sample_bits

WAVEFORM_FILE = "bitstream.dat"
SETTLING_DECISIONS = 32
COUNTED_DECISIONS = 192
SAMPLE_LEAD_S = 20e-9
VDD_RANGE_V = (1.0, 2.5)
X_RANGE = (-1.0, 1.0)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Count the ones of the modulator_dc bitstream.")
    parser.add_argument("--dir", help="run folder holding bitstream.dat (default $SIGNOFF_DIR, else here)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--x", help="DC input as a fraction of full scale (default $SIGNOFF_X)")
    return parser.parse_args(argv)


def number_setting(name, value, environment_name, limits):
    if value is None:
        value = os.environ.get(environment_name)
    if value is None:
        raise BitstreamError(f"{name} is not given (--{name} or {environment_name})")
    try:
        number = float(value)
    except ValueError:
        raise BitstreamError(f"{name} = '{value}' is not a number") from None
    if not limits[0] <= number <= limits[1]:
        raise BitstreamError(f"{name} = {number} is outside {limits[0]} to {limits[1]}")
    return number


def run_folder(directory):
    return pathlib.Path(directory or os.environ.get("SIGNOFF_DIR") or ".")


def decisions(waveforms, vdd):
    """Decisions of the counted window, each read just before the next falling edge."""
    edges = falling_edges(waveforms.clock_time, waveforms.clock, vdd)
    needed = SETTLING_DECISIONS + COUNTED_DECISIONS + 1
    if len(edges) < needed:
        raise BitstreamError(f"found {len(edges)} falling clock edges, need {needed}")

    # Decision k is made at edge k and read before edge k + 1
    following = edges[SETTLING_DECISIONS + 1:needed]
    return sample_bits(waveforms.bit_time, waveforms.bit, following - SAMPLE_LEAD_S, vdd)


def count(directory, vdd, x):
    """Print the ones and density error of a run folder, and return its decisions."""
    path = run_folder(directory) / WAVEFORM_FILE
    print(f"reading {path} at vdd {vdd} V, input {x} of full scale", flush=True)
    bits = decisions(read_wrdata(path), vdd)

    ones = int(np.count_nonzero(bits))
    density = ones / COUNTED_DECISIONS
    print(f"counted decisions {SETTLING_DECISIONS} to {SETTLING_DECISIONS + COUNTED_DECISIONS - 1}")
    print(f"ones = {ones}")
    print(f"density = {density:.6f}")
    print(f"density_error = {density - (1 + x) / 2:+.6f}")
    return bits


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        vdd = number_setting("vdd", arguments.vdd, "SIGNOFF_VDD", VDD_RANGE_V)
        x = number_setting("x", arguments.x, "SIGNOFF_X", X_RANGE)
        count(arguments.dir, vdd, x)
    except BitstreamError as error:
        print(f"ones_density: error: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())

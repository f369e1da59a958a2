#!/usr/bin/env python3
"""Spread of merged fingers"""

import argparse
import math
import pathlib
import re
import statistics
import sys

BENCH = "merged_fingers"
FIGURES = ("vgs_fingers_mv", "vgs_merged_mv")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class SpreadError(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Compare the mismatch spread of the fingers and the merged device.")
    parser.add_argument("--samples", required=True, help="output folder of the sampled signoff sim run")
    parser.add_argument("--count", type=int, required=True, help="number of samples the run was asked for")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--nominal", action="append", default=[], metavar="CORNER=FOLDER",
                        help="output folder of a run without mismatch at CORNER")
    return parser.parse_args(argv)


def read_figures(log_path):
    if not log_path.is_file():
        raise SpreadError(f"{log_path}: missing")
    values = {}
    for line in log_path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in values:
                raise SpreadError(f"{log_path}: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpreadError(f"{log_path}: {match.group(1)} = '{match.group(2)}' is not a number") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SpreadError(f"{log_path}: no {', '.join(missing)}")
    return values


def read_samples(folder, corner, count):
    bench_folder = pathlib.Path(folder) / "spec" / BENCH
    found = sorted(bench_folder.glob(f"{corner}_sample_*"))
    expected = {bench_folder / f"{corner}_sample_{index}" for index in range(1, count + 1)}
    if set(found) != expected:
        raise SpreadError(f"{bench_folder}: found {len(found)} sample folders at {corner}, expected exactly 1 to {count}")
    return [read_figures(path / "run.log") for path in sorted(found)]


def read_nominal(setting):
    corner, separator, folder = setting.partition("=")
    if not separator or not corner or not folder:
        raise SpreadError(f"--nominal '{setting}' is not CORNER=FOLDER")
    return corner, read_figures(pathlib.Path(folder) / "spec" / BENCH / corner / "run.log")


def main(argv=None):
    arguments = parse_arguments(argv)
    if arguments.count < 2:
        print("error: --count must be at least 2", file=sys.stderr)
        return 1

    try:
        # Report the runs without mismatch first
        for setting in arguments.nominal:
            corner, values = read_nominal(setting)
            difference = values["vgs_merged_mv"] - values["vgs_fingers_mv"]
            print(f"nominal {corner}: fingers {values['vgs_fingers_mv']:.3f} mV, "
                  f"merged {values['vgs_merged_mv']:.3f} mV, merged - fingers {difference:+.3f} mV")

        print(f"reading {arguments.count} samples at {arguments.corner} from {arguments.samples}")
        samples = read_samples(arguments.samples, arguments.corner, arguments.count)
    except SpreadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Summarise each version
    count = len(samples)
    means = {}
    sigmas = {}
    for name in FIGURES:
        values = [sample[name] for sample in samples]
        means[name] = statistics.fmean(values)
        sigmas[name] = statistics.stdev(values)
        print(f"{name}: mean {means[name]:.3f} mV, sigma {sigmas[name]:.4f} mV over {count} samples")

    # Compare the spreads
    # Every instance draws its own mismatch, so the two estimates are independent and
    # each carries a relative error of 1/sqrt(2(N - 1)).
    ratio = sigmas["vgs_merged_mv"] / sigmas["vgs_fingers_mv"]
    ratio_error = ratio / math.sqrt(count - 1)
    print(f"sigma merged / fingers = {ratio:.4f} +- {ratio_error:.4f} (1 sigma)")

    # Compare the means
    shift = means["vgs_merged_mv"] - means["vgs_fingers_mv"]
    shift_error = math.sqrt((sigmas["vgs_merged_mv"] ** 2 + sigmas["vgs_fingers_mv"] ** 2) / count)
    shift_percent = 100 * shift / means["vgs_fingers_mv"]
    print(f"mean merged - fingers = {shift:+.3f} +- {shift_error:.3f} mV ({shift_percent:+.3f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

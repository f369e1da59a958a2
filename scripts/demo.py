#!/usr/bin/env python3
"""Modulator bitstream through the decimator"""

import argparse
import math
import pathlib
import re
import shutil
import sys
import tomllib

import numpy as np

from bitstream import BitstreamError, read_wrdata
from decimator_bench import RATIO, ROOT, RTL, TAPS, BenchError, read_words, run
from ones_density import COUNTED_DECISIONS, SETTLING_DECISIONS, WAVEFORM_FILE, decisions

TESTBENCH = ROOT / "benches" / "decimator_stream_tb.sv"
BENCH = "modulator_dc"
HALF_SCALE_WORD = 16384

# Words before the first whose 94 taps all fall on counted decisions
FILL_WORDS = math.ceil((TAPS - RATIO) / RATIO)

DENSITY = re.compile(r"^density = (\S+)$", re.M)


class DemoError(Exception):
    pass


def progress(message):
    print(f"demo: {message}", flush=True)


def expected_word(x):
    return HALF_SCALE_WORD * (1 + x)


def corner_vdd(config, corner):
    """Supply of a corner, from the configuration or the files it includes."""
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise DemoError(f"{path} is missing")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DemoError(f"{path}: {error}") from None
        for entry in table.get("corner", []):
            if entry.get("name") == corner:
                return float(entry["vdd"])
        included = table.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
    raise DemoError(f"corner {corner} is not in {config}")


def run_folder(out):
    """The one run folder of the bench under a signoff --out folder."""
    folders = sorted(path.parent for path in (pathlib.Path(out) / "spec" / BENCH).glob(f"*/{WAVEFORM_FILE}"))
    if len(folders) != 1:
        raise DemoError(f"expected one {BENCH} run with {WAVEFORM_FILE} under {out}, found {len(folders)}")
    return folders[0]


def bench_density(folder):
    """The density that the bench's ones_density.py printed into its post log."""
    log = folder / "post.log"
    if not log.is_file():
        raise DemoError(f"{log} is missing")
    found = DENSITY.findall(log.read_text())
    if len(found) != 1:
        raise DemoError(f"{log} holds {len(found)} 'density = ' lines, expected 1")
    try:
        return float(found[0])
    except ValueError:
        raise DemoError(f"{log}: density '{found[0]}' is not a number") from None


def decimate(bits, work):
    """Words of rtl/decimator.sv for the bits, one word a frame after reset."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise DemoError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    bits_path = work / "bits.txt"
    words_path = work / "words.txt"
    bits_path.write_text("".join(f"{bit}\n" for bit in bits))
    words_path.unlink(missing_ok=True)

    # compile and stream
    simulation = work / "decimator_stream_tb.vvp"
    try:
        run(["iverilog", "-g2012", "-o", simulation, RTL, TESTBENCH], work / "compile.log")
        run(["vvp", "-n", simulation, f"+bits={bits_path}", f"+words={words_path}"], work / "run.log")
        words = read_words(words_path)
    except BenchError as error:
        raise DemoError(str(error)) from None
    if len(words) != len(bits) // RATIO:
        raise DemoError(f"{len(words)} words from {len(bits)} bits, expected {len(bits) // RATIO}")
    return words


def word_table(words, x):
    expected = expected_word(x)
    lines = [f"{'word':>4}  {'decisions':>9}  {'code':>5}  {'16384(1 + x)':>12}  {'difference':>10}"]
    for index, word in enumerate(words):
        first = SETTLING_DECISIONS + RATIO * index
        span = f"{first}-{first + RATIO - 1}"
        if index < FILL_WORDS:
            lines.append(f"{index:>4}  {span:>9}  {word:>5}  {'fill':>12}")
        else:
            lines.append(f"{index:>4}  {span:>9}  {word:>5}  {expected:>12.1f}  {word - expected:>+10.1f}")
    return lines


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Feed the modulator_dc bitstream through the decimator RTL.")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="the --out folder of signoff sim")
    parser.add_argument("--x", required=True, type=float, help="DC input of the run, as a fraction of full scale")
    parser.add_argument("--corner", default="typical", help="corner of the run (default %(default)s)")
    parser.add_argument("--config", default=ROOT / "signoff" / "adc.toml", type=pathlib.Path,
                        help="configuration that names the corner (default signoff/adc.toml)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        # decisions of the counted window
        vdd = corner_vdd(arguments.config, arguments.corner)
        folder = run_folder(arguments.out)
        progress(f"reading {folder / WAVEFORM_FILE} at vdd {vdd} V")
        bits = decisions(read_wrdata(folder / WAVEFORM_FILE), vdd)
        density = bench_density(folder)
        ones = int(np.count_nonzero(bits))
        if abs(ones / COUNTED_DECISIONS - density) > 0.5 / COUNTED_DECISIONS:
            raise DemoError(f"the bench printed density {density}, "
                            f"but {ones} of the {len(bits)} decisions read here are ones")

        # words from the RTL
        work = arguments.out.resolve() / "decimator"
        progress(f"streaming {len(bits)} decisions through {RTL.relative_to(ROOT)} in Icarus, files in {work}")
        words = decimate(bits, work)
    except (BitstreamError, DemoError) as error:
        print(f"demo: error: {error}", file=sys.stderr, flush=True)
        return 1

    # words beside the ideal code
    print(f"decimator words at x = {arguments.x:+g}, decisions counted from {SETTLING_DECISIONS}")
    for line in word_table(words, arguments.x):
        print(line)
    full = words[FILL_WORDS:]
    print(f"The first {FILL_WORDS} words are the fill, since their taps reach back past decision "
          f"{SETTLING_DECISIONS} into the reset filter.")
    if len(full):
        print(f"mean of words {FILL_WORDS} to {len(words) - 1} = {full.mean():.1f}, "
              f"16384(1 + x) = {expected_word(arguments.x):.1f}")
    print(f"ones-density of decisions {SETTLING_DECISIONS} to {SETTLING_DECISIONS + COUNTED_DECISIONS - 1} "
          f"= {density:.6f} ({ones} ones), (1 + x)/2 = {(1 + arguments.x) / 2:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Decimator bench in Icarus"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

import sndr

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "decimator.sv"
TESTBENCH = ROOT / "benches" / "decimator_tb.sv"
MODEL = ROOT / "model" / "modulator_model.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_ideal.params"

RATIO = 32
TAPS = 3 * (RATIO - 1) + 1
FS = 2.048e6
BAND = 8000.0

# -3 dBFS tone of 7 cycles over 16384 clocks (875 Hz)
MODEL_CLOCKS = 16384
MODEL_ARGS = ["+clocks=16384", "+seed=1", "+amplitude_dbfs=-3", "+cycles=7"]

IMPULSE_START = 64
IMPULSE_SPACING = 256

SUMMARY = re.compile(r"^summary: (\d+) failed checks, (\d+) unknown output bits, (\d+) words$", re.M)


class BenchError(Exception):
    pass


def progress(message):
    print(f"decimator: {message}", flush=True)


def impulse_positions():
    """One impulse at each of the 32 phases, far enough apart that responses never overlap."""
    return [IMPULSE_START + IMPULSE_SPACING * phase + phase for phase in range(RATIO)]


def impulse_stream():
    positions = impulse_positions()
    bits = np.zeros(positions[-1] + IMPULSE_SPACING, dtype=int)
    bits[positions] = 1
    return bits


def read_path(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def read_bits(path, expected=None):
    try:
        bits = sndr.read_bits(path)
    except sndr.SndrError as error:
        raise BenchError(str(error)) from None
    if expected is not None and len(bits) != expected:
        raise BenchError(f"{path} holds {len(bits)} bits, expected {expected}")
    return bits


def read_words(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    words = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text.isdigit() or int(text) > 0xFFFF:
            raise BenchError(f"{path}:{line_number}: not a 16-bit word: '{text}'")
        words.append(int(text))
    if not words:
        raise BenchError(f"{path} is empty")
    return np.array(words)


def impulse_response(words, positions):
    """Gather the response to one impulse at each phase into one sequence of taps.

    Word m ends on bit 32m+31, so an impulse at bit q shows tap 32m+31-q in word m.
    The window reaches one frame either side of the kernel, so a decimator that
    samples at another phase still yields its whole response.
    """
    words = np.asarray(words, dtype=float)
    response = np.zeros(TAPS + 2 * RATIO)
    for position in positions:
        last = (position + TAPS + 2 * RATIO) // RATIO
        if last >= len(words):
            raise BenchError(f"{len(words)} words are too few for the impulse at bit {position}")
        for index in range(last + 1):
            tap = RATIO * index + RATIO - 1 - position
            if -RATIO <= tap < TAPS + RATIO:
                response[tap + RATIO] += words[index]
    return response


def droop_db(response, frequency=BAND, fs=FS):
    """Loss in dB of the response at frequency against DC, positive for a droop."""
    response = np.asarray(response, dtype=float)
    if response.size == 0 or not np.all(np.isfinite(response)):
        raise BenchError("the impulse response is empty or not finite")
    taps = np.arange(response.size)
    dc = abs(response.sum())
    tone = abs(np.sum(response * np.exp(-2j * np.pi * frequency * taps / fs)))
    if dc == 0 or tone == 0:
        raise BenchError("the impulse response has no gain at DC or at the tone")
    return float(20 * np.log10(dc / tone))


def run(command, log, timeout=600):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {timeout} s") from None
    log.write_text(" ".join(str(part) for part in command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n  " + "\n  ".join(tail))
    return result.stdout


def run_testbench(simulation, bits, words, log):
    output = run(["vvp", "-n", simulation, f"+bits={bits}", f"+words={words}"], log)
    # Relay the cases and the first few failed checks; the log keeps them all.
    shown = 0
    for line in output.splitlines():
        if line.startswith("case "):
            progress(line)
        elif line.startswith("failed:") and shown < 5:
            progress(line)
            shown += 1
    found = SUMMARY.findall(output)
    if len(found) != 1:
        raise BenchError(f"the testbench printed no summary, see {log}")
    failures, unknowns, count = (int(value) for value in found[0])
    if count == 0:
        raise BenchError(f"the decimator produced no words, see {log}")
    return failures, unknowns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=pathlib.Path,
                        help=f"bitstream of {MODEL_CLOCKS} clocks to use in place of the loop model's")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    work = pathlib.Path(folder) if folder else pathlib.Path(tempfile.mkdtemp(prefix="decimator_"))
    work.mkdir(parents=True, exist_ok=True)
    progress(f"working in {work}")

    try:
        # tools and sources
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        sources = (RTL, TESTBENCH) if args.bits else (RTL, TESTBENCH, MODEL, MODEL_PARAMS)
        for source in sources:
            if not source.is_file():
                raise BenchError(f"{source.relative_to(ROOT)} is missing")

        # bitstream from the loop model
        model_bits = work / "model_bits.txt"
        if args.bits:
            progress(f"using the bitstream {args.bits}")
            shutil.copyfile(read_path(args.bits), model_bits)
        else:
            progress(f"running the loop model for {MODEL_CLOCKS} clocks")
            model_simulation = work / "model.vvp"
            run(["iverilog", "-g2012", "-o", model_simulation, MODEL], work / "model_compile.log")
            run(["vvp", "-n", model_simulation, f"+params={MODEL_PARAMS}", f"+out={model_bits}"] + MODEL_ARGS,
                work / "model_run.log")
        bits = read_bits(model_bits, MODEL_CLOCKS)
        progress(f"bitstream has {len(bits)} bits, ones density {bits.mean():.4f}")

        # impulses at every phase
        impulse_bits = work / "impulse_bits.txt"
        impulse_bits.write_text("".join(f"{bit}\n" for bit in impulse_stream()))

        # testbench
        progress("compiling the testbench")
        simulation = work / "decimator_tb.vvp"
        run(["iverilog", "-g2012", "-o", simulation, RTL, TESTBENCH], work / "compile.log")

        progress("testbench on the model bitstream")
        failures, unknowns = run_testbench(simulation, model_bits, work / "model_words.txt", work / "tb_model.log")

        progress("testbench on the impulses")
        impulse_failures, impulse_unknowns = run_testbench(
            simulation, impulse_bits, work / "impulse_words.txt", work / "tb_impulse.log")
        failures += impulse_failures
        unknowns += impulse_unknowns
        print(f"failures = {failures}", flush=True)
        print(f"unknown_outputs = {unknowns}", flush=True)

        # droop from the measured impulse response
        response = impulse_response(read_words(work / "impulse_words.txt"), impulse_positions())
        progress(f"impulse response sums to {int(response.sum())}")
        droop = droop_db(response)
    except BenchError as error:
        print(f"decimator: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"droop_db = {droop:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

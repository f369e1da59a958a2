#!/usr/bin/env python3
"""In-band SNDR of a bitstream"""

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy import signal

SAMPLE_RATE_HZ = 2.048e6
BAND_HZ = 8000.0

# A coherent tone under the 4-term Blackman-Harris window spreads over 7 bins.
TONE_HALF_WIDTH_BINS = 4
DC_GUARD_BINS = 4

# The tone must stand this far above the median in-band bin.
TONE_PROMINENCE = 100.0
MINIMUM_SAMPLES = 1024


class SndrError(Exception):
    pass


@dataclasses.dataclass
class ToneAnalysis:
    sndr_db: float
    tone_bin: int
    tone_hz: float
    signal_power: float
    noise_power: float
    noise_bins: int


def bipolar(bits):
    """Samples as +-1 when given as 0/1; other real samples pass unchanged."""
    samples = np.asarray(bits, dtype=float)
    if samples.ndim != 1:
        raise SndrError(f"expected a one-dimensional sequence, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SndrError("samples contain NaN or infinity")
    if np.all((samples == 0) | (samples == 1)):
        return 2 * samples - 1
    return samples


def spectrum_power(samples):
    """One-sided power per bin, Blackman-Harris window, scaled so a tone's bins sum to its power."""
    window = signal.windows.blackmanharris(len(samples), sym=False)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    return 2 * spectrum / (len(samples) * np.sum(window ** 2))


def analyse(bits, fs=SAMPLE_RATE_HZ, band=BAND_HZ):
    samples = bipolar(bits)
    count = len(samples)
    if count < MINIMUM_SAMPLES:
        raise SndrError(f"{count} samples, need at least {MINIMUM_SAMPLES}")
    if not 0 < band < fs / 2:
        raise SndrError(f"band {band} Hz must lie between 0 and fs/2 = {fs / 2} Hz")

    # Find the largest in-band bin
    power = spectrum_power(samples)
    bin_hz = fs / count
    band_bins = int(math.floor(band / bin_hz + 1e-9))
    if band_bins <= DC_GUARD_BINS + TONE_HALF_WIDTH_BINS:
        raise SndrError(f"band of {band} Hz holds only {band_bins} bins of {bin_hz:.3f} Hz")
    in_band = np.arange(DC_GUARD_BINS, band_bins + 1)
    tone_bin = int(in_band[np.argmax(power[in_band])])

    # Split signal and noise
    tone_bins = np.arange(max(tone_bin - TONE_HALF_WIDTH_BINS, 0), tone_bin + TONE_HALF_WIDTH_BINS + 1)
    noise_mask = np.zeros(len(power), dtype=bool)
    noise_mask[in_band] = True
    noise_mask[tone_bins] = False
    signal_power = float(np.sum(power[tone_bins]))
    noise_power = float(np.sum(power[noise_mask]))

    median_power = float(np.median(power[noise_mask]))
    if power[tone_bin] < TONE_PROMINENCE * median_power:
        raise SndrError(f"no tone in the band: the largest bin ({tone_bin}, {tone_bin * bin_hz:.2f} Hz) "
                        f"is only {10 * math.log10(power[tone_bin] / median_power):.1f} dB above the median bin")
    if noise_power <= 0:
        raise SndrError("in-band noise power is zero")

    return ToneAnalysis(
        sndr_db=10 * math.log10(signal_power / noise_power),
        tone_bin=tone_bin,
        tone_hz=tone_bin * bin_hz,
        signal_power=signal_power,
        noise_power=noise_power,
        noise_bins=int(np.count_nonzero(noise_mask)),
    )


def sndr_db(bits, fs=SAMPLE_RATE_HZ, band=BAND_HZ):
    """SNDR in dB of the largest tone in (DC guard, band] against the rest of the band."""
    return analyse(bits, fs, band).sndr_db


def read_bits(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SndrError(f"bitstream {path} not found")
    bits = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            text = line.strip()
            if text not in ("0", "1"):
                raise SndrError(f"{path} line {number}: expected 0 or 1, got '{text[:40]}'")
            bits.append(int(text))
    if not bits:
        raise SndrError(f"bitstream {path} is empty")
    return np.array(bits, dtype=np.int8)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="SNDR in the signal band of a 0/1 bitstream, one bit a line.")
    parser.add_argument("bits", help="bitstream file")
    parser.add_argument("--fs", type=float, default=SAMPLE_RATE_HZ, help="sample rate in Hz (default %(default)g)")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="band edge in Hz (default %(default)g)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        print(f"info: reading {arguments.bits}", flush=True)
        bits = read_bits(arguments.bits)
        print(f"info: {len(bits)} bits, fs {arguments.fs:g} Hz, band {arguments.band:g} Hz", flush=True)
        result = analyse(bits, arguments.fs, arguments.band)
    except SndrError as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"info: tone at bin {result.tone_bin}, {result.tone_hz:.2f} Hz")
    print(f"info: {result.noise_bins} noise bins, signal {result.signal_power:.4e}, noise {result.noise_power:.4e}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

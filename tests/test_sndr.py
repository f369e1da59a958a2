"""In-band SNDR script tests"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sndr.py"

sys.path.insert(0, str(ROOT / "scripts"))
import loop_coefficients  # noqa: E402
import sndr  # noqa: E402

FS = 2.048e6
BAND = 8000.0
LENGTH = 65536
BIN_HZ = FS / LENGTH
TONE_BIN = 31

# Noise counted: from the DC guard of 4 bins to 8 kHz, less the tone's 9 bins
BAND_EDGE_BIN = 256
NOISE_BINS = BAND_EDGE_BIN - 4 + 1 - 9

# Out-of-band noise starts above 9.4 kHz, 30 dB above the in-band density.
SHAPED_FROM_BIN = 300
SHAPED_DENSITY_RATIO = 1000.0
REALISATIONS = 16


def tone(bin_index, amplitude):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * math.pi * bin_index * n / LENGTH + 0.3)


def shaped_noise(generator, in_band_variance):
    """White noise plus a much stronger part above SHAPED_FROM_BIN."""
    white = generator.normal(0.0, math.sqrt(in_band_variance), LENGTH)
    spectrum = np.fft.rfft(generator.normal(0.0, 1.0, LENGTH))
    spectrum[:SHAPED_FROM_BIN] = 0
    high = np.fft.irfft(spectrum, LENGTH)
    high *= math.sqrt(SHAPED_DENSITY_RATIO * in_band_variance * (LENGTH / 2 - SHAPED_FROM_BIN) / (LENGTH / 2)) \
        / np.std(high)
    return white + high


def expected_sndr_db(amplitude, in_band_variance):
    noise_v2 = in_band_variance * NOISE_BINS / (LENGTH / 2)
    return 10 * math.log10(amplitude ** 2 / 2 / noise_v2)


def averaged_sndr_db(samples_list):
    """SNDR from the noise power averaged over realisations."""
    return -10 * math.log10(np.mean([10 ** (-sndr.sndr_db(samples, FS, BAND) / 10) for samples in samples_list]))


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_sine_in_shaped_noise():
    amplitude = 0.5
    variance = 1.7e-5
    generator = np.random.default_rng(7)
    records = [tone(TONE_BIN, amplitude) + shaped_noise(generator, variance) for _ in range(REALISATIONS)]
    measured = averaged_sndr_db(records)
    expected = expected_sndr_db(amplitude, variance)
    doubled_band = -10 * math.log10(np.mean([10 ** (-sndr.sndr_db(record, FS, 2 * BAND) / 10)
                                             for record in records]))
    print(f"sine in shaped noise: measured {measured:.2f} dB, expected {expected:.2f} dB, "
          f"with the band doubled {doubled_band:.2f} dB", flush=True)
    assert measured == pytest.approx(expected, abs=0.5)
    assert expected - doubled_band > 10


def test_largest_bin_is_the_tone():
    generator = np.random.default_rng(11)
    noise = generator.normal(0.0, 1e-3, LENGTH)
    for large_bin, small_bin in ((31, 97), (97, 31)):
        samples = tone(large_bin, 0.3) + tone(small_bin, 0.1) + noise
        analysis = sndr.analyse(samples, FS, BAND)
        print(f"tones at bins {large_bin} (0.3) and {small_bin} (0.1): picked bin {analysis.tone_bin}, "
              f"SNDR {analysis.sndr_db:.2f} dB", flush=True)
        assert analysis.tone_bin == large_bin
        assert analysis.sndr_db == pytest.approx(10 * math.log10(9), abs=0.2)


def test_out_of_band_tone_is_not_signal():
    amplitude = 0.05
    variance = 1e-6
    generator = np.random.default_rng(13)
    out_of_band_bin = 1601
    records = [tone(TONE_BIN, amplitude) + tone(out_of_band_bin, 0.5) + generator.normal(0.0, math.sqrt(variance), LENGTH)
               for _ in range(REALISATIONS)]
    analysis = sndr.analyse(records[0], FS, BAND)
    measured = averaged_sndr_db(records)
    expected = expected_sndr_db(amplitude, variance)
    print(f"in-band tone with a 20 dB larger tone at {out_of_band_bin * BIN_HZ:.0f} Hz: bin {analysis.tone_bin}, "
          f"measured {measured:.2f} dB, expected {expected:.2f} dB", flush=True)
    assert analysis.tone_bin == TONE_BIN
    assert measured == pytest.approx(expected, abs=0.5)


def test_only_out_of_band_tone_fails():
    generator = np.random.default_rng(17)
    samples = tone(1601, 0.5) + generator.normal(0.0, 1e-3, LENGTH)
    with pytest.raises(sndr.SndrError, match="no tone in the band"):
        sndr.analyse(samples, FS, BAND)
    print("a tone at 50 kHz alone is refused", flush=True)


def test_script_on_ideal_loop_bitstream(tmp_path):
    # Compare with the loop script's own analysis of the same settled record.
    inputs_v = loop_coefficients.tone_input(TONE_BIN, 0.0, loop_coefficients.TONE_SETTLING_CLOCKS + LENGTH)
    run = loop_coefficients.simulate(inputs_v, loop_coefficients.Coefficients())
    y = run.y[loop_coefficients.TONE_SETTLING_CLOCKS:]
    signal_v2, noise_v2 = loop_coefficients.in_band_noise(loop_coefficients.FULL_SCALE_V * y.astype(float), TONE_BIN)
    reference = 10 * math.log10(signal_v2 / noise_v2)

    path = tmp_path / "bits.txt"
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in y))
    result = run_script(path)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figure = [line for line in lines if line.startswith("sndr_db = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(reference, abs=0.01)
    assert any(line.startswith("info:") and "bin 31" in line for line in lines)


@pytest.mark.parametrize("content, message", [
    (None, "not found"),
    ("", "is empty"),
    ("0\n1\n1\nx\n", "line 4: expected 0 or 1"),
    ("0\n1\n-1\n1\n", "line 3: expected 0 or 1"),
])
def test_bad_file_fails(tmp_path, content, message):
    path = tmp_path / "bits.txt"
    if content is not None:
        path.write_text(content)
    result = run_script(path)
    print(f"{content!r}: exit {result.returncode}, {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert "sndr: error:" in result.stderr
    assert message in result.stderr
    assert "sndr_db" not in result.stdout


def test_short_record_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n" * 100)
    result = run_script(path)
    assert result.returncode != 0
    assert "need at least" in result.stderr

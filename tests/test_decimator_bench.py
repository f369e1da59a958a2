"""Decimator bench droop tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "decimator_bench.py"

sys.path.insert(0, str(ROOT / "scripts"))
import decimator_bench as bench  # noqa: E402

# |sin(pi f N / fs) / (N sin(pi f / fs))|^3 at 8 kHz, N = 32, fs = 2.048 MHz
SINC3_DROOP_8K_DB = 0.672559


def sinc3_kernel():
    boxcar = np.ones(bench.RATIO)
    return np.convolve(np.convolve(boxcar, boxcar), boxcar)


def ideal_words(bits, phase=bench.RATIO - 1):
    """Words of an exact sinc3 decimator whose word m ends on bit 32m+phase."""
    filtered = np.convolve(bits, sinc3_kernel())[: len(bits)]
    return filtered[phase :: bench.RATIO].astype(int)


def test_kernel_droop_matches_formula():
    assert bench.droop_db(sinc3_kernel()) == pytest.approx(SINC3_DROOP_8K_DB, abs=1e-4)


def test_droop_at_other_frequencies():
    kernel = sinc3_kernel()
    assert bench.droop_db(kernel, frequency=4000) == pytest.approx(0.167486, abs=1e-4)
    assert bench.droop_db(kernel, frequency=16000) == pytest.approx(2.733677, abs=1e-4)


def test_impulse_response_from_ideal_words():
    words = ideal_words(bench.impulse_stream())
    response = bench.impulse_response(words, bench.impulse_positions())
    assert response.sum() == 32768
    assert bench.droop_db(response) == pytest.approx(SINC3_DROOP_8K_DB, abs=1e-4)


def test_impulse_response_at_another_phase():
    words = ideal_words(bench.impulse_stream(), phase=bench.RATIO - 2)
    response = bench.impulse_response(words, bench.impulse_positions())
    assert bench.droop_db(response) == pytest.approx(SINC3_DROOP_8K_DB, abs=1e-4)


def test_too_few_words_fail():
    words = ideal_words(bench.impulse_stream())[:-8]
    with pytest.raises(bench.BenchError, match="too few"):
        bench.impulse_response(words, bench.impulse_positions())


def test_response_without_gain_fails():
    with pytest.raises(bench.BenchError):
        bench.droop_db(np.zeros(bench.TAPS))
    with pytest.raises(bench.BenchError):
        bench.droop_db(np.full(bench.TAPS, np.nan))


@pytest.mark.parametrize("text", ["", "12\nx\n", "12\n70000\n", "12\n-3\n", "1.5\n"])
def test_garbled_words_fail(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_words(path)


def test_missing_words_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_words(tmp_path / "words.txt")


@pytest.mark.parametrize("text", ["", "1\n0\n2\n", "1\n0\nz\n"])
def test_garbled_bits_fail(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_bits(path)


def test_short_bitstream_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n" * 100)
    with pytest.raises(bench.BenchError, match="expected"):
        bench.read_bits(path, bench.MODEL_CLOCKS)


def test_bench_without_icarus_fails(tmp_path):
    environment = dict(os.environ, PATH=str(pathlib.Path(sys.executable).parent), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not installed" in result.stderr
    assert "failures =" not in result.stdout

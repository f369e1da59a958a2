"""Demo decimation tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "demo.py"

sys.path.insert(0, str(ROOT / "scripts"))
import demo  # noqa: E402
from test_ones_density import VDD, write_wrdata  # noqa: E402

# three ones in every four decisions, so every boxcar of 32 holds exactly 24
PATTERN = [1, 1, 1, 0] * (demo.COUNTED_DECISIONS // 4)
PATTERN_WORD = 24576


def reference_words(bits):
    """Words of an exact sinc3 decimator after reset, word m ending on bit 32m+31."""
    boxcar = np.ones(demo.RATIO)
    kernel = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    return np.convolve(bits, kernel)[: len(bits)][demo.RATIO - 1 :: demo.RATIO].astype(int)


def write_run(out, counted, density_line=None):
    """A modulator_dc run folder as signoff sim leaves it, with the counted decisions given."""
    folder = out / "spec" / "modulator_dc" / "typical_x_0.6"
    folder.mkdir(parents=True)
    levels = [VDD * decision for decision in [0] * demo.SETTLING_DECISIONS + list(counted) + [0]]
    write_wrdata(folder / "bitstream.dat", levels, clocks=len(levels) + 1)
    if density_line is None:
        density_line = f"density = {sum(counted) / len(counted):.6f}"
    (folder / "post.log").write_text(f"ones = {sum(counted)}\n{density_line}\n")
    return folder


def run_script(out, x="0.6"):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--x", x],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    print(result.stdout + result.stderr)
    return result


def printed_words(stdout):
    words = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit() and "-" in fields[1]:
            words[int(fields[0])] = int(fields[2])
    return words


def test_expected_words():
    assert demo.expected_word(0.6) == pytest.approx(26214.4)
    assert demo.expected_word(-0.6) == pytest.approx(6553.6)
    assert demo.expected_word(1.0) == 32768


def test_two_fill_words():
    assert demo.FILL_WORDS == 2
    words = reference_words(np.ones(demo.COUNTED_DECISIONS, dtype=int))
    assert list(words[: demo.FILL_WORDS] < 32768) == [True, True]
    assert list(words[demo.FILL_WORDS :]) == [32768] * 4


def test_typical_supply():
    assert demo.corner_vdd(ROOT / "signoff" / "adc.toml", "typical") == 1.8


def test_unknown_corner_fails():
    with pytest.raises(demo.DemoError, match="not in"):
        demo.corner_vdd(ROOT / "signoff" / "adc.toml", "nominal")


def test_known_density_gives_known_words(tmp_path):
    words = demo.decimate(PATTERN, tmp_path)
    assert list(words) == list(reference_words(PATTERN))
    assert list(words[demo.FILL_WORDS :]) == [PATTERN_WORD] * 4


def test_random_bits_match_reference(tmp_path):
    bits = np.random.default_rng(7).integers(0, 2, 10 * demo.RATIO + 5)
    words = demo.decimate(bits, tmp_path)
    assert list(words) == list(reference_words(bits))[:10]


def test_garbled_bit_file_fails(tmp_path):
    with pytest.raises(demo.DemoError, match="not 0 or 1"):
        demo.decimate([1, 0, 2] + [0] * demo.RATIO, tmp_path)


def test_short_bit_file_fails(tmp_path):
    with pytest.raises(demo.DemoError, match="fewer than 32"):
        demo.decimate([1, 0] * 10, tmp_path)


def test_whole_run_prints_words(tmp_path):
    write_run(tmp_path, PATTERN)
    result = run_script(tmp_path, x="0.5")
    assert result.returncode == 0
    words = printed_words(result.stdout)
    assert sorted(words) == list(range(6))
    assert [words[index] for index in range(6)] == list(reference_words(PATTERN))
    assert "fill" in result.stdout
    assert "= 0.750000 (144 ones)" in result.stdout


def test_missing_bitstream_fails(tmp_path):
    (tmp_path / "spec" / "modulator_dc" / "typical_x_0.6").mkdir(parents=True)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "found 0" in result.stderr
    assert printed_words(result.stdout) == {}


def test_garbled_bitstream_fails(tmp_path):
    path = write_run(tmp_path, PATTERN) / "bitstream.dat"
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[1] = "1.8e+0O"
    lines[300] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert ":301: not a number" in result.stderr
    assert printed_words(result.stdout) == {}


def test_missing_post_log_fails(tmp_path):
    (write_run(tmp_path, PATTERN) / "post.log").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "post.log is missing" in result.stderr


def test_density_from_another_window_fails(tmp_path):
    write_run(tmp_path, PATTERN, density_line="density = 0.760417")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "the bench printed density" in result.stderr
    assert printed_words(result.stdout) == {}


def test_missing_icarus_fails(tmp_path):
    write_run(tmp_path, PATTERN)
    environment = dict(os.environ, PATH=str(pathlib.Path(sys.executable).parent))
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path), "--x", "0.5"],
                            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=120)
    assert result.returncode != 0
    assert "not installed" in result.stderr

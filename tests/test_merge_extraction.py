"""Finger merge tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_extraction.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"

sys.path.insert(0, str(ROOT / "scripts"))
import merge_extraction  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            found[words[0]] = (words[1:-7] if "nf=" in line else words[1:-2],
                               {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)})
    return found


def test_fingers_merge_with_summed_sizes():
    text, counts = merge_extraction.merge(CASE.read_text())
    found = devices(text)
    assert counts == {"fingers": 7, "devices": 3, "shorted": 2, "capacitors": 3}
    nets, sizes = found["X0"]
    assert nets == ["out", "a", "tail", "vss", "sky130_fd_pr__nfet_01v8"]

    # X1 is drawn with drain and source swapped, so its AD counts on the tail side
    assert sizes["nf"] == 2 and sizes["w"] == 2 and sizes["l"] == 0.15
    assert sizes["ad"] == pytest.approx(0.58) and sizes["as"] == pytest.approx(0.61)
    assert sizes["pd"] == pytest.approx(5.16) and sizes["ps"] == pytest.approx(5.22)


def test_other_length_stays_apart_and_pfets_merge():
    found = devices(merge_extraction.merge(CASE.read_text())[0])
    assert found["X2"][1]["l"] == 0.5 and found["X2"][1]["nf"] == 1
    assert found["X4"][1]["nf"] == 3 and found["X4"][1]["w"] == 6
    assert found["X4"][1]["ad"] == pytest.approx(1.74)


def test_dummies_dropped_and_capacitors_kept():
    text = merge_extraction.merge(CASE.read_text())[0]
    assert "X3 " not in text and "X8 " not in text
    assert "X7 out vss sky130_fd_pr__cap_mim_m3_1" in text
    assert "C0 out vss 1.5f" in text and "C1 a tail 0.2f" in text


def test_suffixes_read():
    assert merge_extraction.spice_number("1.80944k", "test") == pytest.approx(1809.44)
    assert merge_extraction.spice_number("2meg", "test") == pytest.approx(2e6)
    assert merge_extraction.spice_number("0.5u", "test") == pytest.approx(5e-7)


@pytest.mark.parametrize("line", [
    "R0 out vss 100",
    "X9 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1",
    "X9 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1 l=0.15 m=2",
    "X9 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1 l=abc",
    "X9 out a tail vss sky130_fd_pr__nfet_lvt ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1 l=0.15",
    "C9 out vss",
    "+ w=1",
])
def test_unreadable_line_fails(line):
    text = CASE.read_text().replace(".ends pair", f"{line}\n.ends pair")
    with pytest.raises(merge_extraction.NetlistError):
        merge_extraction.merge(text)


def test_missing_or_cut_netlist_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(CASE.read_text().replace(".ends pair", ""))
    for path in (cut, tmp_path / "absent.spice"):
        result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--output", str(tmp_path / "out.spice")],
                                capture_output=True, text=True)
        assert result.returncode == 1 and "error" in result.stderr
        assert not (tmp_path / "out.spice").exists()


def test_command_writes_merged_netlist(tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), "--output", str(output)],
                            capture_output=True, text=True, check=True)
    assert "7 MOS fingers into 3 devices" in result.stdout
    assert output.read_text().count("nf=") == 3

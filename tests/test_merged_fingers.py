"""Merged-finger spread script tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merged_fingers  # noqa: E402


def write_samples(folder, pairs, corner="slow_cold"):
    for index, (fingers, merged) in enumerate(pairs, 1):
        run = folder / "spec" / "merged_fingers" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vgs_fingers_mv = {fingers}\nvgs_merged_mv = {merged}\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("sigma merged / fingers = "):
            found["ratio"] = float(line.split("=")[1].split()[0])
        elif line.startswith("mean merged - fingers = "):
            found["shift"] = float(line.split("=")[1].split()[0])
    return found


def test_known_spreads_in_both_orders(tmp_path, capsys):
    # fingers spread 2 mV about 700, merged 1 mV about 699: ratio 0.5, shift -1 mV
    pairs = [(698, 698.0), (702, 700.0), (698, 698.0), (702, 700.0)]
    write_samples(tmp_path / "a", pairs)
    assert merged_fingers.main(["--samples", str(tmp_path / "a"), "--count", "4"]) == 0
    assert figures(capsys) == {"ratio": pytest.approx(0.5), "shift": pytest.approx(-1.0)}

    write_samples(tmp_path / "b", [(merged, fingers) for fingers, merged in pairs])
    assert merged_fingers.main(["--samples", str(tmp_path / "b"), "--count", "4"]) == 0
    assert figures(capsys) == {"ratio": pytest.approx(2.0), "shift": pytest.approx(1.0)}


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [(700, 700), (701, 701), (699, 699)])
    assert merged_fingers.main(["--samples", str(tmp_path), "--count", "4"]) == 1


@pytest.mark.parametrize("log", [
    "vgs_fingers_mv = 700\n",
    "vgs_fingers_mv = 700\nvgs_merged_mv = abc\n",
    "vgs_fingers_mv = 700\nvgs_merged_mv = 700\nvgs_merged_mv = 701\n",
])
def test_garbled_log_fails(tmp_path, log):
    write_samples(tmp_path, [(700, 700), (701, 701)])
    (tmp_path / "spec" / "merged_fingers" / "slow_cold_sample_2" / "run.log").write_text(log)
    assert merged_fingers.main(["--samples", str(tmp_path), "--count", "2"]) == 1

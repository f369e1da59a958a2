"""Switch bench sizes"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "switch_resistance.sp"

# bench device, circuit file, device it stands for
PAIRS = [
    ("XMtgn", "sc_cmfb.spice", "XMTpn1"),
    ("XMtgp", "sc_cmfb.spice", "XMTpp1"),
    ("XMshortn", "integrator2.spice", "XMN_sh_d"),
    ("XMshortp", "integrator2.spice", "XMP_sh_d"),
]


def device(path, name):
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if words and words[0] == name:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = next(word for word in words if "fet_01v8" in word)
            return model, {key: float(params[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
    raise AssertionError(f"{name} not found in {path.name}")


@pytest.mark.parametrize("bench_name, circuit, circuit_name", PAIRS)
def test_bench_gate_is_sized_as_instantiated(bench_name, circuit, circuit_name):
    print(f"comparing {bench_name} with {circuit_name} of {circuit}")
    assert device(BENCH, bench_name) == device(ROOT / "circuits" / circuit, circuit_name)

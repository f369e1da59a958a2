"""Real-number loop model runs in Icarus"""

import pathlib
import subprocess

import sndr

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "modulator_model.sv"
MODEL_TIMEOUT_S = 600


class ModelError(Exception):
    pass


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if not MODEL_SOURCE.is_file():
        raise ModelError(f"{MODEL_SOURCE} is missing")
    binary = folder / "modulator_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), str(MODEL_SOURCE)]
    run(command, folder, "iverilog")
    return binary


def run(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name} ran over {MODEL_TIMEOUT_S} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    # fail on a fatal or error message as well as on the exit status
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text.upper() or "error" in text.lower():
        raise ModelError(f"{name} failed (exit {result.returncode}): {text.strip()[-400:]}")
    return text


def simulate(binary, parameters, bits_path, clocks, stimulus, seed=1):
    """Run the model; stimulus is a list of plusargs such as ['+dc=0.6']."""
    command = ["vvp", "-n", str(binary), f"+params={parameters}", f"+out={bits_path}",
               f"+clocks={clocks}", f"+seed={seed}"] + stimulus
    run(command, bits_path.parent, "vvp")
    return read_bits(bits_path, clocks)


def read_bits(path, clocks):
    """One decision a line, 1 or 0; exactly the clocks asked for."""
    try:
        bits = sndr.read_bits(path)
    except sndr.SndrError as error:
        raise ModelError(str(error)) from None
    if len(bits) != clocks:
        raise ModelError(f"{path} holds {len(bits)} decisions, expected {clocks}")
    return bits

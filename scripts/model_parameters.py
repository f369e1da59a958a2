#!/usr/bin/env python3
"""Loop model parameters at a corner"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
COMPARATOR_BENCH = ROOT / "benches" / "comparator_offset.sp"

VREF = 0.6
CLOCK_HZ = 2.048e6
DECK_TIMEOUT_S = 1800
NOT_FOUND = 1e29

# noiseless stand-ins for the switches of the first integrator, in ohm
UNITY_SWITCH_OHM = 1300
RESET_SWITCH_OHM = 1000
INTEGRATE_SWITCH_OHM = 500
REFERENCE_PATH_OHM = 1000

# Offset storage cancels the OTA noise well below the clock, so the per-sample
# variance is integrated from half the clock frequency upwards.
NOISE_START_HZ = CLOCK_HZ / 2

CAPACITOR_DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# capacitor groups of each integrator, as the nets of the p side
INTEGRATOR1_GROUPS = {
    "cs1": ("s_p", "cs_p"),
    "coff1": ("g_p", "s_p"),
    "ci1": ("ci_p", "outp"),
}
INTEGRATOR2_GROUPS = {
    "cs2": ("s_p", "inp"),
    "coff2": ("g_p", "s_p"),
    "ci2": ("ci_p", "outp"),
    "cd2": ("s_p", "cd_p"),
}

# nets joined into the summing node while each integrator integrates
SUMMING_NODES = ("s_p", "ci_p")
OPPOSITE_SUMMING_NODES = ("s_n", "ci_n")

PARAMETER_NAMES = ("temp_c vref cs1 coff1 ci1 cp1 gain1 beta1 eps1 vos1 vn_ota1_v2 "
                   "cs2 coff2 ci2 cd2 cp2 gain2 beta2 eps2 vos2 vn_ota2_v2 voc").split()

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

ERROR_PATTERN = re.compile(r"^\s*error|out of interval|meas\S*\s.*fail", re.IGNORECASE)


class ParameterError(Exception):
    pass


class Log:
    """Parameter log: each value with the deck and measure that produced it."""

    def __init__(self):
        self.lines = []

    def note(self, text):
        print(text, flush=True)
        self.lines.append(text)

    def parameter(self, name, value, deck, measure):
        # Only the bench's own figures may be printed as 'name = number', so
        # the parameters go to the terminal as info lines.
        print(f"info: {name} {value:.6g} from {deck}", flush=True)
        self.lines.append(f"{name} = {value:.6g}    deck {deck}; {measure}")


# SPICE numbers and netlists

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ParameterError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subcircuits(path):
    """Element lines of each subcircuit, continuation lines joined, comments dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"netlist {path} is missing")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())

    subcircuits = {}
    current = None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current].append(words)
    return subcircuits


def element_parameters(words):
    return {key.lower(): value for key, value in
            (word.split("=", 1) for word in words if "=" in word)}


def capacitor_units(elements):
    """(net a, net b, width, length) of every MIM unit of a subcircuit."""
    units = []
    for words in elements:
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 3 or positional[2] != CAPACITOR_DEVICE:
            continue
        parameters = element_parameters(words)
        if "mult" in parameters or "m" in parameters:
            raise ParameterError(f"{words[0]}: a multiplier on a capacitor unit is not read")
        try:
            width = spice_number(parameters["w"])
            length = spice_number(parameters["l"])
        except KeyError:
            raise ParameterError(f"{words[0]}: capacitor unit without w or l") from None
        units.append((positional[0], positional[1], width, length))
    return units


def plain_capacitors(elements):
    """(net a, net b, farads) of every C element of a subcircuit."""
    capacitors = []
    for words in elements:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ParameterError(f"{' '.join(words)}: capacitor without a value")
        value = words[3]
        if "=" in value:
            value = value.split("=", 1)[1]
        capacitors.append((words[1], words[2], spice_number(value)))
    return capacitors


def group_units(units, nets):
    """Unit sizes of the group between the two nets, in either orientation."""
    wanted = set(nets)
    return [(width, length) for a, b, width, length in units if {a, b} == wanted]


def wiring_between(capacitors, nets):
    wanted = set(nets)
    return sum(value for a, b, value in capacitors if {a, b} == wanted)


def summing_node_parasitic(capacitors, groups):
    """Capacitance per side loading the summing node, differential equivalent.

    Capacitors inside the node and those in parallel with its own capacitor
    groups are left out. A capacitor to the opposite side's summing node counts
    twice, as the differential signal across it is twice that to ground.
    """
    node = set(SUMMING_NODES)
    partners = {net for nets in groups.values() for net in nets} - node
    total = 0.0
    for a, b, value in capacitors:
        inside = (a in node) + (b in node)
        if inside != 1:
            continue
        other = b if a in node else a
        if other in partners:
            continue
        total += 2 * value if other in OPPOSITE_SUMMING_NODES else value
    return total


# Settling fit

def settling_time_constant(time_s, value, start_value, final_value, upper=0.1, lower=0.01):
    """Time constant of the settling tail, fitted between upper and lower fractions of the step."""
    if not 0 < lower < upper < 1:
        raise ParameterError(f"the fit window from {upper:g} to {lower:g} of the step is not a window")
    step = final_value - start_value
    if step == 0:
        raise ParameterError("the settling step is zero")
    error = np.abs(np.asarray(value) - final_value) / abs(step)
    time_s = np.asarray(time_s)

    # keep the tail after the last time the error was above the upper fraction
    above = np.flatnonzero(error > upper)
    if len(above) == 0:
        raise ParameterError(f"the settling error never exceeds {upper:g} of the step")
    tail = np.arange(above[-1] + 1, len(error))
    window = tail[(error[tail] <= upper) & (error[tail] >= lower)]
    if len(window) < 5:
        raise ParameterError(f"only {len(window)} points between {upper:g} and {lower:g} of the step")
    if len(tail) == 0 or error[tail[-1]] > lower:
        raise ParameterError(f"the settling error does not fall below {lower:g} of the step")

    slope, _ = np.polyfit(time_s[window], np.log(error[window]), 1)
    if not slope < 0:
        raise ParameterError("the settling tail does not decay")
    return -1.0 / slope


# ngspice runs

def write_deck(template, folder, replacements):
    text = template.read_text() if isinstance(template, pathlib.Path) else template
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ParameterError(f"{template}: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                       "set norefvalue\nset numdgt=10\n")
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck


def run_deck(deck, log):
    folder = deck.parent
    output = folder / "deck.log"
    log.note(f"running {deck.relative_to(deck.parents[1])}")
    started = time.monotonic()
    try:
        with output.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=DECK_TIMEOUT_S)
    except FileNotFoundError:
        raise ParameterError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ParameterError(f"{deck} ran over {DECK_TIMEOUT_S} s") from None
    elapsed = time.monotonic() - started
    text = output.read_text(errors="replace")
    if result.returncode != 0:
        raise ParameterError(f"ngspice exited with {result.returncode} on {deck}, see {output}")
    errors = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if errors:
        raise ParameterError(f"{deck}: {errors[0]} (see {output})")
    log.note(f"  done in {elapsed:.0f} s")
    return text, elapsed


def read_measures(text, names, source="deck output"):
    """Values printed as 'name = number'; a missing, unparsed or unfound one fails."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = match.group(2)
    found = {}
    for name in names:
        if name not in values:
            raise ParameterError(f"{source}: {name} is not printed")
        try:
            number = float(values[name])
        except ValueError:
            raise ParameterError(f"{source}: {name} is printed as '{values[name]}', not a number") from None
        if not math.isfinite(number) or abs(number) >= NOT_FOUND:
            raise ParameterError(f"{source}: the measure {name} found nothing ({values[name]})")
        found[name] = number
    return found


def read_vector(text, name, count, source="deck output"):
    """Numbers printed as 'name = a b ...'; a missing, unparsed or unfound one fails."""
    match = re.search(rf"^{name} = (.*)$", text, re.MULTILINE)
    if not match:
        raise ParameterError(f"{source}: {name} is not printed")
    words = match.group(1).split()
    if len(words) != count:
        raise ParameterError(f"{source}: {name} holds {len(words)} numbers, expected {count}")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise ParameterError(f"{source}: {name} does not parse: '{match.group(1)}'") from None
    if not all(math.isfinite(number) and abs(number) < NOT_FOUND for number in numbers):
        raise ParameterError(f"{source}: a measure of {name} found nothing")
    return numbers


def read_columns(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ParameterError(f"{path} does not parse: {error}") from None
    if data.shape[0] == 0 or data.shape[1] < columns:
        raise ParameterError(f"{path} holds {data.shape[1] if data.size else 0} columns, need {columns}")
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{path} holds a value that is not finite")
    return data


def integrated_variance(path):
    """Integral of the squared noise density of a wrdata spectrum, trapezoidal."""
    data = read_columns(path, 2)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise ParameterError(f"{path}: frequency does not rise")
    squared = density ** 2
    return float(np.sum(0.5 * (squared[1:] + squared[:-1]) * np.diff(frequency)))


def read_parameter_file(path):
    """The 'name = value' lines of a parameter file; every model parameter must be there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    parameters = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match:
            raise ParameterError(f"{path}:{line_number}: expected 'name = value', found '{line}'")
        try:
            parameters[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ParameterError(f"{path}:{line_number}: '{match.group(2)}' is not a number") from None
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return parameters


def run_extraction(folder):
    """Run this script on its own, so that a long bench reads the decks as they are when it starts them."""
    output = pathlib.Path(folder) / "model.params"
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--dir", str(folder)]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise ParameterError(f"model_parameters exited with {result.returncode}")
    return output, read_parameter_file(output)


# Corner settings

def corner_settings():
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise ParameterError(f"{name} is '{settings[name]}', not a number") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(settings[name]).is_file():
            raise ParameterError(f"{name} names {settings[name]}, which is missing")
    return settings


# Measurements

def measure_capacitors(settings, subcircuits, folder, log):
    """Capacitor groups of both integrators, each unit valued by the kit at the corner."""
    units = {}
    for cell in ("integrator1", "integrator2"):
        if cell not in subcircuits:
            raise ParameterError(f"{cell} is not in {settings['SIGNOFF_NETLIST']}")
        units[cell] = capacitor_units(subcircuits[cell])

    sizes = sorted({(width, length) for cell_units in units.values()
                    for _, _, width, length in cell_units})
    lines, measures = [], []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vunit{index} unit{index} 0 dc 0 ac 1")
        lines.append(f"xunit{index} unit{index} 0 {CAPACITOR_DEVICE} w={width:g} l={length:g}")
        measures.append(f"let unit{index}_f = mag(i(vunit{index}))/(2*pi*1e6)")
        measures.append(f'echo "unit{index}_f = $&unit{index}_f"')
    deck = write_deck(TEMPLATES / "capacitor_units.sp", folder / "capacitor_units",
                      {"HEADER": settings["SIGNOFF_HEADER"], "UNITS": "\n".join(lines),
                       "MEASURES": "\n".join(measures)})
    text, elapsed = run_deck(deck, log)
    unit_names = [f"unit{index}_f" for index in range(len(sizes))]
    values = read_measures(text, unit_names, "capacitor_units")
    unit_value = {size: values[name] for size, name in zip(sizes, unit_names)}
    for size, name in zip(sizes, unit_names):
        log.note(f"  unit {size[0]:g} x {size[1]:g} um: {unit_value[size] * 1e15:.2f} fF ({name})")

    capacitors = {}
    for cell, groups in (("integrator1", INTEGRATOR1_GROUPS), ("integrator2", INTEGRATOR2_GROUPS)):
        wiring = plain_capacitors(subcircuits[cell])
        for name, nets in groups.items():
            sizes_found = group_units(units[cell], nets)
            if not sizes_found:
                raise ParameterError(f"{cell}: no {CAPACITOR_DEVICE} unit between {nets[0]} and {nets[1]}")
            drawn = sum(unit_value[size] for size in sizes_found)
            parallel = wiring_between(wiring, nets)
            capacitors[name] = drawn + parallel
            log.parameter(name, capacitors[name], "capacitor_units",
                          f"{len(sizes_found)} unit{'s' if len(sizes_found) != 1 else ''} of {cell} between "
                          f"{nets[0]} and {nets[1]} "
                          f"({drawn * 1e15:.1f} fF) plus {parallel * 1e15:.1f} fF of wiring "
                          f"in parallel, from the netlist")
        parasitic = summing_node_parasitic(wiring, groups)
        name = "cp1" if cell == "integrator1" else "cp2"
        capacitors[name] = parasitic
        log.parameter(name, parasitic, "netlist",
                      f"capacitors of {cell} on {' and '.join(SUMMING_NODES)}, "
                      f"device capacitance not included")
    return capacitors, elapsed


def measure_integrator1(settings, folder, log):
    """Drift, gain and settling of the first integrator from one transient."""
    deck = write_deck(TEMPLATES / "integrator1_steps.sp", folder / "integrator1_steps",
                      {"HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"]})
    text, elapsed = run_deck(deck, log)
    values = read_measures(text, ["x1_start_v", "x1_middle_v", "x1_stop_v", "drift_clocks", "x1_drift_uv"],
                           "integrator1_steps")
    states = [read_vector(text, f"state_{index}", 2, "integrator1_steps") for index in range(5)]
    steps = [read_vector(text, f"step_{index}", 4, "integrator1_steps") for index in range(2)]

    # incremental gain between successive states
    gains = []
    for (output_low, input_low), (output_high, input_high) in zip(states, states[1:]):
        step_out, step_in = output_high - output_low, input_high - input_low
        if abs(step_out) < 0.1 or step_out * step_in <= 0:
            raise ParameterError(f"integrator1_steps: state step {step_out:.4g} V with input step "
                                 f"{step_in:.4g} V is not a gain measurement")
        gains.append(step_out / step_in)

    # time constant of each step's tail
    data = read_columns(deck.parent / "settling.dat", 2)
    time_s, value = data[:, 0], data[:, 1]
    fits = []
    for start, end, from_v, final_v in steps:
        if not end > start + 100e-9:
            raise ParameterError("integrator1_steps: ph2 edges of a step not found")
        window = (time_s >= start) & (time_s <= end - 3e-9)
        tau = settling_time_constant(time_s[window], value[window], from_v, final_v)
        fits.append({"start_s": start, "end_s": end, "from_v": from_v, "final_v": final_v, "tau_s": tau})
    return values, states, gains, fits, elapsed


def measure_comparator(settings, folder, log):
    lines = COMPARATOR_BENCH.read_text().splitlines()
    text = "\n".join([lines[0], f".include {settings['SIGNOFF_HEADER']}",
                      f".include {settings['SIGNOFF_NETLIST']}"] + lines[1:]) + "\n"
    deck = write_deck(text, folder / "comparator_offset", {})
    output, elapsed = run_deck(deck, log)
    values = read_measures(output, ["offset_mv", "hysteresis_mv"], "comparator_offset")
    return values, elapsed


def measure_noise(settings, capacitors, beta, folder, log):
    load = capacitors["cs2"] + capacitors["cload1"]
    deck = write_deck(TEMPLATES / "ota1_noise.sp", folder / "ota1_noise",
                      {"HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"],
                       "RUNITY": UNITY_SWITCH_OHM, "RRESET": RESET_SWITCH_OHM,
                       "RINTEGRATE": INTEGRATE_SWITCH_OHM, "RREFERENCE": REFERENCE_PATH_OHM,
                       "CS": f"{capacitors['cs1']:.6e}", "COFF": f"{capacitors['coff1']:.6e}",
                       "CI": f"{capacitors['ci1']:.6e}", "CP": f"{capacitors['cp1']:.6e}",
                       "CLOAD": f"{load:.6e}", "FSTART": f"{NOISE_START_HZ:g}"})
    text, elapsed = run_deck(deck, log)
    values = read_measures(text, ["sampling_output_cm_v", "integrating_output_cm_v"], "ota1_noise")
    for name in ("sampling_output_cm_v", "integrating_output_cm_v"):
        if abs(values[name] - 0.9) > 0.05:
            raise ParameterError(f"ota1_noise: {name} is {values[name]:.3f} V, the servo did not hold 0.9 V")
    values["sampling_v2"] = integrated_variance(deck.parent / "sampling_noise.dat")
    values["integrating_output_v2"] = integrated_variance(deck.parent / "integrating_noise.dat")
    values["integrating_v2"] = values["integrating_output_v2"] * beta ** 2
    return values, elapsed, load


def output_wiring(subcircuits):
    """Wiring on outp of the first integrator other than that in parallel with Ci1."""
    wiring = plain_capacitors(subcircuits["integrator1"])
    return sum(value for a, b, value in wiring
               if "outp" in (a, b) and not {a, b} & {"ci_p", "s_p"} and a != b)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Measure the loop model's parameters at the signoff corner.")
    parser.add_argument("--dir", help="folder for the decks and results (default $SIGNOFF_DIR)")
    parser.add_argument("--output", help="parameter file (default DIR/model.params)")
    parser.add_argument("--log", help="parameter log (default DIR/model_parameters.log)")
    return parser.parse_args(argv)


def extract(arguments):
    settings = corner_settings()
    base = pathlib.Path(arguments.dir or settings["SIGNOFF_DIR"])
    folder = base / "model_decks"
    output = pathlib.Path(arguments.output or base / "model.params")
    log_path = pathlib.Path(arguments.log or base / "model_parameters.log")
    log = Log()
    log.note(f"model parameters at {settings['SIGNOFF_CORNER']}: {settings['SIGNOFF_PROCESS']}, "
             f"{settings['SIGNOFF_VDD']:g} V, {settings['SIGNOFF_TEMP']:g} C")
    log.note(f"netlist {settings['SIGNOFF_NETLIST']}")
    times = {}

    # capacitors and summing-node parasitics
    subcircuits = read_subcircuits(settings["SIGNOFF_NETLIST"])
    capacitors, times["capacitor_units"] = measure_capacitors(settings, subcircuits, folder, log)
    capacitors["cload1"] = output_wiring(subcircuits)
    log.note(f"  first integrator output wiring {capacitors['cload1'] * 1e15:.1f} fF per side (netlist)")

    beta1 = capacitors["ci1"] / (capacitors["ci1"] + capacitors["cs1"] + capacitors["cp1"])
    log.parameter("beta1", beta1, "capacitor_units", "ci1/(ci1 + cs1 + cp1)")
    beta2 = capacitors["ci2"] / (capacitors["ci2"] + capacitors["cs2"] + capacitors["cd2"] + capacitors["cp2"])
    log.parameter("beta2", beta2, "capacitor_units", "ci2/(ci2 + cs2 + cd2 + cp2)")

    # first integrator drift, gain and settling
    transient, states, gains, fits, times["integrator1_steps"] = measure_integrator1(settings, folder, log)
    for output_v, input_v in states:
        log.note(f"  X1 {output_v:+.4f} V, OTA input {input_v * 1e6:+.2f} uV")
    gain1 = min(gains)
    outputs = [state[0] for state in states]
    log.parameter("gain1", gain1, "integrator1_steps",
                  f"lowest incremental gain of {len(gains)} steps of X1 between {min(outputs):+.3f} and "
                  f"{max(outputs):+.3f} V ({20 * math.log10(gain1):.2f} dB; state_0 to state_4, X1 and "
                  f"the OTA input at the end of ph2)")

    half = transient["drift_clocks"] / 2
    log.note(f"  X1 drift {(transient['x1_middle_v'] - transient['x1_start_v']) / half * 1e6:+.3f} uV a clock "
             f"over the first {half:.0f} clocks, "
             f"{(transient['x1_stop_v'] - transient['x1_middle_v']) / half * 1e6:+.3f} uV over the last {half:.0f}")
    a1 = capacitors["cs1"] / capacitors["ci1"]
    gain_error1 = 1 - 1 / (gain1 * beta1)
    vos1 = transient["x1_drift_uv"] * 1e-6 / (a1 * gain_error1)
    log.parameter("vos1", vos1, "integrator1_steps",
                  f"drift of X1 {transient['x1_drift_uv']:+.4f} uV a clock over "
                  f"{transient['drift_clocks']:.0f} clocks at zero increment (x1_start_v, x1_stop_v), "
                  f"divided by a1 (1 - 1/(gain1 beta1))")

    for index, fit in enumerate(fits):
        log.note(f"  step_{index}: X1 {fit['from_v']:+.4f} to {fit['final_v']:+.4f} V, tau "
                 f"{fit['tau_s'] * 1e9:.3f} ns, {(fit['end_s'] - fit['start_s']) * 1e9:.1f} ns "
                 f"from the rise of ph2 to the fall of ph2e")
    slowest = max(fits, key=lambda fit: fit["tau_s"] / (fit["end_s"] - fit["start_s"]))
    settle_time = slowest["end_s"] - slowest["start_s"]
    eps1 = max(0.0, math.exp(-settle_time / slowest["tau_s"]))
    log.parameter("eps1", eps1, "integrator1_steps",
                  f"exp(-t/tau) of the slower of step_0 and step_1: tau {slowest['tau_s'] * 1e9:.3f} ns "
                  f"fitted to X1 from {slowest['from_v']:+.4f} to {slowest['final_v']:+.4f} V between 10% "
                  f"and 1% of the step (settling.dat), t {settle_time * 1e9:.1f} ns from the rise of ph2 "
                  f"to the fall of ph2e, when the second integrator samples X1")

    # comparator trip point
    comparator, times["comparator_offset"] = measure_comparator(settings, folder, log)
    voc = -comparator["offset_mv"] * 1e-3
    log.parameter("voc", voc, "comparator_offset",
                  f"minus offset_mv ({comparator['offset_mv']:+.4f} mV, hysteresis "
                  f"{comparator['hysteresis_mv']:+.4f} mV), benches/comparator_offset.sp")

    # first OTA noise
    noise, times["ota1_noise"], load = measure_noise(settings, capacitors, beta1, folder, log)
    referral = ((capacitors["cs1"] + capacitors["cp1"]) / capacitors["cs1"]) ** 2
    vn_ota1_v2 = referral * (noise["sampling_v2"] + noise["integrating_v2"])
    log.parameter("vn_ota1_v2", vn_ota1_v2, "ota1_noise",
                  f"an estimate, as ngspice has no periodic noise analysis: ((cs1 + cp1)/cs1)^2 times "
                  f"the sum of the unity-gain output noise ({noise['sampling_v2']:.4g} V^2) and the "
                  f"integrating output noise times beta1^2 ({noise['integrating_v2']:.4g} V^2), each "
                  f"from .noise integrated from {NOISE_START_HZ / 1e6:g} MHz to 10 GHz "
                  f"(sampling_noise.dat, integrating_noise.dat), load {load * 1e15:.0f} fF")

    # second integrator
    reason = ("set ideal: the second integrator's errors reach the output shaped by the first "
              "integrator's gain in band, and tests/test_model.py "
              "(test_second_integrator_errors_barely_move_sndr) finds that ten times a realistic gain "
              "error, settling error, offset and parasitic move the model's SNDR by less than 0.5 dB")
    log.parameter("gain2", 1e12, "none", reason)
    log.parameter("eps2", 0.0, "none", reason)
    log.parameter("vos2", 0.0, "none", reason)
    log.parameter("vn_ota2_v2", 0.0, "none", reason)

    log.parameter("temp_c", settings["SIGNOFF_TEMP"], "none", "SIGNOFF_TEMP")
    log.parameter("vref", VREF, "none", "full scale of the references, 1.2 V less 0.6 V")

    parameters = {"cs1": capacitors["cs1"], "coff1": capacitors["coff1"], "ci1": capacitors["ci1"],
                  "cp1": capacitors["cp1"], "gain1": gain1, "beta1": beta1, "eps1": eps1, "vos1": vos1,
                  "vn_ota1_v2": vn_ota1_v2, "cs2": capacitors["cs2"], "coff2": capacitors["coff2"],
                  "ci2": capacitors["ci2"], "cd2": capacitors["cd2"], "cp2": capacitors["cp2"],
                  "gain2": 1e12, "beta2": beta2, "eps2": 0.0, "vos2": 0.0, "vn_ota2_v2": 0.0,
                  "voc": voc, "temp_c": settings["SIGNOFF_TEMP"], "vref": VREF}
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ParameterError(f"parameters not measured: {', '.join(missing)}")

    total = sum(times.values())
    log.note("deck run times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in times.items())
             + f", {total:.0f} s in all")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"# loop model parameters at {settings['SIGNOFF_CORNER']}, "
                      f"written by scripts/model_parameters.py\n"
                      + "".join(f"{name} = {parameters[name]:.9g}\n" for name in PARAMETER_NAMES))
    log_path.write_text("\n".join(log.lines) + "\n")
    print(f"wrote {output} and {log_path}", flush=True)
    return output, parameters, log


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        extract(arguments)
    except ParameterError as error:
        print(f"model_parameters: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

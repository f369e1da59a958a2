#!/usr/bin/env python3
"""Device terminal voltages of a modulator run"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from bitstream import BitstreamError
from ones_density import VDD_RANGE_V, number_setting, run_folder
from spice_raw import RawError, RawFile

NETLIST_FILES = ("run.sp", "cells.spice")
RAW_FILE = "run.raw"
CHUNK_POINTS = 4096
REPORTED_DEVICES = 8

# Terminal pairs that the row judges, and the junctions printed beside them
MOS_PAIRS = (("d", "g"), ("d", "s"), ("g", "s"))
CAPACITOR_PAIRS = (("c0", "c1"),)
JUNCTIONS = ("d", "s")


class DeviceError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    terminals: dict


@dataclasses.dataclass
class Extreme:
    value: float
    device: str
    pair: str
    time: float


def kit_kind(model):
    """nfet, pfet or mim for a kit device, None for anything else."""
    model = model.lower()
    if not model.startswith("sky130_fd_pr__"):
        return None
    if "cap_mim" in model:
        return "mim"
    if "nfet" in model:
        return "nfet"
    if "pfet" in model:
        return "pfet"
    return None


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw_line in pathlib.Path(path).read_text().splitlines():
        line = raw_line.strip()
        for marker in (" $", "\t$", " ;", "\t;"):
            position = line.find(marker)
            if position >= 0:
                line = line[:position].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeviceError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_netlists(paths):
    """Subcircuits by name, and the instance lines outside any subcircuit."""
    subcircuits = {}
    top = []
    for path in paths:
        if not pathlib.Path(path).is_file():
            raise DeviceError(f"{path} is missing")
        current = None
        for line in logical_lines(path):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise DeviceError(f"{path}: .subckt {tokens[1]} inside .subckt {current[0]}")
                ports = [token for token in tokens[2:] if "=" not in token]
                current = (tokens[1], ports, [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise DeviceError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(tokens)
            else:
                top.append(tokens)
        if current is not None:
            raise DeviceError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits, top


def instance_fields(tokens):
    """Nodes and model of an X line, its parameters left out."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise DeviceError(f"cannot read instance '{' '.join(tokens)}'")
    return positional[:-1], positional[-1]


def flatten(subcircuits, top):
    """Every kit MOS and MIM capacitor under the top-level instances, with ngspice's node names."""
    devices = []

    def expand(lines, path, nodes):
        for tokens in lines:
            if not tokens[0].startswith("x"):
                continue
            name = f"{path}.{tokens[0]}" if path else tokens[0]
            terminals, model = instance_fields(tokens)
            mapped = [nodes(terminal) for terminal in terminals]
            kind = kit_kind(model)
            if kind in ("nfet", "pfet"):
                if len(mapped) != 4:
                    raise DeviceError(f"{name}: a MOS needs 4 terminals, found {len(mapped)}")
                devices.append(Device(name, kind, dict(zip(("d", "g", "s", "b"), mapped))))
            elif kind == "mim":
                if len(mapped) != 2:
                    raise DeviceError(f"{name}: a MIM capacitor needs 2 terminals, found {len(mapped)}")
                devices.append(Device(name, kind, dict(zip(("c0", "c1"), mapped))))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(mapped):
                    raise DeviceError(f"{name}: {model} has {len(ports)} ports, the instance {len(mapped)}")
                binding = dict(zip(ports, mapped))
                expand(body, name, lambda node, binding=binding, name=name:
                       "0" if node == "0" else binding.get(node, f"{name}.{node}"))
            else:
                raise DeviceError(f"{name}: model '{model}' is neither a subcircuit nor a kit MOS or MIM")

    expand(top, "", lambda node: node)
    if not devices:
        raise DeviceError("no MOS or MIM capacitor found in the netlists")
    return devices


def terminal_columns(devices, raw):
    """Raw column of every terminal; ground is the extra last column."""
    ground = raw.variable_count
    missing = []
    columns = {}
    for device in devices:
        for node in device.terminals.values():
            if node in columns:
                continue
            if node == "0":
                columns[node] = ground
            elif raw.has(node):
                columns[node] = raw.index[node]
            else:
                missing.append(f"{node} ({device.name})")
    if missing:
        shown = ", ".join(missing[:10])
        raise DeviceError(f"{len(missing)} device terminals have no vector in {raw.path}: {shown}")
    return columns


def pair_table(devices, columns):
    """Column pairs with their device and label, for the judged pairs and the junctions."""
    judged, reverse, forward = [], [], []
    for device in devices:
        terminals = device.terminals
        pairs = MOS_PAIRS if device.kind != "mim" else CAPACITOR_PAIRS
        for first, second in pairs:
            judged.append((columns[terminals[first]], columns[terminals[second]], device.name,
                           f"{first}-{second}"))
        if device.kind == "mim":
            continue

        # Reverse is bulk below an n+ region or above a p+ region
        for junction in JUNCTIONS:
            region, bulk = columns[terminals[junction]], columns[terminals["b"]]
            label = f"{junction}-b"
            if device.kind == "nfet":
                reverse.append((region, bulk, device.name, label))
                forward.append((bulk, region, device.name, label))
            else:
                reverse.append((bulk, region, device.name, label))
                forward.append((region, bulk, device.name, label))
    return judged, reverse, forward


def largest(raw, pairs, absolute):
    """Largest difference of each pair over the run, and when it occurs, in one pass over the file.

    absolute marks the pairs whose difference counts either way round.
    """
    first = np.array([pair[0] for pair in pairs])
    second = np.array([pair[1] for pair in pairs])
    best = np.full(len(pairs), -np.inf)
    when = np.zeros(len(pairs))
    for start in range(0, raw.point_count, CHUNK_POINTS):
        stop = min(start + CHUNK_POINTS, raw.point_count)
        block = np.zeros((stop - start, raw.variable_count + 1))
        block[:, :-1] = raw.data[start:stop]
        if not np.all(np.isfinite(block)):
            raise DeviceError(f"{raw.path} holds a value that is not finite")
        difference = block[:, first] - block[:, second]
        difference[:, absolute] = np.abs(difference[:, absolute])
        rows = np.argmax(difference, axis=0)
        values = difference[rows, np.arange(len(pairs))]
        better = values > best
        best[better] = values[better]
        when[better] = raw.time[start + rows[better]]
    return best, when

def ranked(pairs, values, times, count):
    """The largest entries, one per device."""
    order = np.argsort(-values)
    seen = set()
    result = []
    for index in order:
        device = pairs[index][2]
        if device in seen:
            continue
        seen.add(device)
        result.append(Extreme(float(values[index]), device, pairs[index][3], float(times[index])))
        if len(result) == count:
            break
    return result


def block_of(device):
    """The instance under the top level that holds a device, xmod.xint1 for instance."""
    parts = device.split(".")
    return ".".join(parts[:2]) if len(parts) > 2 else parts[0]


def by_block(pairs, values, times):
    """The largest judged pair in each block."""
    best = {}
    for index in np.argsort(-values):
        block = block_of(pairs[index][2])
        if block not in best:
            best[block] = Extreme(float(values[index]), pairs[index][2], pairs[index][3], float(times[index]))
    return best


def device_figures(directory, raw):
    """Judged pairs, reverse junctions and forward junctions, each ranked by device."""
    subcircuits, top = read_netlists([directory / name for name in NETLIST_FILES])
    devices = flatten(subcircuits, top)
    columns = terminal_columns(devices, raw)
    judged, reverse, forward = pair_table(devices, columns)
    print(f"{len(devices)} devices, {len(judged)} terminal pairs and {len(reverse)} junctions "
          f"over {raw.point_count} points", flush=True)

    # Judged pairs count either way round, junctions in their reverse or forward sense
    pairs = judged + reverse + forward
    absolute = np.arange(len(pairs)) < len(judged)
    values, times = largest(raw, pairs, absolute)

    results = []
    start = 0
    for group in (judged, reverse, forward):
        stop = start + len(group)
        results.append(ranked(group, values[start:stop], times[start:stop], REPORTED_DEVICES))
        start = stop
    blocks = by_block(judged, values[:len(judged)], times[:len(judged)])
    return results + [blocks]


def print_device_figures(results, vdd):
    judged, reverse, forward, blocks = results
    for title, entries in (("terminal pairs", judged), ("reverse junctions", reverse),
                           ("forward junctions", forward), ("terminal pair of each block", blocks.values())):
        print(f"largest {title}:")
        for entry in entries:
            print(f"  {entry.device} {entry.pair} {entry.value:.4f} V at {entry.time * 1e6:.4f} us")
    print(f"device_voltage_over_vdd_v = {judged[0].value - vdd:.5f}")
    print(f"junction_reverse_max_v = {reverse[0].value:.5f}")
    print(f"junction_forward_max_v = {forward[0].value:.5f}")


def remove_raw(path):
    if path.exists():
        size = path.stat().st_size
        path.unlink()
        print(f"removed {path} ({size / 1e6:.0f} MB)", flush=True)


def supply_setting(value):
    try:
        return number_setting("vdd", value, "SIGNOFF_VDD", VDD_RANGE_V)
    except BitstreamError as error:
        raise DeviceError(str(error)) from None

def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Largest device terminal voltages of a modulator run.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else here)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--keep", action="store_true", help="keep the raw file")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    directory = run_folder(arguments.dir)
    raw_path = directory / RAW_FILE
    try:
        vdd = supply_setting(arguments.vdd)
        print(f"reading {raw_path} at vdd {vdd} V", flush=True)
        raw = RawFile(raw_path)
        results = device_figures(directory, raw)
    except (DeviceError, RawError) as error:
        print(f"device_voltage: error: {error}", file=sys.stderr)
        return 1
    finally:
        if not arguments.keep:
            remove_raw(raw_path)
    print_device_figures(results, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())

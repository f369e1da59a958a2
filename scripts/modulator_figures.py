#!/usr/bin/env python3
"""Figures of the modulator benches from their run folder"""

import argparse
import sys
import time

import device_voltage
import loop_timing
import ones_density
from bitstream import BitstreamError
from spice_raw import RawError, RawFile


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Print the figures of a modulator_dc or modulator_startup run.")
    parser.add_argument("bench", choices=["dc", "startup"])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else here)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--x", help="DC input as a fraction of full scale (default $SIGNOFF_X)")
    parser.add_argument("--keep", action="store_true", help="keep the raw file")
    return parser.parse_args(argv)


def dc_timing(raw, vdd, bits):
    raw.load(loop_timing.timing_nodes())
    falls, rises = loop_timing.clock_edges(raw, vdd)

    wrong, small, nearest = loop_timing.decision_errors(raw, vdd, bits, falls)
    for decision, strobe, state in wrong:
        print(f"  decision {decision} at {strobe * 1e6:.4f} us against X2 = {state * 1e3:+.3f} mV")
    print(f"counted decisions with |X2| at most {loop_timing.DECIDED_STATE_V * 1e3:g} mV: {small}, "
          f"smallest |X2| {nearest * 1e3:.3f} mV")

    gaps = loop_timing.gate_gaps(raw, vdd, falls, rises)
    for name, (gap, edge, off, on) in gaps.items():
        print(f"smallest {name} gap {gap * 1e9:.3f} ns at the clock edge of {edge * 1e6:.4f} us, "
              f"{off} off to {on} on")
    return [("decision_errors", len(wrong), "d"),
            ("gate_gap_ph1_to_ph2_ns", gaps["ph1_to_ph2"][0] * 1e9, ".4f"),
            ("gate_gap_ph2_to_ph1_ns", gaps["ph2_to_ph1"][0] * 1e9, ".4f"),
            ("gate_gap_min_ns", min(gap[0] for gap in gaps.values()) * 1e9, ".4f")]


def main(argv=None):
    arguments = parse_arguments(argv)
    started = time.process_time()
    directory = ones_density.run_folder(arguments.dir)
    raw_path = directory / device_voltage.RAW_FILE
    figures = []
    try:
        vdd = device_voltage.supply_setting(arguments.vdd)
        if arguments.bench == "dc":
            x = ones_density.number_setting("x", arguments.x, "SIGNOFF_X", ones_density.X_RANGE)
            bits = ones_density.count(directory, vdd, x)

        print(f"reading {raw_path}", flush=True)
        raw = RawFile(raw_path)
        results = device_voltage.device_figures(directory, raw)
        if arguments.bench == "dc":
            figures = dc_timing(raw, vdd, bits)
    except (device_voltage.DeviceError, RawError, BitstreamError, loop_timing.TimingError) as error:
        print(f"modulator_figures: error: {error}", file=sys.stderr)
        return 1
    finally:
        if not arguments.keep:
            device_voltage.remove_raw(raw_path)

    device_voltage.print_device_figures(results, vdd)
    for name, value, style in figures:
        print(f"{name} = {value:{style}}")
    print(f"post-processing took {time.process_time() - started:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())

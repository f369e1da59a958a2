#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist"""

import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
CAPACITOR_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)
SUMMED = ("w", "ad", "as", "pd", "ps")
MOS_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(words, allowed, where):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        name = name.lower()
        if not equals or name not in allowed or name in values:
            raise NetlistError(f"{where}: cannot read '{word}'")
        values[name] = spice_number(value, where)
    missing = allowed - values.keys()
    if missing:
        raise NetlistError(f"{where}: missing {', '.join(sorted(missing))}")
    return values


def number(text):
    return f"{text:.6g}"


class Subcircuit:
    def __init__(self, header):
        self.header = header
        self.groups = {}
        self.capacitors = []
        self.fingers = 0
        self.shorted = 0

    def add_mos(self, words, where):
        name, drain, gate, source, body, model = words[:6]
        values = parameters(words[6:], MOS_PARAMETERS, where)
        self.fingers += 1
        if drain == gate == source == body:
            self.shorted += 1
            return

        # orient each finger like the first of its group, so AD stays with the drain
        key = (model, frozenset((drain, source)), gate, body, values["l"], values["w"])
        group = self.groups.get(key)
        if group is None:
            self.groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                                "l": values["l"], "nf": 1, **{term: values[term] for term in SUMMED}}
            return
        if drain != group["nets"][0]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        group["nf"] += 1
        for term in SUMMED:
            group[term] += values[term]

    def add_capacitor(self, line, words, where):
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"{where}: cannot read capacitor '{line}'")
            spice_number(words[3], where)
        else:
            parameters(words[4:], {"w", "l"}, where)
            if words[1] == words[2]:
                self.shorted += 1
                return
        self.capacitors.append(line)

    def lines(self):
        yield self.header
        for group in self.groups.values():
            drain, gate, source, body = group["nets"]
            sizes = " ".join(f"{term}={number(group[term])}" for term in ("w", "l", "ad", "as", "pd", "ps"))
            yield f"{group['name']} {drain} {gate} {source} {body} {group['model']} {sizes} nf={group['nf']}"
        yield from self.capacitors


def merge(text, source="netlist"):
    """Merged netlist text and its counts: fingers read, devices written, shorted dropped."""
    preamble = []
    subcircuit = None
    ended = False
    for number_, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number_}"
        stripped = line.strip()
        words = stripped.split()
        if not stripped or stripped.startswith("*"):
            if subcircuit is None:
                preamble.append(line)
            continue
        lead = words[0].lower()
        if lead == ".subckt":
            if subcircuit is not None:
                raise NetlistError(f"{where}: a second subcircuit")
            subcircuit = Subcircuit(stripped)
        elif subcircuit is None or ended:
            raise NetlistError(f"{where}: '{stripped}' outside the subcircuit")
        elif lead == ".ends":
            ended = True
        elif lead[0] == "x" and len(words) >= 6 and words[5] in MOS_MODELS:
            subcircuit.add_mos(words, where)
        elif lead[0] == "x" and len(words) >= 4 and words[3] in CAPACITOR_MODELS:
            subcircuit.add_capacitor(stripped, words, where)
        elif lead[0] == "c":
            subcircuit.add_capacitor(stripped, words, where)
        else:
            raise NetlistError(f"{where}: cannot read '{stripped}'")
    if subcircuit is None or not ended:
        raise NetlistError(f"{source}: no complete subcircuit")

    counts = {"fingers": subcircuit.fingers, "devices": len(subcircuit.groups), "shorted": subcircuit.shorted,
              "capacitors": len(subcircuit.capacitors)}
    body = [*preamble, "* parallel fingers merged by scripts/merge_extraction.py, generated, do not edit",
            *subcircuit.lines(), ".ends"]
    return "\n".join(body) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist into nf devices.")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--output", type=pathlib.Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        text, counts = merge(arguments.netlist.read_text(), str(arguments.netlist))
    except (OSError, NetlistError) as error:
        print(f"merge_extraction: error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{arguments.netlist}: {counts['fingers']} MOS fingers into {counts['devices']} devices, "
          f"{counts['shorted']} shorted dummies dropped, {counts['capacitors']} capacitors kept")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""First integrator layout"""

import argparse
import collections
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "integrator1"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

# wiring grid: straps of the lower row sit on even multiples of PITCH, those
# of the upper row on odd ones, so straps from both sides never meet
PITCH = 0.6
STRAP = 0.3
TRACK = 0.4
TRACK_PITCH = 0.8
TRUNK = 0.4
TRUNK_PITCH = 1.0

# nets that float in one phase, and the bias lines: each on its own track between shields
# The CMFB refresh plates are among them: a clock beside a plate pushes charge into cmfb
# after the offset is stored, and moves the common mode away from the refresh level.
SENSITIVE = [("g_p", "g_n"), ("s_p", "s_n"), ("ci_p", "ci_n"), ("cmfb",), ("xcmfb/bpp", "xcmfb/bnp"),
             ("xcmfb/bpn", "xcmfb/bnn"), ("xcmfb/tpp", "xcmfb/tnp"), ("xcmfb/tpn", "xcmfb/tnn"),
             ("vbn",), ("vbp",), ("vbnc",), ("vbpc",)]
SHIELD = "vss"

# driven pairs kept on matched full-width tracks
MATCHED = [("outp", "outn"), ("inp", "inn"), ("cs_p", "cs_n"), ("selp", "seln")]

Device = collections.namedtuple("Device", "name kind nets w l nf")


# netlist

def read_subcircuits(folder):
    """Subcircuits of every .spice file, as ports and instance lines."""
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = re.split(r"\s[;$]", raw)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                cells[name][1].append(words)
    return cells


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    value = float(match.group(1))
    return value * scale.get(match.group(2)[:1], 1.0) if match.group(2) else value


def flatten(cells, cell, prefix="", netmap=None, devices=None):
    """Every transistor and capacitor below cell, with flat net names."""
    ports, body = cells[cell]
    netmap = netmap or {port: port for port in ports}
    devices = [] if devices is None else devices

    def resolve(net):
        return netmap[net] if net in netmap else prefix + net

    for words in body:
        name = words[0]
        if name[0] not in "xX":
            raise SystemExit(f"{cell}: element {name} is not a device or subcircuit")
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model, nets = positional[-1], [resolve(n) for n in positional[:-1]]
        if model in cells:
            inner = dict(zip(cells[model][0], nets))
            flatten(cells, model, prefix + name + "/", inner, devices)
        elif "fet_01v8" in model:
            kind = "nfet" if "nfet" in model else "pfet"
            devices.append(Device(prefix + name, kind, nets, number(params["w"]),
                                  number(params["l"]), int(params.get("nf", 1))))
        elif "cap_mim_m3_1" in model:
            devices.append(Device(prefix + name, "cap", nets, number(params["w"]),
                                  number(params["l"]), 1))
        else:
            raise SystemExit(f"{cell}: no layout for model {model}")
    return devices


def unit_name(kind, w, l):
    text = f"{kind}_w{w:.3f}_l{l:.3f}" if kind != "cap" else f"mim_{w:.3f}x{l:.3f}"
    return text.replace(".", "p")


def unit_of(device):
    width = device.w / device.nf if device.kind != "cap" else device.w
    return unit_name(device.kind, round(width, 3), device.l)


# device generation by the kit's Magic procedures

def write_device_script(devices, folder, path):
    units = {}
    for device in devices:
        width = device.w / device.nf if device.kind != "cap" else device.w
        units[unit_of(device)] = (device.kind, round(width, 3), device.l)
    lines = [f"cd {folder}"]
    for name, (kind, width, length) in sorted(units.items()):
        procedure = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
                     "cap": "sky130_fd_pr__cap_mim_m3_1"}[kind]
        lines += [f"load {name} -force", "box 0 0 0 0",
                  f"set p [sky130::{procedure}_defaults]",
                  f"dict set p w {width}", f"dict set p l {length}"]
        if kind != "cap":
            lines += ["dict set p nf 1", "dict set p guard 0", "dict set p topc 1",
                      "dict set p botc 0"]
        lines += [f"sky130::{procedure}_draw $p", f"save {name}", f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path} for {len(units)} device units")


# drawing

def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, folder):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.folder = pathlib.Path(folder)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYER.items()}
        self.units = {}
        self.count = 0

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        cell.shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def via(self, cell, layer, x, y, size, below=None, above=None):
        """A square cut at (x, y) with its metal pads, each given as (half x, half y)."""
        half = size / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)
        for metal in (below, above):
            if metal:
                self.box(cell, metal[0], x - metal[1], y - metal[2], x + metal[1], y + metal[2])

    def new_cell(self, name):
        self.count += 1
        return self.layout.create_cell(f"{name}_{self.count}")

    def unit(self, name):
        """Geometry of a generated device, turned so its fingers run along x."""
        if name in self.units:
            return self.units[name]
        path = self.folder / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"missing device {path}: run the device step first")
        self.layout.read(str(path))
        cell = self.layout.cell(name)
        turn = db.DCplxTrans(1, 90, False, 0, 0)

        def boxes(layer):
            shapes = cell.shapes(self.layers[layer])
            return [shape.dbbox().transformed(turn) for shape in shapes.each()]

        info = {"cell": cell, "turn": turn, "bbox": cell.dbbox().transformed(turn)}
        if name.startswith("mim"):
            info.update(turn=db.DCplxTrans(), bbox=cell.dbbox(),
                        capm=cell.dbbox_per_layer(self.layers["capm"]),
                        met3=cell.dbbox_per_layer(self.layers["met3"]),
                        met4=max((s.dbbox() for s in cell.shapes(self.layers["met4"]).each()),
                                 key=lambda b: b.area()))
        else:
            diff = cell.dbbox_per_layer(self.layers["diff"]).transformed(turn)
            metal = boxes("met1")
            stripes = sorted((b for b in metal if diff.bottom - 0.01 < b.center().y < diff.top + 0.01
                              and b.left >= diff.left - 0.05), key=lambda b: b.center().y)
            gates = [b for b in metal if b.right < diff.left]
            if len(stripes) != 2 or len(gates) != 1:
                raise SystemExit(f"{name}: expected two source/drain stripes and one gate pad")
            info.update(diff=diff, stripes=stripes, gate=gates[0])
        self.units[name] = info
        return info


# stacks of single-finger units, fingers along x, gates tied on the left and
# sources and drains on the right, each net on its own vertical met2 strap

Strap = collections.namedtuple("Strap", "net x low high layer")
GAP = 0.12


class Macro:
    def __init__(self, cell, straps, kind):
        self.cell, self.straps, self.kind = cell, straps, kind
        self.box = cell.dbbox()


def build_stack(drawing, units):
    """units: (unit cell, gate net, a net, b net) from the channel side outwards."""
    cell = drawing.new_cell("stack")
    gate_nets = list(dict.fromkeys(unit[1] for unit in units))
    side_nets = list(dict.fromkeys(net for unit in units for net in unit[2:]))
    gate_x = {net: index * 2 * PITCH for index, net in enumerate(gate_nets)}
    pad_left = gate_x[gate_nets[-1]] + 0.5
    kind = "pfet" if units[0][0].startswith("pfet") else "nfet"

    # place the units outwards from the channel, which lies below y = 0
    placed = []
    top = 0.0
    for name, gate, a, b in units:
        info = drawing.unit(name)
        shift = db.DVector(snap(pad_left - info["gate"].left), snap(top - info["bbox"].bottom))
        move = db.DCplxTrans(shift) * info["turn"]
        cell.insert(db.DCellInstArray(info["cell"].cell_index(), move))
        placed.append((info, shift, gate, a, b))
        top += info["bbox"].height() + GAP
    top -= GAP

    right = max(info["diff"].right + shift.x for info, shift, *_ in placed)
    first = (int((right + 0.5) / (2 * PITCH)) + 1) * 2 * PITCH
    side_x = {net: first + index * 2 * PITCH for index, net in enumerate(side_nets)}

    # tie each terminal out to its strap
    vias = collections.defaultdict(list)
    for info, shift, gate, a, b in placed:
        pad = info["gate"].moved(shift)
        y = pad.center().y
        drawing.box(cell, "met1", gate_x[gate], y - 0.115, pad.right, y + 0.115)
        vias[gate].append((gate_x[gate], y))
        for stripe, net in zip(info["stripes"], (a, b)):
            stripe = stripe.moved(shift)
            y = stripe.center().y
            drawing.box(cell, "met1", stripe.left, y - 0.115, side_x[net], y + 0.115)
            vias[net].append((side_x[net], y))
    straps = []
    for net, points in vias.items():
        for x in sorted({x for x, _ in points}):
            ys = [y for px, y in points if px == x]
            for y in ys:
                drawing.via(cell, "via1", x, y, 0.15, ("met1", 0.16, 0.13), ("met2", STRAP / 2, 0.16))
            straps.append(Strap(net, x, -0.3, max(ys) + 0.16, "met2"))
            drawing.box(cell, "met2", x - STRAP / 2, -0.3, x + STRAP / 2, max(ys) + 0.16)

    # fill the implant between units
    implant = "nsdm" if kind == "nfet" else "psdm"
    cover = db.DBox()
    for info, shift, *_ in placed:
        cover += info["cell"].dbbox_per_layer(drawing.layers[implant]).transformed(info["turn"]).moved(shift)
    drawing.box(cell, implant, cover.left, cover.bottom, cover.right, cover.top)
    if kind == "pfet":
        well = db.DBox()
        for info, shift, *_ in placed:
            well += info["cell"].dbbox_per_layer(drawing.layers["nwell"]).transformed(info["turn"]).moved(shift)
        drawing.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    return Macro(cell, straps, kind)


def build_capacitor(drawing, name, top_net, bottom_net):
    """A capacitor with its bottom plate on a met2 strap and its top plate on a met4 strap."""
    info = drawing.unit(name)
    cell = drawing.new_cell("capacitor")
    box = info["bbox"]
    shift = db.DVector(snap(-box.left), snap(-box.bottom) + 1.0)
    cell.insert(db.DCellInstArray(info["cell"].cell_index(), db.DCplxTrans(shift)))
    capm = info["capm"].moved(shift)
    met3 = info["met3"].moved(shift)
    met4 = info["met4"].moved(shift)

    # bottom plate: a via2 in the plate margin beside the capm
    x = (int((capm.right + 0.3) / (2 * PITCH)) + 1) * 2 * PITCH
    if x + 0.2 > met3.right:
        x -= 2 * PITCH
    y = met3.bottom + 0.4
    drawing.via(cell, "via2", x, y, 0.2, ("met2", STRAP / 2, 0.185), ("met3", 0.165, 0.165))
    drawing.box(cell, "met2", x - STRAP / 2, -0.3, x + STRAP / 2, y + 0.185)

    # top plate: met4 down to the channel
    xt = snap(met4.center().x)
    drawing.box(cell, "met4", xt - 0.3, -0.3, xt + 0.3, met4.bottom + 0.5)
    straps = [Strap(bottom_net, x, -0.3, y, "met2"), Strap(top_net, xt, -0.3, met4.bottom, "met4")]
    macro = Macro(cell, straps, "cap")
    return macro


def draw_ring(drawing, cell, box, kind):
    """A tap ring of width 0.6 whose inner edge is box; kind is ptap or ntap."""
    width = 0.6
    outer = box.enlarged(width, width)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, box.bottom),
             db.DBox(outer.left, box.top, outer.right, outer.top),
             db.DBox(outer.left, box.bottom, box.left, box.top),
             db.DBox(box.right, box.bottom, outer.right, box.top)]
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in sides:
        drawing.box(cell, "tap", side.left, side.bottom, side.right, side.top)
        wide = side.enlarged(0.125, 0.125)
        drawing.box(cell, implant, wide.left, wide.bottom, wide.right, wide.top)
        inner = side.enlarged(-0.1, -0.1)
        if side.height() > side.width():
            inner = db.DBox(inner.left, outer.bottom + 0.1, inner.right, outer.top - 0.1)
        drawing.box(cell, "li", inner.left, inner.bottom, inner.right, inner.top)
        drawing.box(cell, "met1", inner.left, inner.bottom, inner.right, inner.top)

    # contacts along the centre line, clear of the corners
    for side in sides:
        horizontal = side.width() > side.height()
        length = side.width() if horizontal else side.height()
        count = int((length - 1.0) / 0.6)
        for index in range(count + 1):
            offset = 0.5 + index * 0.6 + (length - 1.0 - count * 0.6) / 2
            if horizontal:
                x, y = side.left + offset, side.center().y
            else:
                x, y = side.center().x, side.bottom + offset
            if not horizontal and (y < box.bottom + 0.3 or y > box.top - 0.3):
                continue
            drawing.box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            drawing.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return outer


def free_grid_point(left, right, parity, used):
    """The first wiring grid point between left and right clear of the used ones."""
    index = int(left / PITCH) + 1
    while index * PITCH < right:
        x = index * PITCH
        if index % 2 == parity and all(abs(x - other) > 0.5 for other in used):
            return round(x, 3)
        index += 1
    raise SystemExit(f"no free grid point for a tap tie between {left:.2f} and {right:.2f}")


# slices: a lower row of nfets and capacitors, a channel of met3 tracks, and an
# upper row of pfets in wells by body net

MIRROR_Y = db.DCplxTrans(1, 0, True, 0, 0)
EDGE = 2.0


class Channel:
    """Met3 tracks for the straps that meet between two rows."""

    def __init__(self):
        self.straps = []

    def add(self, net, x, end, layer):
        self.straps.append((net, round(x, 3), end, layer))

    def assign(self, trunk_nets, axis=None):
        spans = {}
        for net, x, _, _ in self.straps:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        left = min(low for low, _ in spans.values()) - 0.5
        right = max(high for _, high in spans.values()) + 0.5
        self.tracks = []

        # each floating net between shields, then the matched pairs, full width
        for pair in SENSITIVE:
            if any(net in spans for net in pair):
                if not self.tracks:
                    self.tracks.append([(SHIELD, left, None)])
                for net in pair:
                    end = None if net in trunk_nets else right
                    self.tracks += [[(net, left, end)], [(SHIELD, left, None)]]
        for pair in MATCHED:
            if any(net in spans for net in pair):
                self.tracks += [[(net, left, None)] for net in pair] + [[(SHIELD, left, None)]]
        done = {entry[0] for track in self.tracks for entry in track}

        # nets local to one half of a mirrored slice share a track with their image
        occupied = [None] * len(self.tracks)
        if axis is not None:
            images = {}
            for net, (low, high) in spans.items():
                if low > axis and net not in done and net not in trunk_nets:
                    images[round(2 * axis - high, 2), round(2 * axis - low, 2)] = net
            local = sorted((net for net, (low, high) in spans.items()
                            if high < axis and net not in done and net not in trunk_nets
                            and (round(low, 2), round(high, 2)) in images), key=lambda net: spans[net][0])
            for net in local:
                low, high = spans[net]
                image = images[round(low, 2), round(high, 2)]
                entries = [(net, low - 0.3, high + 0.3), (image, 2 * axis - high - 0.3, 2 * axis - low + 0.3)]
                for index, end in enumerate(occupied):
                    if end is not None and end + 0.5 < low - 0.3:
                        self.tracks[index] += entries
                        occupied[index] = high + 0.3
                        break
                else:
                    self.tracks.append(entries)
                    occupied.append(high + 0.3)
                done |= {net, image}

        # the rest packed from the left
        order = sorted((net for net in spans if net not in done), key=lambda net: spans[net][0])
        for net in order:
            low, high = spans[net]
            high = None if net in trunk_nets else high + 0.3
            low -= 0.3
            for track in self.tracks:
                last = max(track, key=lambda entry: entry[1])
                if last[2] is not None and last[2] + 0.5 < low:
                    track.append((net, low, high))
                    break
            else:
                self.tracks.append([(net, low, high)])
        return len(self.tracks)

    def height(self):
        return 0.8 + len(self.tracks) * TRACK_PITCH

    def draw(self, drawing, cell, bottom, trunks):
        ys = {}
        for index, track in enumerate(self.tracks):
            y = bottom + 0.8 + index * TRACK_PITCH
            for net, low, high in track:
                if high is None:
                    xs = [trunks.x(n) for n in trunks.columns_of(net)]
                    high = max(xs) + 0.3
                    for x in xs:
                        drawing.via(cell, "via3", x, y, 0.2, ("met3", 0.165, TRACK / 2), ("met4", TRUNK / 2, 0.165))
                    trunks.reach(net, y)
                drawing.box(cell, "met3", low, y - TRACK / 2, high, y + TRACK / 2)
                ys.setdefault(net, []).append((y, low, high))
        for net, x, end, layer in self.straps:
            y = next(y for y, low, high in ys[net] if low <= x <= high)
            width = STRAP if layer == "met2" else 0.6
            pad = 0.185 if y > end else -0.185
            drawing.box(cell, layer, x - width / 2, end, x + width / 2, y + pad)
            if layer == "met2":
                drawing.via(cell, "via2", x, y, 0.2, None, None)
            else:
                drawing.via(cell, "via3", x, y, 0.2, None, None)


class Trunks:
    """Vertical met4 trunks right of the rows, one column a net."""

    def __init__(self, nets, left):
        shields = [SHIELD]
        for pair in SENSITIVE:
            for net in pair:
                shields += [net, SHIELD]
        for pair in MATCHED:
            shields += [*pair, SHIELD]
        self.order = [n for n in shields if n in nets] + sorted(n for n in nets if n not in shields)
        self.left = left
        self.span = {}

    def x(self, column):
        return round(self.left + column * TRUNK_PITCH, 3)

    def columns_of(self, net):
        return [index for index, name in enumerate(self.order) if name == net]

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, drawing, cell, labels):
        for net, (low, high) in self.span.items():
            for column in self.columns_of(net):
                x = self.x(column)
                drawing.box(cell, "met4", x - TRUNK / 2, low - 0.3, x + TRUNK / 2, high + 0.3)
                if net in labels:
                    cell.shapes(drawing.layers["met4_label"]).insert(db.DText(net, db.DTrans(x, high)))
                    labels = [n for n in labels if n != net]
        return labels


class Slice:
    """Lower and upper rows around one channel; the second half, if any, mirrored."""

    def __init__(self, drawing, name, halves, lower_tie="vss"):
        self.drawing, self.name, self.halves, self.lower_tie = drawing, name, halves, lower_tie
        self.channel = Channel()

    def place_x(self, left):
        """Place every macro along x; the rows keep y = 0 at their channel edge."""
        self.items = []
        right = left
        for half in self.halves:
            items = []
            cursor = left
            for macro in half["lower"]:
                x = (int((cursor - macro.box.left) / (2 * PITCH)) + 1) * 2 * PITCH
                items.append(("lower", macro, x, ("lower",)))
                cursor = x + macro.box.right + 1.0
            cursor += 3.0
            for macro in half.get("caps", []):
                x = (int((cursor - macro.box.left) / (2 * PITCH)) + 1) * 2 * PITCH
                items.append(("cap", macro, x, None))
                cursor = x + macro.box.right + 1.5
            lower_end = cursor
            cursor = left + 2.0
            for segment, (body, group) in enumerate(half["upper"]):
                for macro in group:
                    x = (int((cursor - macro.box.left - PITCH) / (2 * PITCH)) + 1) * 2 * PITCH + PITCH
                    items.append(("upper", macro, x, ("upper", segment, body)))
                    cursor = x + macro.box.right + 1.0
                cursor += 5.0
            right = max(right, lower_end, cursor)
            self.items.append(items)
        self.axis = (int(right / (2 * PITCH)) + 1) * 2 * PITCH if len(self.items) == 2 else None
        self.left = left
        self.right = 2 * self.axis - left if self.axis else right

    def transforms(self):
        """Every macro with its transform (rows still at y = 0) and its ring."""
        for index, items in enumerate(self.items):
            for row, macro, x, ring in items:
                move = db.DCplxTrans(1, 0, row != "upper", x, 0)
                if index:
                    move = db.DCplxTrans(1, 180, True, 2 * self.axis, 0) * move
                yield row, macro, move, (ring + (index,)) if ring else None

    def collect_straps(self):
        """Straps and tap ties into the channel, by x alone."""
        spans = collections.defaultdict(db.DBox)
        for row, macro, move, ring in self.transforms():
            for strap in macro.straps:
                x = move.trans(db.DPoint(strap.x, 0)).x
                self.channel.add(strap.net, x, row, strap.layer)
            if ring:
                spans[ring] += macro.box.transformed(move)
        used = [x for _, x, _, _ in self.channel.straps]
        ties = {}
        for ring, box in sorted(spans.items(), key=lambda item: item[0][-1]):
            parity = 0 if ring[0] == "lower" else 1
            image = ties.get(ring[:-1])
            if image is not None and all(abs(2 * self.axis - image - other) > 0.5 for other in used):
                x = round(2 * self.axis - image, 3)
            else:
                x = free_grid_point(box.left - 1.1 + 0.3, box.right + 1.1 - 0.3, parity, used)
            ties[ring[:-1]] = x
            used.append(x)
            net = self.lower_tie if ring[0] == "lower" else ring[2]
            self.channel.add(net, x, "tie_" + ring[0], "met2")

    def draw(self, cell, bottom, trunks):
        drawing = self.drawing
        depth = max(m.box.top for row, m, _, _ in self.transforms() if row != "upper")
        lower_edge = bottom + depth + 3.0
        channel_bottom = lower_edge + EDGE
        channel_top = channel_bottom + self.channel.height()
        upper_edge = channel_top + EDGE
        edges = {"lower": lower_edge, "cap": lower_edge, "upper": upper_edge}

        boxes = collections.defaultdict(db.DBox)
        top = upper_edge
        for row, macro, move, ring in self.transforms():
            placed = db.DCplxTrans(0, edges[row]) * move
            cell.insert(db.DCellInstArray(macro.cell.cell_index(), placed))
            box = macro.box.transformed(placed)
            if ring:
                boxes[ring] += box
            top = max(top, box.top)

        # tap rings, the lower ones in the substrate, the upper ones in their wells
        ends = {"lower": lower_edge + 0.3, "cap": lower_edge + 0.3, "upper": upper_edge - 0.3}
        for ring, box in boxes.items():
            kind = "ptap" if ring[0] == "lower" else "ntap"
            outer = draw_ring(drawing, cell, box.enlarged(0.5, 0.5), kind)
            if kind == "ntap":
                well = outer.enlarged(0.3, 0.3)
                drawing.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
                ends["tie_upper", ring] = outer.bottom + 0.3
            else:
                ends["tie_lower", ring] = outer.top - 0.3
            top = max(top, outer.top + 0.3)
        straps = []
        for net, x, row, layer in self.channel.straps:
            if row.startswith("tie"):
                ring = next(r for r in boxes if r[0] == row[4:] and
                            boxes[r].left - 1.1 < x < boxes[r].right + 1.1)
                end = ends[row, ring]
                drawing.via(cell, "via1", x, end, 0.15, ("met1", 0.16, 0.16), ("met2", STRAP / 2, 0.16))
            else:
                end = ends[row]
            straps.append((net, x, end, layer))
        self.channel.straps = straps
        self.channel.draw(drawing, cell, channel_bottom, trunks)
        return top + 2.0


# recipes: which devices share a stack, and in what order

class Parts:
    def __init__(self, drawing, devices):
        self.drawing = drawing
        self.devices = {device.name: device for device in devices}
        self.used = collections.Counter()

    def units(self, name, count=None):
        device = self.devices[name]
        count = device.nf if count is None else count
        self.used[name] += count
        drain, gate, source, _ = device.nets
        return [(unit_of(device), gate, source, drain)] * count

    def dummies(self, name, count=1):
        device = self.devices[name]
        rail = "vss" if device.kind == "nfet" else "vdd"
        return [(unit_of(device), rail, rail, rail)] * count

    def stack(self, *groups):
        units = [unit for group in groups for unit in group]
        return build_stack(self.drawing, units)

    def common_centroid(self, first, second, stacks=1):
        """first and second interleaved ABBA, in stacks, with a dummy at each end."""
        result = []
        for _ in range(stacks):
            a = self.devices[first].nf // (2 * stacks)
            b = self.devices[second].nf // (2 * stacks)
            result.append(self.stack(self.dummies(first), self.units(first, a), self.units(second, b),
                                     self.units(second, b), self.units(first, a), self.dummies(first)))
        return result

    def capacitor(self, name):
        device = self.devices[name]
        self.used[name] += 1
        return build_capacitor(self.drawing, unit_of(device), device.nets[0], device.nets[1])

    def check(self):
        for name, device in self.devices.items():
            expected = device.nf if device.kind != "cap" else 1
            if self.used[name] != expected:
                raise SystemExit(f"{name}: {self.used[name]} of {expected} units drawn")


def named_half(parts, names):
    """A half built from the devices named, in order."""
    devices = [parts.devices[name] for name in names]
    bodies = list(dict.fromkeys(d.nets[3] for d in devices if d.kind == "pfet"))
    return {"lower": [parts.stack(parts.units(d.name)) for d in devices if d.kind == "nfet"],
            "upper": [(body, [parts.stack(parts.units(d.name)) for d in devices
                              if d.kind == "pfet" and d.nets[3] == body]) for body in bodies],
            "caps": [parts.capacitor(d.name) for d in devices if d.kind == "cap"]}


def block_half(parts, prefix):
    """A switch or driver block: every device under prefix not drawn yet."""
    return named_half(parts, [name for name in parts.devices if name.startswith(prefix) and parts.used[name] == 0])


def slices(parts):
    # stacks no taller than about 25 um keep every diffusion within 15 um of its tap ring
    ota = "xota/"
    ota_half = {
        "lower": [*parts.common_centroid(ota + "XMNp", ota + "XMNn", stacks=2),
                  *parts.common_centroid(ota + "XMNCp", ota + "XMNCn"),
                  *parts.common_centroid(ota + "XM1", ota + "XM2", stacks=3),
                  *[parts.stack(parts.dummies(ota + "XMT"), parts.units(ota + "XMT", parts.devices[ota + "XMT"].nf // 4),
                                parts.dummies(ota + "XMT")) for _ in range(4)]],
        "upper": [("vdd", [*parts.common_centroid(ota + "XMPp", ota + "XMPn", stacks=2),
                           *parts.common_centroid(ota + "XMPCp", ota + "XMPCn")])],
    }
    return [
        Slice(parts.drawing, "dac", [named_half(parts, [n for n in parts.devices if n.startswith("xdac/")]
                                                + ["XMN_rb", "XMP_rb"])]),
        Slice(parts.drawing, "input", [block_half(parts, "xin_p/"), block_half(parts, "xin_n/")]),
        Slice(parts.drawing, "ota", [ota_half]),
        Slice(parts.drawing, "unity", [block_half(parts, "xug_p/"), block_half(parts, "xug_n/")]),
    ]


# capacitor array: 5 x 8 units in a ring of dummies, p and n mirrored about the
# vertical axis, every group centred; S Cs1, O Coff1, I Ci1, upper case p side

PATTERN = ["IOsiISoi",
           "ioSIisOI",
           "iIIiIiiI",
           "IOisSIoi",
           "ioISsiOI"]
GROUPS = {"S": ("XCs1p", "s_p", "cs_p"), "s": ("XCs1n", "s_n", "cs_n"),
          "O": ("XCoffp", "g_p", "s_p"), "o": ("XCoffn", "g_n", "s_n"),
          "I": ("XCi1p", "ci_p", "outp"), "i": ("XCi1n", "ci_n", "outn")}
UNIT_X = 25.2
UNIT_Y = 18.0


class Array:
    def __init__(self, parts):
        self.parts = parts
        self.drawing = parts.drawing
        self.channel = Channel()
        counts = collections.Counter()
        self.cells = {}
        for row, text in enumerate(PATTERN):
            for column, letter in enumerate(text):
                prefix, top, bottom = GROUPS[letter]
                counts[prefix] += 1
                self.cells[row + 1, column + 1] = (f"{prefix}_{counts[prefix]}", top, bottom)
        for row in range(len(PATTERN) + 2):
            for column in range(len(PATTERN[0]) + 2):
                self.cells.setdefault((row, column), (None, SHIELD, SHIELD))
        for name, _, _ in self.cells.values():
            if name:
                parts.used[name] += 1
        self.unit = parts.drawing.unit(unit_of(parts.devices["XCs1p_1"]))

    def place_x(self, left):
        self.left = (int(left / (2 * PITCH)) + 1) * 2 * PITCH
        self.right = self.left + 10 * UNIT_X

    def geometry(self, row, column):
        box = self.unit["bbox"]
        shift = db.DVector(self.left + column * UNIT_X - box.left, 4.0 + row * UNIT_Y - box.bottom)
        return shift

    def lines(self):
        """Top-plate met5 lines and bottom-plate met2 lines of each column."""
        top_lines, bottom_lines = {}, {}
        met3 = self.unit["met3"]
        for column in range(10):
            nets = [self.cells[r, column] for r in range(7)]
            shift = self.geometry(0, column)
            tops = list(dict.fromkeys(top for name, top, _ in nets if name))
            for index, net in enumerate(tops):
                top_lines[column, net] = round(shift.x + self.unit["met4"].left + 1.6 + index * 3.2, 3)
            bottoms = list(dict.fromkeys(bottom for _, _, bottom in nets))
            first = met3.right + shift.x + 0.6
            grid = (int((first - PITCH) / (2 * PITCH)) + 1) * 2 * PITCH + PITCH
            for index, net in enumerate(bottoms):
                bottom_lines[column, net] = round(grid + index * 2 * PITCH, 3)
        return top_lines, bottom_lines

    def collect_straps(self):
        top_lines, bottom_lines = self.lines()
        for (column, net), x in top_lines.items():
            self.channel.add(net, x, "upper", "met4")
        for (column, net), x in bottom_lines.items():
            self.channel.add(net, x, "upper", "met2")

    def draw(self, cell, bottom, trunks):
        drawing = self.drawing
        edge = bottom + EDGE + self.channel.height() + EDGE
        top_lines, bottom_lines = self.lines()
        reach_top, reach_bottom = {}, {}
        for (row, column), (name, top, bottom_net) in self.cells.items():
            shift = self.geometry(row, column) + db.DVector(0, edge)
            cell.insert(db.DCellInstArray(self.unit["cell"].cell_index(), db.DCplxTrans(shift)))
            met3 = self.unit["met3"].moved(shift)
            met4 = self.unit["met4"].moved(shift)
            y = met3.center().y
            if name is None:
                # short the dummy's plates through the kit's bottom-plate strap
                drawing.box(cell, "met4", met4.right - 0.5, y - 1.0, met3.right - 0.02, y + 1.0)
            else:
                # via4 beside the capm, clear of the kit's via3 field
                x = top_lines[column, top]
                capm = self.unit["capm"].moved(shift)
                y4 = capm.top + 0.8
                drawing.box(cell, "met4", x - 0.6, met4.top - 0.5, x + 0.6, y4 + 0.6)
                drawing.via(cell, "via4", x, y4, 0.8, None, None)
                reach_top[column, top] = max(reach_top.get((column, top), 0), y4)
            x = bottom_lines[column, bottom_net]
            drawing.box(cell, "met3", met3.right - 0.1, y - 0.3, x + 0.165, y + 0.3)
            drawing.via(cell, "via2", x, y, 0.2, None, None)
            reach_bottom[column, bottom_net] = max(reach_bottom.get((column, bottom_net), 0), y)

        # lines down to the channel
        for (column, net), x in top_lines.items():
            exit_y = edge + 1.2
            drawing.box(cell, "met5", x - 0.8, exit_y - 0.8, x + 0.8, reach_top[column, net] + 0.8)
            drawing.via(cell, "via4", x, exit_y, 0.8, ("met4", 0.6, 0.6), None)
            drawing.box(cell, "met4", x - 0.3, edge - 0.3, x + 0.3, exit_y)
        for (column, net), x in bottom_lines.items():
            drawing.box(cell, "met2", x - STRAP / 2, edge - 0.3, x + STRAP / 2, reach_bottom[column, net] + 0.185)
        self.channel.straps = [(net, x, edge - 0.3, layer) for net, x, _, layer in self.channel.straps]
        self.channel.draw(drawing, cell, bottom + EDGE, trunks)
        self.box = db.DBox(self.left, edge, self.right, edge + 4.0 + 7 * UNIT_Y)
        return edge + 4.0 + 7 * UNIT_Y


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the first integrator.")
    parser.add_argument("--devices", default="build/layout/devices", help="folder of the generated devices")
    parser.add_argument("--device-script", help="write the Magic script that generates the devices, and stop")
    parser.add_argument("--output", default="build/layout/integrator1.gds")
    arguments = parser.parse_args(argv)

    cells = read_subcircuits(ROOT / "circuits")
    devices = flatten(cells, TOP)
    print(f"{TOP}: {len(devices)} devices")
    if arguments.device_script:
        write_device_script(devices, pathlib.Path(arguments.devices).resolve(), arguments.device_script)
        return 0

    drawing = Drawing(arguments.devices)
    top = drawing.layout.create_cell(TOP)
    parts = Parts(drawing, devices)

    # build the blocks, the shared rest last
    built = {slice_.name: slice_ for slice_ in slices(parts)}
    array = Array(parts)
    sides = []
    for side, refresh in (("p", ("pp", "pn", "ap", "an")), ("n", ("np", "nn", "bp", "bn"))):
        names = [f"XMN_rst_{side}", f"XMN_ci_{side}"]
        names += [f"xcmfb/XMS{refresh[2]}", f"xcmfb/XMS{refresh[3]}", f"xcmfb/XMB{refresh[2]}",
                  f"xcmfb/XMB{refresh[3]}"]
        names += [f"xcmfb/XMT{side}{kind}{index}" for index in (1, 2) for kind in ("n", "p")]
        names += [f"xcmfb/XMC{refresh[2]}", f"xcmfb/XMC{refresh[3]}"]
        names += [f"xcmfb/XCc{side}", f"xcmfb/XCr{refresh[0]}", f"xcmfb/XCr{refresh[1]}"]
        sides.append(named_half(parts, names))
    built["cmfb"] = Slice(drawing, "cmfb", sides)
    parts.check()
    stack = [built[name] for name in ("dac", "input", "cmfb", "ota", "unity")] + [array]

    # place along x, then decide which nets need a trunk
    for item in stack:
        item.place_x(0.0)
        item.collect_straps()
    ports = cells[TOP][0]
    probes = ["g_p", "g_n", "s_p", "s_n", "selp", "seln"]
    channels = collections.Counter(net for item in stack for net in {s[0] for s in item.channel.straps})
    trunk_nets = {net for net, count in channels.items() if count > 1} | (set(ports + probes) & set(channels))
    trunk_nets.add(SHIELD)
    for item in stack:
        item.channel.assign(trunk_nets, getattr(item, "axis", None))
    right = max(item.right for item in stack) + 3.0
    trunks = Trunks(trunk_nets, right)

    # stack the slices and the array upwards
    bottom = 0.0
    for item in stack:
        print(f"placing {getattr(item, 'name', 'array')} at y = {bottom:.1f} um, "
              f"{len(item.channel.tracks)} tracks")
        bottom = item.draw(top, bottom, trunks)
    left_over = trunks.draw(drawing, top, ports + probes)

    # label the ports that no device uses on pads of their own
    x = trunks.x(len(trunks.order)) + 2.0
    for index, net in enumerate(left_over):
        y = bottom - 5.0 - index * 2.0
        drawing.box(top, "met4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        top.shapes(drawing.layers["met4_label"]).insert(db.DText(net, db.DTrans(x, y)))
    if left_over:
        print("ports with no device: " + " ".join(left_over))

    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

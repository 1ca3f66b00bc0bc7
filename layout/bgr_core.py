#!/usr/bin/env python3
"""Layout of bgr_core, drawn from its subcircuit in ip/bgr_core.spice with gdstk."""
import argparse
import itertools
import json
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
SCHEMATIC = ROOT / "ip/bgr_core.spice"
CELL = "bgr_core"
GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
EXTBLOCK = (111, 0)

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"
NPN = "npn13G2"
RPPD = "rppd"
CMIM = "cap_cmim"

# routing pitch of every channel and of the spine
TRACK = 0.3
PITCH = 0.55
CUT = 0.19


# schematic

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    def um(self, key):
        return self.params[key] * 1e6


def value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        names = dict(params)
        names["__builtins__"] = {}
        return float(eval(text[1:-1], names))  # the schematic's own .param arithmetic
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text, re.I)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_schematic(path=SCHEMATIC, cell=CELL):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, ports, elements, params = False, None, [], {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0].lower() == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                params[name] = value(text, params)
        elif inside:
            elements.append(words)
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    devices, wire_loads = [], []
    for words in elements:
        name = words[0]
        if name[0] in "Cc" and name.upper().startswith("CW"):
            wire_loads.append(name)
            continue
        if name[0] not in "Xx":
            raise SystemExit(f"{path}: {name} is not a subcircuit instance, and the layout has no rule for it")
        settings = [word for word in words[1:] if "=" in word]
        positional = [word for word in words[1:] if "=" not in word]
        model, nets = positional[-1], positional[:-1]
        values = {}
        for setting in settings:
            key, text = setting.split("=", 1)
            values[key.lower()] = value(text, params)
        count = values.pop("m", 1)
        if count != 1 and (model != NPN or count != int(count) or count < 1):
            raise SystemExit(f"{path}: {name} has m={count:g}; only an npn13G2 may be drawn as m units")
        if count == 1:
            devices.append(Device(name, model, nets, values))
        else:
            # an npn of m units is drawn as that many kit cells, NAME_1 to NAME_m
            devices += [Device(f"{name}_{k}", model, nets, dict(values)) for k in range(1, int(count) + 1)]
    return ports, devices, wire_loads


# devices by group; a name may repeat under another model

MATCHED = {
    "mirror": (PMOS, ["XM3A", "XM1", "XM2", "XM3B"]),
    "tail": (PMOS, ["XMTD", "XMTAIL"]),
    "pair": (PMOS, ["XMPA", "XMPB"]),
    "loads": (PMOS, ["XMLA", "XMLB"]),
    "sinks": (NMOS, ["XMSA", "XMSB"]),
    "cascodes": (NMOS, ["XMCA", "XMCB"]),
}
# fingers of each device in a matched group, or its widest finger
MATCHED_STYLE = {
    "mirror": {"fingers": 2},
    "tail": {"fingers": 2},
    "pair": {"finger_max": 8.0},
    "loads": {"finger_max": 8.0},
    "sinks": {"finger_max": 8.0},
    "cascodes": {"finger_max": 5.0},
}
SINGLES = {
    "trim": (NMOS, ["XMT3", "XMT2", "XMT1", "XMT0"]),
    "pmos": (PMOS, ["XMPT", "XMBP", "XMVC", "XMPD", "XM2P", "XMPDG", "XMPDT", "XMPDD", "XMPDB", "XMPDO", "XMSWL",
                      "XMSWO", "XMPDOT", "XMKHT", "XMRR", "XMRA", "XMRB", "XMRE"]),
    "nmos": (NMOS, ["XMCD", "XMC3", "XMC4", "XMTC", "XMBD", "XM2N", "XMPDN", "XMPDL", "XMPDLT", "XMRC", "XMRD", "XMRF"]),
}
RESISTORS = {"r1": ["XR1F", "XR1S3", "XR1S2", "XR1S1", "XR1S0"], "r2": ["XR2AT", "XR2AB", "XR2BT", "XR2BB"]}
CAPACITORS = ["XCC", "XCD", "XCB", "XCR"]
NPN_ARRAYS = {"core": r"XQ1_\d+|XQ2_\d+|XQD_\d+", "output": r"XQO_\d+|XQ3_\d+|XQ4(?:_\d+)?"}


def classify(devices):
    groups = {}
    for device in devices:
        group = None
        for name, (model, members) in list(MATCHED.items()) + list(SINGLES.items()):
            if device.model == model and device.name in members:
                group = name
        for name, members in RESISTORS.items():
            if device.model == RPPD and device.name in members:
                group = "resistors"
        if device.model == CMIM and device.name in CAPACITORS:
            group = "capacitor"
        for name, pattern in NPN_ARRAYS.items():
            if device.model == NPN and re.fullmatch(pattern, device.name):
                group = "npn_" + name
        if group is None:
            raise SystemExit(f"the layout has no place for {device.name} ({device.model}); "
                             "add it to a group in layout/bgr_core.py")
        groups.setdefault(group, []).append(device)
    for device in devices:
        if device.model == NPN and round(device.params.get("nx", 1)) != 1:
            raise SystemExit(f"{device.name} has Nx={device.params['nx']:g}: the kit's npn13G2 cell is Nx=1, "
                             "so draw it as that many Nx=1 instances")
    return groups


# geometry

def snap(number):
    return round(round(number / GRID) * GRID, 6)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
        return
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


VIA_LAYERS = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4)}


def via(cell, cut, x, y, long_x=0.0, long_y=0.0):
    """One cut with 0.055 um of metal around it, stretched where a pad stands alone (area rule)."""
    half = CUT / 2
    box(cell, cut, x - half, y - half, x + half, y + half)
    for metal in VIA_LAYERS[cut]:
        box(cell, metal, x - 0.15 - long_x, y - 0.15 - long_y, x + 0.15 + long_x, y + 0.15 + long_y)


def hline(cell, layer, x0, x1, y, width=TRACK):
    box(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=TRACK):
    box(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


class Kit:
    """The kit's fixed cells and the cached PCell variants."""

    def __init__(self, pcells=None):
        self.library = gdstk.read_gds(str(KIT_CELLS))
        self.cells = {cell.name: cell for cell in self.library.cells}
        self.pcells = {}
        if pcells is not None:
            cache = gdstk.read_gds(str(pcells))
            for cell in cache.cells:
                cell.flatten()
                self.pcells[cell.name] = cell

    def cell(self, name):
        return self.cells[name]

    def pcell(self, name):
        if name not in self.pcells:
            raise SystemExit(f"PCell variant {name} is not in the cache; run `make layout`")
        return self.pcells[name]


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


# PCell requests

def micron(number):
    return f"{snap(number):g}u"


def mos_key(model, width, length, fingers):
    kind = "pmosHV" if model == PMOS else "nmosHV"
    return f"{kind}_w{snap(width):g}_l{snap(length):g}_ng{fingers}".replace(".", "p")


def mos_request(model, width, length, fingers):
    kind = "pmosHV" if model == PMOS else "nmosHV"
    return {"pcell": kind, "params": {"w": micron(width * fingers), "l": micron(length), "ng": str(fingers)}}


def rppd_key(length):
    return f"rppd_l{snap(length):g}".replace(".", "p")


def rppd_request(length):
    return {"pcell": "rppd", "params": {"w": "0.5u", "l": micron(length), "b": "0", "ps": "0.18u"}}


def cmim_key(width, length):
    return f"cmim_w{snap(width):g}_l{snap(length):g}".replace(".", "p")


def cmim_request(width, length):
    return {"pcell": "cmim", "params": {"w": micron(width), "l": micron(length)}}


# blocks: each is drawn with its ports on its right edge, as horizontal Metal2 ends

@dataclass
class Block:
    name: str
    cell: gdstk.Cell
    bounds: tuple
    ports: list = field(default_factory=list)

    @property
    def width(self):
        return self.bounds[2] - self.bounds[0]

    @property
    def height(self):
        return self.bounds[3] - self.bounds[1]


def assign_tracks(spans, separation=0.8):
    """Give each (net, x0, x1) span the lowest track whose last span ended far enough to the left."""
    ends, tracks = [], {}
    for net, x0, x1 in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, end in enumerate(ends):
            if x0 >= end + separation:
                ends[index] = x1
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


# The cascode row's strips run the whole row side by side. With D between FA and FB, D coupled 18.6 fF
# to FB: while AVDD ramps, that current leaves the load diode and enters the output side's fold node,
# and both move OTA the same way. In this order each fold node lies beside its own side's output, and
# D and OTA, which both follow AVDD, lie beside each other.
FOLD_STRIPS = ["FA", "D", "OTA", "FB"]


def fold_order(tracks):
    """Tracks with the fold's strips permuted into FOLD_STRIPS order, where no other net shares their tracks."""
    present = [net for net in FOLD_STRIPS if net in tracks]
    if len(present) < 2:
        return tracks
    slots = sorted(tracks[net] for net in present)
    if any(net not in present and index in slots for net, index in tracks.items()):
        return tracks
    ordered = dict(tracks)
    for net, slot in zip(present, slots):
        ordered[net] = slot
    return ordered


def channel_spans(pins, external, edge):
    """pins: (net, x) pairs on one channel; an external net runs on to the block's right edge."""
    places = {}
    for net, x in pins:
        places.setdefault(net, []).append(x)
    spans = []
    for net, xs in places.items():
        if len(xs) < 2 and net not in external:
            raise SystemExit(f"net {net} has one pin in its block and no other use")
        spans.append((net, min(xs), edge if net in external else max(xs)))
    return spans


def tie_ring(kit, cell, x0, y0, columns, rows, kind):
    """A ring of the kit's ptap1 or ntap1 tiles, its lower left corner at (x0, y0), with Metal1 all round."""
    tile = kit.cell(kind)
    step = 0.78
    for x in (x0, x0 + (columns - 1) * step):
        cell.add(gdstk.Reference(tile, (x, y0 + step), rows=rows - 2, columns=1, spacing=(step, step)))
    for y in (y0, y0 + (rows - 1) * step):
        cell.add(gdstk.Reference(tile, (x0, y), rows=1, columns=columns, spacing=(step, step)))
    x1, y1 = x0 + columns * step, y0 + rows * step
    box(cell, METAL1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + 0.68)
    box(cell, METAL1, x0 + 0.1, y1 - 0.68, x1 - 0.1, y1 - 0.1)
    box(cell, METAL1, x0 + 0.1, y0 + 0.1, x0 + 0.68, y1 - 0.1)
    box(cell, METAL1, x1 - 0.68, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    return x1, y1


def ring_around(kit, cell, inner, kind):
    """Ring whose inside holds the box inner = (x0, y0, x1, y1); returns the ring's outer box."""
    step = 0.78
    columns = math.ceil((inner[2] - inner[0]) / step) + 2
    rows = math.ceil((inner[3] - inner[1]) / step) + 2
    x0 = snap((inner[0] + inner[2]) / 2 - columns * step / 2)
    y0 = snap((inner[1] + inner[3]) / 2 - rows * step / 2)
    x1, y1 = tie_ring(kit, cell, x0, y0, columns, rows, kind)
    return x0, y0, x1, y1


@dataclass
class Finger:
    """One PCell instance in a row: its gates and its source/drain strips, left to right."""
    key: str
    request: dict
    gates: list
    strips: list


@dataclass
class Row:
    """A drawn row: its right end, its lower and upper extent, its Metal2 spans (net, x0, x1, y), the nets
    that leave it, and the level of its gate contacts above its base."""
    right: float
    low: float
    high: float
    spans: list
    external: set
    base: float
    gate_y: float


def mos_geometry(kit, key):
    cell = kit.pcell(key)
    active = shapes(cell, ACTIV)
    x0 = min(b[0][0] for b in active)
    y0 = min(b[0][1] for b in active)
    x1 = max(b[1][0] for b in active)
    y1 = max(b[1][1] for b in active)
    gates = sorted(b for b in shapes(cell, GATPOLY) if b[0][1] < y0 and b[1][1] > y1)
    strips = sorted(b for b in shapes(cell, METAL1))
    if len(strips) != len(gates) + 1:
        raise SystemExit(f"{key}: {len(gates)} gates and {len(strips)} Metal1 strips")
    return cell, (x0, y0, x1, y1), gates, strips


def mos_row(kit, cell, fingers, external, base):
    """One row of PCells with its gate channel above and its source/drain channel below."""
    placed, cursor = [], 0.0
    for finger in fingers:
        pcell, active, gates, strips = mos_geometry(kit, finger.key)
        if len(gates) != len(finger.gates) or len(strips) != len(finger.strips):
            raise SystemExit(f"{finger.key} does not have the fingers planned")
        placed.append((finger, pcell, cursor - active[0], -active[1], gates, strips, active[3] - active[1]))
        cursor += active[2] - active[0] + 0.6
    right = cursor - 0.6
    bottom = min(strip[0][1] + dy for _, _, _, dy, _, strips, _ in placed for strip in strips)
    top = max(strip[1][1] + dy for _, _, _, dy, _, strips, _ in placed for strip in strips)
    top = max(top, max(height for *_, height in placed))
    gate_y = snap(top + 0.35)
    strip_y = snap(bottom - 0.4)

    gate_pins, strip_pins = [], []
    for finger, pcell, dx, dy, gates, strips, _ in placed:
        cell.add(gdstk.Reference(pcell, (dx, dy + base)))
        for net, gate in zip(finger.gates, gates):
            center = (gate[0][0] + gate[1][0]) / 2 + dx
            half = min((gate[1][0] - gate[0][0]) / 2, 0.25)
            box(cell, GATPOLY, center - half, base + gate[1][1] + dy - 0.05, center + half, base + gate_y + 0.15)
            contact(cell, center, base + gate_y)
            gate_pins.append((net, center))
        for net, strip in zip(finger.strips, strips):
            strip_pins.append((net, strip[0][0] + dx, strip[1][0] + dx, strip[0][1] + dy))

    edge = right + 4.0
    external = external | ({net for net, _ in gate_pins} & {net for net, *_ in strip_pins})
    gate_spans = channel_spans(gate_pins, external, edge)
    strip_spans = channel_spans([(net, (x0 + x1) / 2) for net, x0, x1, _ in strip_pins], external, edge)
    gate_tracks, gate_count = assign_tracks(gate_spans)
    strip_tracks, strip_count = assign_tracks(strip_spans)
    strip_tracks = fold_order(strip_tracks)
    gate_levels = {net: base + gate_y + 0.5 + index * PITCH for net, index in gate_tracks.items()}
    strip_levels = {net: base + strip_y - index * PITCH for net, index in strip_tracks.items()}
    for net, x in gate_pins:
        vline(cell, METAL1, x, base + gate_y, gate_levels[net])
        via(cell, VIA1, x, gate_levels[net])
    for net, x0, x1, y0 in strip_pins:
        box(cell, METAL1, x0, base + y0 + 0.01, x1, strip_levels[net])
        via(cell, VIA1, (x0 + x1) / 2, strip_levels[net])
    box(cell, THICKOX, -0.62, base - 0.62, right + 0.62, base + gate_y + 0.5)
    spans = [(net, x0, x1, gate_levels[net]) for net, x0, x1 in gate_spans]
    spans += [(net, x0, x1, strip_levels[net]) for net, x0, x1 in strip_spans]
    low = base + strip_y - (strip_count - 1) * PITCH - 0.15
    high = base + gate_y + 0.5 + (gate_count - 1) * PITCH + 0.15
    return Row(right, low, high, spans, external, base, gate_y)


def pack_rows(kit, rows, external):
    """Set short rows side by side, first fit by decreasing width, within the widest row's width."""
    widths = [mos_row(kit, gdstk.Cell("scratch"), fingers, external, 0.0).right for fingers in rows]
    limit = max(widths)
    lines = []
    for width, fingers in sorted(zip(widths, rows), key=lambda item: -item[0]):
        for line in lines:
            if line[0] + 0.6 + width <= limit:
                line[0] += 0.6 + width
                line[1].extend(fingers)
                break
        else:
            lines.append([width, list(fingers)])
    return [fingers for _, fingers in lines]


def mos_block(kit, name, rows, model, bulk, external, reach=18.0):
    """Rows of one well and bulk stacked inside one tie ring, with a strip of ties between rows wherever
    a transistor would otherwise sit further than reach from a tie (latch-up rules LU.a and LU.b)."""
    rows = pack_rows(kit, rows, external)
    trials = [mos_row(kit, gdstk.Cell("scratch"), fingers, external, 0.0) for fingers in rows]
    cell = gdstk.Cell(name)
    results, straps, base, tie = [], [], 0.0, None
    for trial, fingers in zip(trials, rows):
        active_top = trial.gate_y - 0.35
        if tie is not None and base - trial.low + active_top - tie > reach:
            straps.append(snap(base - 0.45))
            tie = straps[-1] + 0.78
            base += 0.78 + 0.45
        base -= trial.low
        if tie is None:
            tie = base + trial.low - 0.45
        results.append(mos_row(kit, cell, fingers, external, base))
        base += trial.high + 0.9
    right = max(result.right for result in results)
    if model == PMOS:
        for result in results:
            box(cell, PSD, -0.18, result.base - 0.4, right + 0.18, result.base + result.gate_y + 0.35)
    kind = "ntap1" if model == PMOS else "ptap1"
    ring = ring_around(kit, cell, (-1.3, results[0].low - 0.45, right + 1.3, results[-1].high + 0.45), kind)
    columns = round((ring[2] - ring[0]) / 0.78)
    for y in straps:
        cell.add(gdstk.Reference(kit.cell(kind), (ring[0] + 0.78, y), columns=columns - 2, rows=1,
                                 spacing=(0.78, 0.78)))
        box(cell, METAL1, ring[0] + 0.1, y + 0.1, ring[2] - 0.1, y + 0.68)
    if model == PMOS:
        box(cell, NWELL, ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)
    edge = ring[2] + 1.5
    ports = []
    for result in results:
        for net, x0, x1, level in result.spans:
            hline(cell, METAL2, x0, edge if net in result.external else x1, level)
            if net in result.external:
                ports.append((net, level))
    tie_y = snap(results[0].base + results[0].gate_y / 2 - 0.35)
    via(cell, VIA1, ring[2] - 0.39, tie_y)
    hline(cell, METAL2, ring[2] - 0.39, edge, tie_y)
    ports.append((bulk, tie_y))
    return Block(name, cell, (ring[0] - 1.0, ring[1] - 1.0, edge, ring[3] + 1.0), ports)


# MOS rows

def split_width(name, width, count):
    finger = snap(width / count)
    if abs(finger * count - width) > 1e-6 or finger < 0.3:
        raise SystemExit(f"{name}: W={width:g}u does not split into {count} fingers on the 5 nm grid")
    return finger


def matched_rows(group, devices, row_width=120.0):
    """Fingers of the group in one mirrored sequence (ABBA...), folded into as few rows as fit row_width."""
    model, order = MATCHED[group]
    style = MATCHED_STYLE[group]
    members = sorted(devices, key=lambda device: order.index(device.name))
    if [device.name for device in members] != order:
        raise SystemExit(f"group {group} needs {', '.join(order)}, found {', '.join(d.name for d in members)}")
    sizes = {(device.um("w"), device.um("l")) for device in members}
    if len(sizes) != 1:
        raise SystemExit(f"group {group}: its devices differ in size, which the matched layout cannot draw")
    width, length = sizes.pop()
    count = style.get("fingers") or 2 * math.ceil(width / (2 * style["finger_max"]) - 1e-9)
    finger_width = split_width(members[0].name, width, count)
    bulk = members[0].nets[3]
    if any(device.nets[3] != bulk for device in members):
        raise SystemExit(f"group {group}: its devices sit on different bulks")
    sequence = []
    for index in range(count):
        sequence += members if index % 2 == 0 else members[::-1]
    dummies = 2 if length <= 20 else 0
    rows = next(rows for rows in range(1, len(sequence) + 1) if len(sequence) % rows == 0 and
                (len(sequence) // rows + dummies) * (length + 0.9) <= row_width or rows == len(sequence))
    key = mos_key(model, finger_width, length, 1)
    request = mos_request(model, finger_width, length, 1)
    plans = []
    size = len(sequence) // rows
    for row in range(rows):
        part = sequence[row * size:(row + 1) * size]
        fingers = [Finger(key, request, [d.nets[1]], [d.nets[2], d.nets[0]]) for d in part]
        if dummies:
            dummy = Finger(key, request, [bulk], [bulk, bulk])
            fingers = [dummy] + fingers + [dummy]
        plans.append(("mos", f"{group}_{row}", (fingers, model, bulk)))
    return plans


def single_rows(group, devices, row_width=100.0, finger_max=5.0):
    model, order = SINGLES[group]
    members = sorted(devices, key=lambda device: order.index(device.name))
    bulks = {device.nets[3] for device in members}
    if len(bulks) != 1:
        raise SystemExit(f"group {group}: its devices sit on different bulks")
    bulk = bulks.pop()
    plans, fingers, used = [], [], 0.0
    for device in members:
        width, length = device.um("w"), device.um("l")
        count = max(1, math.ceil(width / finger_max - 1e-9))
        finger_width = split_width(device.name, width, count)
        drain, gate, source = device.nets[:3]
        strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
        estimate = count * (length + 0.5) + 1.0
        if fingers and used + estimate > row_width:
            plans.append(("mos", f"{group}_{len(plans)}", (fingers, model, bulk)))
            fingers, used = [], 0.0
        fingers.append(Finger(mos_key(model, finger_width, length, count),
                              mos_request(model, finger_width, length, count), [gate] * count, strips))
        used += estimate
    plans.append(("mos", f"{group}_{len(plans)}", (fingers, model, bulk)))
    return plans


# npn arrays: kit cells side by side, sharing their substrate rings

NPN_PITCH_X = 5.8
NPN_PITCH_Y = 6.21


def numbered(devices, prefix):
    found = [device for device in devices if re.fullmatch(prefix + r"(?:_\d+)?", device.name)]
    return sorted(found, key=lambda device: int(device.name.rsplit("_", 1)[1]) if "_" in device.name else 0)


def unit(device):
    return (device.name, tuple(device.nets[:3]))


def npn_plans(group, devices):
    if group == "npn_core":
        return [core_array(numbered(devices, "XQ1"), numbered(devices, "XQ2"), numbered(devices, "XQD"))]
    return [output_array(numbered(devices, "XQ3") + numbered(devices, "XQ4") + numbered(devices, "XQO"), columns)
            for columns in OUTPUT_COLUMNS]


def core_array(small, large, dummies):
    """Q1 spread by point symmetry among Q2, in the rectangle whose ring of dummies best balances the leakage."""
    inner = len(small) + len(large)
    if len(small) % 2:
        raise SystemExit("Q1 needs an even number of units for a common centroid")
    target = len(large) - len(small)
    candidates = [(rows, inner // rows) for rows in range(2, inner) if inner % rows == 0 and rows <= inner // rows]
    rows, columns = min(candidates, key=lambda shape: (abs(2 * sum(shape) + 4 - target), shape[1] - shape[0]))
    ring = 2 * (rows + columns) + 4
    if ring != len(dummies):
        raise SystemExit(f"the dummy ring around {rows} x {columns} units holds {ring} units; "
                         f"the schematic has {len(dummies)} XQD instances")
    half = inner // 2
    chosen = set()
    for index in range(len(small) // 2):
        place = int((index + 0.5) * half / (len(small) // 2))
        row, column = divmod(place, columns)
        chosen |= {(row, column), (rows - 1 - row, columns - 1 - column)}
    small_units, large_units, dummy_units = iter(small), iter(large), iter(dummies)
    grid = []
    for row in range(-1, rows + 1):
        line = []
        for column in range(-1, columns + 1):
            if row in (-1, rows) or column in (-1, columns):
                line.append(unit(next(dummy_units)))
            elif (row, column) in chosen:
                line.append(unit(next(small_units)))
            else:
                line.append(unit(next(large_units)))
        grid.append(line)
    return grid


def output_array(devices, columns):
    units = [unit(device) for device in devices]
    grid = [units[start:start + columns] for start in range(0, len(units), columns)]
    return [line + [None] * (columns - len(line)) for line in grid]


def npn_links(collector, base, emitter):
    """Where each terminal's group goes: up from the collector, down from the base, or an emitter track."""
    routes = {"up": collector}
    if base != collector:
        routes["down"] = base
    if emitter not in (collector, base):
        routes["emitter"] = emitter
    return routes


def npn_array(kit, name, grid, external):
    cell = gdstk.Cell(name)
    transistor = kit.cell("npn13G2")
    rows, columns = len(grid), len(grid[0])
    width = (columns - 1) * NPN_PITCH_X
    levels_by_row, pins = [], {}
    for row, line in enumerate(grid):
        y = row * NPN_PITCH_Y
        emitters = sorted({npn_links(*u[1]).get("emitter") for u in line if u} - {None})
        if len(emitters) > 2:
            raise SystemExit(f"{name}: row {row} has more than two emitter nets")
        upper = emitters[:1]
        lower = emitters[1:]
        upper += sorted({npn_links(*u[1])["up"] for u in line if u} - set(upper))
        lower += sorted({npn_links(*u[1])["down"] for u in line if u and "down" in npn_links(*u[1])} - set(lower))
        if len(upper) + len(lower) > 7:
            raise SystemExit(f"{name}: row {row} needs more tracks than fit between rows")
        levels = {}
        for index, net in enumerate(upper):
            levels[("up", net)] = y + 1.2 + index * PITCH
        for index, net in enumerate(lower):
            levels[("down", net)] = y - 1.2 - index * PITCH
        for column, item in enumerate(line):
            if item is None:
                continue
            x = column * NPN_PITCH_X
            cell.add(gdstk.Reference(transistor, (x, y)))
            collector, base, emitter = item[1]
            routes = npn_links(collector, base, emitter)
            if base == collector:
                box(cell, METAL1, x + 0.6, y - 1.25, x + 0.9, y + 1.26)
            if emitter == collector:
                box(cell, METAL1, x - 0.35, y + 0.7, x + 0.35, y + 1.1)
            elif emitter == base:
                box(cell, METAL1, x - 0.35, y - 1.1, x + 0.35, y - 0.7)
            up = levels[("up", collector)]
            box(cell, METAL1, x - 0.9, y + 1.02, x - 0.6, up)
            via(cell, VIA1, x - 0.75, up)
            pins.setdefault(("up", collector, row), []).append(x - 0.75)
            if "down" in routes:
                down = levels[("down", base)]
                box(cell, METAL1, x - 0.9, y - 1.01, x - 0.6, down)
                via(cell, VIA1, x - 0.75, down)
                pins.setdefault(("down", base, row), []).append(x - 0.75)
            if "emitter" in routes:
                side = "up" if emitter in emitters[:1] else "down"
                level = levels[(side, emitter)]
                box(cell, METAL2, x - 0.3, y, x + 0.3, level + (0.15 if side == "up" else -0.15))
                pins.setdefault((side, emitter, row), []).append(x)
        levels_by_row.append(levels)

    ring = ring_around(kit, cell, (-4.4, -NPN_PITCH_Y / 2 - 1.4, width + 4.4,
                                   (rows - 1) * NPN_PITCH_Y + NPN_PITCH_Y / 2 + 1.4), "ptap1")
    edge = ring[2] + 1.5
    ports = []
    places = [net for (_, net, _) in pins]
    external = external | {net for net in places if places.count(net) > 1}
    for (side, net, row), xs in pins.items():
        level = levels_by_row[row][(side, net)]
        if net in external:
            hline(cell, METAL2, min(xs), edge, level)
            ports.append((net, level))
        elif len(xs) > 1:
            hline(cell, METAL2, min(xs), max(xs), level)
        else:
            raise SystemExit(f"{name}: net {net} has one pin and no other use")
    tie_y = snap((rows // 2) * NPN_PITCH_Y)
    via(cell, VIA1, ring[2] - 0.39, tie_y)
    hline(cell, METAL2, ring[2] - 0.39, edge, tie_y)
    ports.append(("VSS", tie_y))
    return Block(name, cell, (ring[0] - 1.0, ring[1] - 1.0, edge, ring[3] + 1.0), ports)


# resistors: rppd strips side by side, 0.5 um wide, joined at alternate ends

STRIP_PITCH = 0.8
# strip lengths tried, and row lengths of the output array, for the smallest bounding box; the output
# array's ties are only in its ring, and 16 columns made nine rows whose middle lay 28.7 um from them
# (LU.b allows 20 um), so only rows of 24 (six rows) are tried
STRIP_TARGETS = (40.0, 55.0, 70.0)
OUTPUT_COLUMNS = (24,)


def split_length(total, count):
    piece = snap(total / count)
    return [piece] * (count - 1) + [snap(total - piece * (count - 1))]


def spread(counts):
    """A sequence with each part's strips spread evenly, by largest deficit."""
    total = sum(counts.values())
    placed = {part: 0 for part in counts}
    sequence = []
    for step in range(total):
        part = max(counts, key=lambda p: ((step + 1) * counts[p] / total - placed[p], -list(counts).index(p)))
        placed[part] += 1
        sequence.append(part)
    return sequence


def resistor_plan(devices, target):
    by_name = {device.name: device for device in devices}
    missing = [name for names in RESISTORS.values() for name in names if name not in by_name]
    if missing:
        raise SystemExit(f"resistor array: {', '.join(missing)} missing from the schematic")
    for device in devices:
        if abs(device.um("w") - 0.5) > 1e-6 or round(device.params.get("b", 0)) != 0:
            raise SystemExit(f"{device.name}: the array draws straight rppd strips 0.5 um wide")
    r2 = [by_name[name] for name in RESISTORS["r2"]]
    unit_length = r2[0].um("l") / (2 * max(1, round(r2[0].um("l") / (2 * target))))
    counts = {}
    for device in r2 + [by_name["XR1F"]]:
        counts[device.name] = 2 * max(1, round(device.um("l") / (2 * unit_length)))
    pieces = {name: split_length(by_name[name].um("l"), count) for name, count in counts.items()}
    binary = [name for name in RESISTORS["r1"] if name != "XR1F"]
    for name in binary:
        count = max(1, round(by_name[name].um("l") / unit_length))
        pieces[name] = split_length(by_name[name].um("l"), count)
    half = spread({name: count // 2 for name, count in counts.items()})
    order = ["dummy"] + half + binary + half[::-1] + ["dummy"]

    used = {name: 0 for name in pieces}
    strips = []
    for name in order:
        if name == "dummy":
            strips.append((snap(unit_length), None))
        else:
            strips.append((pieces[name][used[name]], name))
            used[name] += 1
    chains = {}
    for index, (_, name) in enumerate(strips):
        if name:
            chains.setdefault(name, []).append(index)
    ends = [None] * len(strips)
    for name, indices in chains.items():
        first, last = by_name[name].nets[:2]
        # link k joins strip k to strip k + 1, at the top when k is even
        side = lambda link: 1 if link % 2 == 0 else 0  # noqa: E731
        for position, index in enumerate(indices):
            heads = [first if position == 0 else None, None]
            if position > 0:
                heads[side(position - 1)] = f"{name}.{position - 1}"
            if position < len(indices) - 1:
                heads[side(position)] = f"{name}.{position}"
            else:
                heads[heads.index(None)] = last
            ends[index] = tuple(heads)
    for index, (_, name) in enumerate(strips):
        if name is None:
            ends[index] = ("VSS", "VSS")
    terminals = {net for device in devices for net in device.nets[:2]}
    return {"strips": strips, "ends": ends, "terminals": terminals}


def resistor_array(kit, name, payload, external):
    cell = gdstk.Cell(name)
    strips, ends = payload["strips"], payload["ends"]
    tallest = max(length for length, _ in strips)
    bottom_pins, top_pins = [], []
    x = -STRIP_PITCH
    for index, (length, _) in enumerate(strips):
        # a head beside a longer body keeps 0.2 um from its salicide block (Sal.d, Sal.e)
        x += STRIP_PITCH if index == 0 or abs(length - strips[index - 1][0]) < 1e-6 else STRIP_PITCH + 0.1
        cell.add(gdstk.Reference(kit.pcell(rppd_key(length)), (x, 0)))
        bottom_pins.append((ends[index][0], x + 0.25))
        top_pins.append((ends[index][1], x + 0.25, length))
    edge = x + 0.5 + 3.0
    # one implant and extraction block over all strips, which would otherwise leave notches between them
    box(cell, PSD, -0.2, -0.61, x + 0.7, tallest + 0.61)
    box(cell, EXTBLOCK, -0.2, -0.61, x + 0.7, tallest + 0.61)
    external = external | ({net for net, _ in bottom_pins} & {net for net, _, _ in top_pins})
    bottom_spans = channel_spans(bottom_pins, external, edge)
    top_spans = channel_spans([(net, x) for net, x, _ in top_pins], external, edge)
    bottom_tracks, bottom_count = assign_tracks(bottom_spans)
    top_tracks, top_count = assign_tracks(top_spans)
    bottom_levels = {net: -0.43 - 0.5 - index * PITCH for net, index in bottom_tracks.items()}
    top_levels = {net: tallest + 0.43 + 0.5 + index * PITCH for net, index in top_tracks.items()}
    for net, x in bottom_pins:
        box(cell, METAL1, x - 0.15, -0.3, x + 0.15, bottom_levels[net])
        via(cell, VIA1, x, bottom_levels[net])
    for net, x, length in top_pins:
        box(cell, METAL1, x - 0.15, length + 0.3, x + 0.15, top_levels[net])
        via(cell, VIA1, x, top_levels[net])
    ports = []
    for spans, levels in ((bottom_spans, bottom_levels), (top_spans, top_levels)):
        for net, x0, x1 in spans:
            hline(cell, METAL2, x0, x1, levels[net])
            if net in external:
                ports.append((net, levels[net]))
    low = -0.43 - 0.5 - (bottom_count - 1) * PITCH - 0.15
    high = tallest + 0.43 + 0.5 + (top_count - 1) * PITCH + 0.15
    return Block(name, cell, (-1.5, low - 1.5, edge, high + 1.5), ports)


# Miller capacitor: the top plate on TopMetal1, the bottom plate on Metal5, both over a block of MOS rows,
# whose wiring stays on Metal1 and Metal2; each plate drops to a Metal4 line into the spine

VIA_STACK = {TOPMETAL1: ["TM1_M5_CDNS_675179387645", "M5_M4_CDNS_675179387640"],
             METAL5: ["M5_M4_CDNS_675179387640"]}
CAPACITOR_HOST = "pmos"


def stack_levels(low, high, busy, count=2, clearance=1.3, apart=3.0):
    levels, y = [], low
    while y <= high and len(levels) < count:
        if all(abs(y - other) >= clearance for other in busy) and all(y - other >= apart for other in levels):
            levels.append(snap(y))
        y += 0.1
    if len(levels) < count:
        raise SystemExit("no free Metal4 level beside the capacitor for its plates")
    return levels


def has_levels(low, high, busy):
    try:
        stack_levels(low, high, busy)
    except SystemExit:
        return False
    return True


def capacitor_offsets(capacitors, busy, center, gap=3.0, reach=30.0):
    """Each capacitor with its centre's height relative to the host block's centre (at CENTER): the
    first in CAPACITORS order there, each next one the nearest 0.1 um step beyond gap below the column,
    then above it, where the ports leave Metal4 levels free for its plates."""
    placed, low, high = [], None, None
    for device in sorted(capacitors, key=lambda device: CAPACITORS.index(device.name)):
        length = device.um("l")
        if low is None:
            placed.append((device, 0.0))
            low, high = -length / 2, length / 2
            continue
        for shift in [step * 0.1 for step in range(int(reach * 10) + 1)]:
            below = low - gap - shift - length / 2
            above = high + gap + shift + length / 2
            middle = next((offset for offset in (below, above)
                           if has_levels(center + offset - length / 2 + 2.0, center + offset + length / 2 - 2.0,
                                         busy)), None)
            if middle is not None:
                break
        else:
            raise SystemExit(f"no place within {reach} um of the capacitors for {device.name}'s plates")
        placed.append((device, middle))
        low, high = min(low, middle - length / 2), max(high, middle + length / 2)
    return placed


def capacitor(kit, top, device, edge, direction, center, busy):
    """Draw the MIM with its near side 4 um from edge, toward direction (+1 right, -1 left); return its pins."""
    width, length = device.um("w"), device.um("l")
    near = edge + direction * 4.0
    x0 = near if direction > 0 else near - width
    y0 = snap(center - length / 2)
    top.add(gdstk.Reference(kit.pcell(cmim_key(width, length)), (x0, y0)))
    stack_x = edge + direction * 2.0
    levels = stack_levels(y0 + 2.0, y0 + length - 2.0, busy)
    pins = []
    for net, plate, level in zip(device.nets[:2], (TOPMETAL1, METAL5), levels):
        if plate == TOPMETAL1:
            box(top, TOPMETAL1, stack_x, level - 1.0, near + direction * 3.0, level + 1.0)
        else:
            box(top, METAL5, stack_x, level - 0.4, near, level + 0.4)
        for via_name in VIA_STACK[plate]:
            top.add(gdstk.Reference(kit.cell(via_name), (stack_x, level)))
        pins.append((net, stack_x, level))
    return pins


# spine: one vertical Metal3 trunk per net between the two columns of blocks

# The first stage's output (OTA) and its loads' gate (D, DL) sit a fixed voltage below AVDD. While AVDD
# ramps, a trunk beside them that sits a fixed voltage above VSS draws C dAVDD/dt out of them, which
# the first stage must make up from 0.2 uA a side: alphabetical order put PD beside OTA and B beside D,
# and VREF read 0.53 % high at READY on a 100 us ramp at tt. Their trunks therefore lie among nets that
# also follow AVDD, which carry no such current; VSS then starts the rest.
SUPPLY_SIDE = ["AVDD", "VPT", "VPD", "TB", "D", "DL", "OTA", "OL", "VGA", "VG", "PDB", "VSS"]


def trunk_order(net):
    if net in SUPPLY_SIDE:
        return (0, SUPPLY_SIDE.index(net), net)
    return (1, 0, net)


def stack(blocks, gap=1.2):
    places, y = [], 0.0
    for block in blocks:
        places.append((block, snap(y)))
        y += block.height + gap
    return places, y - gap


def assemble(kit, left, right, port_names, capacitors):
    top = gdstk.Cell(CELL)
    left_places, left_height = stack(left)
    right_places, right_height = stack(right)
    height = max(left_height, right_height)
    left_places = [(block, snap(y + (height - left_height) / 2)) for block, y in left_places]
    right_places = [(block, snap(y + (height - right_height) / 2)) for block, y in right_places]

    pins = {}
    for block, y in left_places:
        for net, level in block.ports:
            pins.setdefault(net, []).append(("left", snap(level - block.bounds[1] + y)))
    for block, y in right_places:
        for net, level in block.ports:
            pins.setdefault(net, []).append(("right", snap(level - block.bounds[1] + y)))
    nets = sorted(set(pins) | {net for device in capacitors for net in device.nets[:2]}, key=trunk_order)
    spine = 2.0 + len(nets) * PITCH + 1.0
    trunks = {net: snap(2.0 + index * PITCH) for index, net in enumerate(nets)}
    busy = [level for places in pins.values() for side, level in places if side == "right"]
    hosts = [(side, places, edge, direction, block, y)
             for side, places, edge, direction in (("left", left_places, 0.0, -1), ("right", right_places, spine, 1))
             for block, y in places if block.name == CAPACITOR_HOST]
    for side, places, edge, direction, block, y in hosts:
        for device, offset in capacitor_offsets(capacitors, busy, y + block.height / 2):
            center = y + block.height / 2 + offset
            for net, x, level in capacitor(kit, top, device, edge, direction, center, busy):
                pins.setdefault(net, []).append(("capacitor", level, x))
    missing = [net for net in port_names if net not in pins]
    if missing:
        raise SystemExit(f"ports with no pin in any block: {', '.join(missing)}")

    for block, y in left_places:
        top.add(gdstk.Reference(block.cell, (-block.bounds[2], y - block.bounds[1])))
    for block, y in right_places:
        top.add(gdstk.Reference(block.cell, (spine + block.bounds[2], y - block.bounds[1]),
                                rotation=math.pi, x_reflection=True))
    for net, places in pins.items():
        x = trunks[net]
        levels = [place[1] for place in places]
        low, high = min(levels), max(levels)
        if high - low < 1.0:
            high = low + 1.0
        vline(top, METAL3, x, low, high)
        for side, level, *more in places:
            if side == "capacitor":
                hline(top, METAL4, x, more[0], level)
                via(top, VIA3, x, level)
            elif side == "left":
                hline(top, METAL2, 0.0, x, level)
                via(top, VIA2, x, level)
            else:
                via(top, VIA2, spine + 0.45, level, long_x=0.1)
                via(top, VIA3, spine + 0.45, level, long_x=0.1)
                hline(top, METAL4, x, spine + 0.45, level)
                via(top, VIA3, x, level)
        if net in port_names:
            middle = snap((low + high) / 2)
            box(top, METAL3_PIN, x - TRACK / 2, low, x + TRACK / 2, high)
            for layer in (METAL3_PIN, METAL3_TEXT):
                top.add(gdstk.Label(net, (x, middle), layer=layer[0], texttype=layer[1]))
    return top


# the whole block

# rows of a well and bulk share a block and its tie ring
MOS_BLOCKS = {"mirror": "pmos", "tail": "pmos", "loads": "pmos", "pmos": "pmos", "pair": "pair",
              "sinks": "sinks", "cascodes": "nmos", "trim": "nmos", "nmos": "nmos"}


def plan(groups):
    plans, rows = [], {}
    for group, devices in groups.items():
        if group in MATCHED or group in SINGLES:
            made = matched_rows(group, devices) if group in MATCHED else single_rows(group, devices)
            for _, _, (fingers, model, bulk) in made:
                rows.setdefault(MOS_BLOCKS[group], []).append((group, fingers, model, bulk))
        elif group == "resistors":
            plans.append(("resistors", "resistors", [resistor_plan(devices, target) for target in STRIP_TARGETS]))
        elif group == "capacitor":
            plans.append(("capacitor", "capacitor", devices))
        elif group.startswith("npn_"):
            plans.append(("npn", group, npn_plans(group, devices)))
    order = list(MOS_BLOCKS)
    for block, members in rows.items():
        members.sort(key=lambda member: order.index(member[0]))
        kinds = {(model, bulk) for _, _, model, bulk in members}
        if len(kinds) != 1:
            raise SystemExit(f"MOS block {block} mixes wells or bulks: {sorted(kinds)}")
        model, bulk = kinds.pop()
        plans.append(("mos", block, ([fingers for _, fingers, _, _ in members], model, bulk)))
    return plans


def plan_nets(kind, payload):
    if kind == "mos":
        rows, _, bulk = payload
        return {net for fingers in rows for finger in fingers for net in finger.gates + finger.strips} | {bulk}
    if kind == "npn":
        return {net for row in payload[0] for unit in row if unit for net in unit[1]} | {"VSS"}
    if kind == "resistors":
        return payload[0]["terminals"] | {"VSS"}
    if kind == "capacitor":
        return {net for device in payload for net in device.nets}
    raise ValueError(kind)


def requests(plans):
    wanted = {}
    for kind, _, payload in plans:
        if kind == "mos":
            for fingers in payload[0]:
                for finger in fingers:
                    wanted[finger.key] = finger.request
        elif kind == "resistors":
            for variant in payload:
                for length in {strip[0] for strip in variant["strips"]}:
                    wanted[rppd_key(length)] = rppd_request(length)
        elif kind == "capacitor":
            for device in payload:
                wanted[cmim_key(device.um("w"), device.um("l"))] = cmim_request(device.um("w"), device.um("l"))
    return wanted


def draw(kit, plans, port_names):
    # a net that two blocks, or two rows of one MOS block, share leaves its row for the wiring between blocks
    uses = {}
    for kind, name, payload in plans:
        if kind == "mos":
            rows, model, bulk = payload
            for index, fingers in enumerate(rows):
                for net in plan_nets(kind, ([fingers], model, bulk)) - {bulk}:
                    uses.setdefault(net, set()).add((name, index))
            uses.setdefault(bulk, set()).add((name, None))
        else:
            for net in plan_nets(kind, payload):
                uses.setdefault(net, set()).add((name, None))
    external = {net for net, names in uses.items() if len(names) > 1} | set(port_names)
    blocks = {}
    for kind, name, payload in plans:
        if kind == "mos":
            rows, model, bulk = payload
            blocks[name] = [mos_block(kit, name, rows, model, bulk, external)]
        elif kind == "npn":
            blocks[name] = [npn_array(kit, name, variant, external) for variant in payload]
        elif kind == "resistors":
            blocks[name] = [resistor_array(kit, name, variant, external) for variant in payload]
    capacitors = [device for kind, _, payload in plans if kind == "capacitor" for device in payload]
    if capacitors and CAPACITOR_HOST not in blocks:
        raise SystemExit(f"the capacitor's host block {CAPACITOR_HOST} is missing")
    left, right = columns(list(blocks.values()))
    return assemble(kit, left, right, port_names, capacitors)


def columns(variants):
    """Pick a variant of each block and split them between the two sides of the spine, for the smallest box."""
    best = None
    for choice in itertools.product(*variants):
        for mask in range(2 ** len(choice)):
            sides = ([], [])
            for index, block in enumerate(choice):
                sides[(mask >> index) & 1].append(block)
            if not sides[0] or not sides[1]:
                continue
            widths = [max(block.width for block in side) for side in sides]
            heights = [sum(block.height + 1.2 for block in side) for side in sides]
            area = (sum(widths) + 25.0) * max(heights)
            if best is None or area < best[0]:
                best = (area, sides)
    left, right = best[1]
    key = lambda block: -block.width  # noqa: E731
    return sorted(left, key=key), sorted(right, key=key)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--requests", type=pathlib.Path, help="write the PCell variants needed, as JSON")
    parser.add_argument("--cache", type=pathlib.Path, help="GDS of the PCell variants")
    parser.add_argument("--gds", type=pathlib.Path, help="write the layout here")
    args = parser.parse_args()

    port_names, devices, wire_loads = read_schematic(args.schematic)
    plans = plan(classify(devices))
    if args.requests:
        args.requests.parent.mkdir(parents=True, exist_ok=True)
        args.requests.write_text(json.dumps(requests(plans), indent=1, sort_keys=True) + "\n")
    if args.gds:
        kit = Kit(args.cache)
        top = draw(kit, plans, port_names)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        args.gds.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(args.gds))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{args.gds}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2; "
              f"wire loads left to extraction: {', '.join(wire_loads) or 'none'}")


if __name__ == "__main__":
    main()

import csv
import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


# DEVICE TABLE
# Nets in the cells' order: MOS d g s b, resistor a b body, MIM top bottom. MOS w is the total width.
def repeat(prefix, names, kind, sizes, nets):
    return [(f"{prefix}{name}", kind, sizes, nets.format(name=name)) for name in names]


DEVICES = [
    # input
    *repeat("CIN", "1234", "mim", dict(w=27.2, l=27.2), "RFIN LGA"),
    ("M1", "nfet", dict(w=145, l=0.15, nf=116), "X1 GATE SRC VSS"),
    ("CEX", "mim", dict(w=11.5, l=11.5), "GATE SRC"),
    ("M2", "nlvt", dict(w=145, l=0.15, nf=116), "OUT1 CASG X1 VSS"),
    *repeat("R1", "ABC", "res573", dict(l=2.7), "OUT1 MID VSS"),
    ("CT1", "mim", dict(w=12, l=12), "OUT1 MID"),

    # bias
    ("RREF", "res035", dict(l=0.51), "IREF RA VSS"),
    ("MA", "nfet", dict(w=12, l=1, nf=4), "RA RA VSS VSS"),
    ("MA2", "nfet", dict(w=12, l=1, nf=4), "PB RA VSS VSS"),
    ("MSH", "nfet", dict(w=3, l=1, nf=1), "TAP RA VSS VSS"),
    ("MP1", "pfet", dict(w=48, l=0.5, nf=8), "PB PB VDD VDD"),
    ("MP2", "pfet", dict(w=192, l=0.5, nf=32), "VB PB VDD VDD"),
    ("MB1", "nfet", dict(w=5, l=0.15, nf=4), "VB VB VSS VSS"),
    ("MB2", "nfet", dict(w=5, l=0.15, nf=4), "VB VB VSS VSS"),
    *repeat("CVB", "1234", "mim", dict(w=27.2, l=27.2), "VB VSS"),
    ("RISO", "res035", dict(l=39.3), "VB GATE VSS"),
    ("RTOP1", "res035", dict(l=9.13), "VDD CTA VSS"),
    ("RTOP2", "res035", dict(l=9.13), "CTA CASG VSS"),
    ("RBOT1", "res035", dict(l=9.13), "CASG CBA VSS"),
    ("RBOT2", "res035", dict(l=9.13), "CBA MID VSS"),
    *repeat("CCG", "1234", "mim", dict(w=27.2, l=27.2), "CASG VSS"),

    # gain
    ("M3", "pfet", dict(w=700, l=0.15, nf=280), "OUT2 G2 VDD VDD"),
    *repeat("CC", "1234", "mim", dict(w=25, l=25), "OUT1 G2"),
    ("RSH", "res035", dict(l=9.1), "MID TAP VSS"),
    ("RFB", "res035", dict(l=39), "TAP G2 VSS"),
    ("CT", "mim", dict(w=8, l=8), "OUT2 VSS"),
    ("RT2", "res069", dict(l=19), "OUT2 MID VSS"),

    # trim bank
    ("CB0", "mim", dict(w=9.4, l=9.4), "OUT2 B0"),
    *repeat("CB1", "AB", "mim", dict(w=9.4, l=9.4), "OUT2 B1"),
    *repeat("CB2", "ABCD", "mim", dict(w=9.4, l=9.4), "OUT2 B2"),
    *repeat("CBD", "LR", "mim", dict(w=9.4, l=9.4), "VSS VSS"),
    ("MB0", "nfet", dict(w=72, l=0.15, nf=12), "B0 TRIM0 VSS VSS"),
    *repeat("MB1", "AB", "nfet", dict(w=72, l=0.15, nf=12), "B1 TRIM1 VSS VSS"),
    *repeat("MB2", "ABCD", "nfet", dict(w=72, l=0.15, nf=12), "B2 TRIM2 VSS VSS"),
    ("RB0", "res035", dict(l=100), "VDD B0 VSS"),
    ("RB1", "res035", dict(l=100), "VDD B1 VSS"),
    ("RB2", "res035", dict(l=100), "VDD B2 VSS"),

    # range, stage 2 then stage 1 shunt
    *repeat("CR", "1234", "mim", dict(w=25, l=25), "OUT2 N1"),
    ("RBL", "res035", dict(l=100), "OUT2 N1 VDD"),
    *repeat("RR", "12", "res573", dict(l=1.5), "N1 N2 VDD"),
    ("MR", "pfet", dict(w=200, l=0.15, nf=40), "N2 GMODE VDD VDD"),
    *repeat("CS", "1234", "mim", dict(w=25, l=25), "OUT1 N3"),
    ("RBL1", "res035", dict(l=100), "OUT1 N3 VDD"),
    *repeat("RS", "123", "res573", dict(l=1), "N3 N4 VDD"),
    ("MR1", "pfet", dict(w=150, l=0.15, nf=30), "N4 GMODE VDD VDD"),

    # follower
    *repeat("CF", "12", "mim", dict(w=20, l=20), "OUT2 FG"),
    ("RFG", "res035", dict(l=50), "VDD FG VSS"),
    ("MF", "nfet", dict(w=100, l=0.15, nf=40), "VDD FG FS VSS"),
    ("MT", "nfet", dict(w=102.5, l=0.15, nf=82), "FS VB VSS VSS"),
    *repeat("CO", "1234", "mim", dict(w=30, l=30), "FS RFOUT"),

    # MID bypass and supply decoupling
    *repeat("CMID", range(12), "mim", dict(w=30, l=30), "MID VSS"),
    *repeat("CVM", range(12), "mim", dict(w=30, l=30), "VDD MID"),
    *repeat("RDD", range(13), "res573", dict(l=1.4), "VDD DD{name} VSS"),
    *repeat("MDD", range(13), "nfet", dict(w=20, l=10, nf=1), "VSS DD{name} VSS VSS"),
]
TABLE = {name: (kind, sizes, nets.split()) for name, kind, sizes, nets in DEVICES}
PORTS = "RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 FG MID".split()


# KIT LAYERS AND RULES
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
CUTS = {  # size, spacing, enclosure by the metal boxes drawn around them
    "licon": (0.17, 0.19, 0.06), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.09),
    "via2": (0.2, 0.2, 0.09), "via3": (0.2, 0.2, 0.09), "via4": (0.8, 0.8, 0.32),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIA_BELOW = {"m2": "via1", "m3": "via2", "m4": "via3", "m5": "via4"}
GENERATORS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "res035": "sky130_fd_pr__res_high_po_0p35",
    "res069": "sky130_fd_pr__res_high_po_0p69",
    "res573": "sky130_fd_pr__res_high_po_5p73",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}
MOS = ("nfet", "nlvt", "pfet")
GRID = 0.005
MIM_GAP = 1.6  # clear of capm.11 between plates of different nets
DC_NETS = {"VDD", "VSS", "SRC", "X1", "OUT1", "OUT2", "MID", "FS"}  # the stack and follower paths

# DC currents at tt in mA, for the wire table's shares: devices, and the core's part of each net
DEVICE_MA = {"M1": 4.7, "M2": 4.7, "M3": 4.7, "MF": 3.8, "MT": 3.8, "MP2": 0.4, "MP1": 0.1, "MB1": 0.2,
             "MB2": 0.2, "MA": 0.1, "MA2": 0.1, "MSH": 0.025}
NET_MA = {"VDD": 9.0, "VSS": 4.45, "SRC": 4.7, "X1": 4.7, "OUT1": 4.7, "OUT2": 4.7, "FS": 3.8}
BIAS_MA = 0.5  # the mirror's PMOS pair from VDD, and its NMOS returns to VSS beside the follower's tail


def share(net, milliamps):
    return milliamps / NET_MA[net]
TIE = 0.5  # met1 joining a gate's top and bottom rails at each end


def snap(value):
    return round(value / GRID) * GRID


# DRAWING
class Canvas:
    """The top cell, with a record of every conductor that carries DC current."""

    def __init__(self, cell):
        self.cell = cell
        self.wires = []
        self.drawn = {}

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def cuts(self, via, x0, y0, x1, y1, margins=None):
        """The most cuts that fit the box, centred in it. Where arrays are drawn over each other, a cut
        that would overlap one already drawn, or come closer to it than the spacing, is left out, since
        the earlier cut serves that spot. Returns the count drawn."""
        size, space, margin = CUTS[via]
        pitch = size + space
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        counts = []
        for low, high, margin in zip((x0, y0), (x1, y1), margins or (margin, margin)):
            count = int((high - low - 2 * margin - size + 1e-6) // pitch) + 1
            if count < 1:
                raise SystemExit(f"{via} does not fit in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
            counts.append(count)
        nx, ny = counts
        left = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        drawn = self.drawn.setdefault(via, {})
        count = 0
        for i in range(nx):
            for j in range(ny):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                cell = (math.floor(x / pitch), math.floor(y / pitch))
                near = (drawn.get((cell[0] + a, cell[1] + b), []) for a in (-1, 0, 1) for b in (-1, 0, 1))
                if any(abs(x - u) < pitch - 1e-6 and abs(y - v) < pitch - 1e-6 for group in near for u, v in group):
                    continue
                drawn.setdefault(cell, []).append((x, y))
                self.box(via, x, y, x + size, y + size)
                count += 1
        return count

    def strap(self, net, layer, x0, y0, x1, y1, share=1.0, where=""):
        """A metal box that carries the given share of its net's DC current; none leaves it out of the table."""
        self.box(layer, x0, y0, x1, y1)
        width = min(abs(x1 - x0), abs(y1 - y0))
        if share > 0:
            self.wires.append((net, "met" + layer[1:], round(width, 3), "", share, where))

    def via(self, net, low, high, x0, y0, x1, y1, share=1.0, where=""):
        """Metal on every level from low to high over the box, with cut arrays between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for layer in levels:
            self.box(layer, x0, y0, x1, y1)
        for layer in levels[1:]:
            count = self.cuts(VIA_BELOW[layer], x0, y0, x1, y1)
            if share > 0:
                self.wires.append((net, VIA_BELOW[layer], "", count, share, where))

    def label(self, net, layer, x, y):
        number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=texttype))


# DEVICE BODIES FROM THE KIT'S GENERATORS
def run_magic(script, log):
    with open(log, "w") as out:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                       cwd=script.parent, stdout=out, stderr=subprocess.STDOUT, check=True,
                       stdin=subprocess.DEVNULL)


def body_params(key):
    kind = key[0]
    if kind in MOS:
        return f"w {key[1]} l {key[2]} nf {key[3]} guard 0"
    if kind == "mim":
        return f"w {key[1]} l {key[2]}"
    return f"l {key[1]} guard 0"


def generate_bodies(keys):
    # Without a box in the edit cell, Magic's first gencell cannot name its instance.
    script = BUILD / "bodies.tcl"
    lines = ["cellname create bodies", "load bodies", "box 0 0 0 0", "set map [open bodies.map w]"]
    names = {}
    for index, key in enumerate(sorted(keys, key=str)):
        name = f"body{index}"
        names[key] = name
        lines.append(f"magic::gencell sky130::{GENERATORS[key[0]]} {name} {body_params(key)}")
        lines.append(f'puts $map "{name} [instance list celldef {name}]"')
    lines += ["close $map", "gds write bodies.gds", "quit -noprompt"]
    script.write_text("\n".join(lines) + "\n")
    run_magic(script, BUILD / "bodies.log")
    celldefs = dict(line.split() for line in (BUILD / "bodies.map").read_text().splitlines())
    cells = {cell.name: cell for cell in gdstk.read_gds(str(BUILD / "bodies.gds")).cells}
    return {key: cells[celldefs[name]] for key, name in names.items()}


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    boxes = []
    for polygon in cell.get_polygons():
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return boxes


def extent(cell):
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons() if polygon.layer != 235]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def body_key(name, nf=None, segments=1):
    kind, sizes, _ = TABLE[name]
    if kind in MOS:
        nf = nf or sizes["nf"]
        return (kind, snap(sizes["w"] / sizes["nf"]), sizes["l"], nf)
    if kind == "mim":
        return (kind, sizes["w"], sizes["l"])
    return (kind, snap(sizes["l"] / segments))


class Kit:
    """Bodies for every key the floorplan asks for, made in one Magic session."""

    def __init__(self, keys):
        self.cells = generate_bodies(keys)

    def __getitem__(self, key):
        return self.cells[key]


# TRANSISTOR ARRAYS
class Mos:
    """One generated body with gate rails poly-contacted at both ends of every finger, so each finger's
    gate is fed from both sides, and its source and drain strips taken up to met2 columns."""

    def __init__(self, canvas, kit, name, x, y, nf=None, rail=0.6):
        self.name = name
        self.columns_to = {}
        self.kind, self.sizes, nets = TABLE[name]
        self.drain, self.gate, self.source, self.body = nets
        self.key = body_key(name, nf)
        self.nf = self.key[3]
        cell = kit[self.key]
        canvas.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))
        dx, dy = snap(x), snap(y)
        moved = lambda boxes: [(a + dx, b + dy, c + dx, d + dy) for a, b, c, d in boxes]
        wf = self.key[1]
        (self.diff,) = moved(shapes(cell, "diff"))
        fingers = sorted((p for p in moved(shapes(cell, "poly")) if p[3] - p[1] > wf), key=lambda p: p[0])
        pads = [p for p in moved(shapes(cell, "poly")) if p[3] - p[1] <= wf]
        self.fingers = [(p[0] + p[2]) / 2 for p in fingers]
        strips = sorted((m for m in moved(shapes(cell, "m1")) if m[3] - m[1] > 0.9 * wf), key=lambda m: m[0])
        self.strips = [((m[0] + m[2]) / 2, m[1], m[3]) for m in strips]
        metal = moved(shapes(cell, "m1"))
        self.box = extent(cell)
        self.box = (self.box[0] + dx, self.box[1] + dy, self.box[2] + dx, self.box[3] + dy)
        # met1 rails run on past the outer strips to the ties at both ends
        self.left = self.strips[0][0] - 0.135 - 0.3 - TIE
        self.right = self.strips[-1][0] + 0.135 + 0.3 + TIE
        self.rails = {}
        for side in ("top", "bottom"):
            beyond = (lambda box: box[1] > self.diff[3]) if side == "top" else (lambda box: box[3] < self.diff[1])
            group = [p for p in pads if beyond(p)]
            contacts = [m for m in metal if beyond(m)]
            if not contacts:
                continue
            if group:
                # Short gates carry their contact pads on alternate ends, and a poly rail joins them all. The
                # rail reaches down to the ends of the fingers without a pad on its side, which some
                # generated bodies stop short of the pad row, so that it merges with every finger.
                half = (group[0][2] - group[0][0]) / 2
                left, right = self.fingers[0] - half, self.fingers[-1] + half
                _, p0, _, p1 = group[0]
                middle = (p0 + p1) / 2
                if side == "top":
                    p0 = min(p0, min(f[3] for f in fingers))
                else:
                    p1 = max(p1, max(f[1] for f in fingers))
                canvas.box("poly", left, p0, right, p1)
                canvas.box("npc", left - 0.02, p0 - 0.02, right + 0.02, p1 + 0.02)
                for xc in self.fingers:
                    canvas.box("licon", xc - 0.085, middle - 0.085, xc + 0.085, middle + 0.085)
                    canvas.box("mcon", xc - 0.085, middle - 0.085, xc + 0.085, middle + 0.085)
                canvas.box("li", left, middle - 0.085, right, middle + 0.085)
                low, high = middle - 0.115, middle + 0.115
            else:
                low, high = min(m[1] for m in contacts), max(m[3] for m in contacts)
            if side == "top":
                high += rail
            else:
                low -= rail
            canvas.box("m1", self.left, low, self.right, high)
            self.rails[side] = (low, high)
        if len(self.rails) == 1:
            (only,) = self.rails.values()
            self.rails = {"top": only, "bottom": only}
        low, high = self.rails["bottom"][0], self.rails["top"][1]
        self.tie = {"left": (self.left, low, self.left + TIE, high),
                    "right": (self.right - TIE, low, self.right, high)}
        for box in self.tie.values():
            canvas.box("m1", *box)
        self.low, self.high = low, high

        # source and drain strips widened for via1 along their length
        for index, (xc, y0, y1) in enumerate(self.strips):
            canvas.box("m1", xc - 0.135, y0, xc + 0.135, y1)
            canvas.cuts("via1", xc - 0.135, y0, xc + 0.135, y1, margins=(0.06, 0.09))
            canvas.box("m2", xc - 0.135, y0, xc + 0.135, y1)

    def terminal(self, index):
        # drain on the odd strips, as the kit's generator draws them
        return self.drain if index % 2 else self.source

    def columns(self, net, y_end, share=None):
        """met2 from each strip of the net to y_end."""
        picked = [(xc, y0, y1) for index, (xc, y0, y1) in enumerate(self.strips) if self.terminal(index) == net]
        self.columns_to[net] = "bottom" if y_end < self.diff[1] else "top"
        if share is None:
            carried = DEVICE_MA.get(self.name, 0.0) / SPLIT.get(self.name, 1)
            share = carried / NET_MA[net] / max(1, len(picked)) if net in NET_MA else 1 / max(1, len(picked))
        for xc, y0, y1 in picked:
            self.canvas.strap(net, "m2", xc - 0.135, min(y0, y_end), xc + 0.135, max(y1, y_end), share,
                              f"{self.name} column")
        return picked

    def gate_feed(self, side, low, high):
        """A met3 strap along one gate rail, fed from the rail between the columns that cross it and
        from both ties, so every finger's gate is fed close by."""
        crossing = {net for net, towards in self.columns_to.items() if towards == side}
        r0, r1 = self.rails[side]
        canvas = self.canvas
        canvas.box("m3", self.left, low, self.right, high)
        for index, (xc, y0, y1) in enumerate(self.strips):
            if self.terminal(index) in crossing:
                continue
            canvas.box("m2", xc - 0.2, r0, xc + 0.2, r1)
            canvas.cuts("via1", xc - 0.2, r0, xc + 0.2, r1, margins=(0.125, 0.09))
            canvas.cuts("via2", xc - 0.2, r0, xc + 0.2, r1, margins=(0.1, 0.09))
        for x0, _, x1, _ in self.tie.values():
            canvas.via(self.gate, "m1", "m3", x0, r0, x1, r1)


def place_mos(canvas, kit, name, x, y, nf=None, rail=0.6):
    nf = nf or TABLE[name][1]["nf"] // SPLIT.get(name, 1)
    device = Mos(canvas, kit, name, x, y, nf, rail)
    device.canvas = canvas
    return device


# MIM ARRAYS
class MimArray:
    """Plates in a grid: the bottom plates share one met3 sheet, the top plates join on met4 down each
    column and along one bar beyond the sheet."""

    def __init__(self, canvas, kit, names, columns, x, y, bar="north", bar_width=4.0, gap=1.4):
        self.names = names
        kind, sizes, nets = TABLE[names[0]]
        self.top, self.bottom = nets
        cell = kit[body_key(names[0])]
        box = extent(cell)
        plate = shapes(cell, "m3")[0]
        tops = sorted(shapes(cell, "m4"), key=lambda m: (m[2] - m[0]) * (m[3] - m[1]))
        upper = tops[-1]
        width, height = box[2] - box[0], box[3] - box[1]
        rows = -(-len(names) // columns)
        self.plates = []
        for index, name in enumerate(names):
            column, row = index % columns, index // columns
            dx = snap(x - box[0] + column * (width + gap))
            dy = snap(y - box[1] + row * (height + gap))
            canvas.cell.add(gdstk.Reference(cell, (dx, dy)))
            self.plates.append((upper[0] + dx, upper[1] + dy, upper[2] + dx, upper[3] + dy))
        self.x0, self.y0 = x, y
        self.x1 = x + columns * width + (columns - 1) * gap
        self.y1 = y + rows * height + (rows - 1) * gap
        canvas.box("m3", self.x0, self.y0, self.x1, self.y1)

        # top plates, down each column and along the bar
        self.columns = []
        for column in range(columns):
            group = self.plates[column::columns]
            a, c = group[0][0], group[0][2]
            low, high = min(p[1] for p in group), max(p[3] for p in group)
            if bar == "north":
                high = self.y1 + 0.5 + bar_width
            else:
                low = self.y0 - 0.5 - bar_width
            canvas.strap(self.top, "m4", a, low, c, high, 0.0, f"{names[0]} column")
            self.columns.append((a, c))
        if bar == "north":
            self.bar = (self.columns[0][0], self.y1 + 0.5, self.columns[-1][1], self.y1 + 0.5 + bar_width)
        else:
            self.bar = (self.columns[0][0], self.y0 - 0.5 - bar_width, self.columns[-1][1], self.y0 - 0.5)
        canvas.strap(self.top, "m4", *self.bar, 0.0, f"{names[0]} bar")


# RESISTORS
class Res:
    """A generated body, upright, its two ends on met1 pads below and above."""

    def __init__(self, canvas, kit, name, x, y, segments=1, index=0):
        self.name = name
        kind, sizes, nets = TABLE[name]
        self.key = body_key(name, segments=segments)
        cell = kit[self.key]
        dx, dy = snap(x), snap(y)
        canvas.cell.add(gdstk.Reference(cell, (dx, dy)))
        metal = sorted(((a + dx, b + dy, c + dx, d + dy) for a, b, c, d in shapes(cell, "m1")),
                       key=lambda m: m[1])
        self.lower, self.upper = metal[0], metal[-1]
        box = extent(cell)
        self.box = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


# TAP RINGS
def ring(canvas, kind, x0, y0, x1, y1, width=0.5):
    """A tap ring (p+ to VSS or n+ to VDD) whose inner edge is the given box."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),  # south
        (outer[0], y1, outer[2], outer[3]),  # north
        (outer[0], y0, x0, y1),  # west
        (x1, y0, outer[2], y1),  # east
    ]
    for layer in ("tap", "li", "m1"):
        for side in sides:
            canvas.box(layer, *side)
    canvas.box(implant, outer[0] - 0.13, outer[1] - 0.13, outer[2] + 0.13, y0 + 0.13)
    canvas.box(implant, outer[0] - 0.13, y1 - 0.13, outer[2] + 0.13, outer[3] + 0.13)
    canvas.box(implant, outer[0] - 0.13, y0, x0 + 0.13, y1)
    canvas.box(implant, x1 - 0.13, y0, outer[2] + 0.13, y1)
    for index, side in enumerate(sides):
        a, b, c, d = side
        if index >= 2:  # corners belong to the south and north sides
            b, d = b + 0.1, d - 0.1
        else:
            a, c = a + 0.1, c - 0.1
        canvas.cuts("licon", a, b, c, d)
        canvas.cuts("mcon", a, b, c, d)
    return outer


# FLOORPLAN
# Signal flow runs west to east along the south edge, where the inductor ports sit: RFIN on the west
# edge, then LGA, GATE, SRC, OUT1, MID, OUT2 on the south edge and RFOUT on the east edge. Bias and
# bypass capacitors fill the band to the north.
SPLIT = {"M3": 2}  # MOS drawn in equal parts
SEGMENTS = {"RB0": 4, "RB1": 4, "RB2": 4, "RBL": 5, "RBL1": 5, "RFG": 2, "RISO": 3, "RFB": 2}


def needed_keys():
    keys = set()
    for name, (kind, sizes, _) in TABLE.items():
        if kind in MOS:
            keys.add(body_key(name, sizes["nf"] // SPLIT.get(name, 1)))
        else:
            keys.add(body_key(name, segments=SEGMENTS.get(name, 1)))
    return keys


def resistor(canvas, kit, name, x, y, pitch=2.15):
    """A resistor drawn in SEGMENTS upright pieces from x eastwards, joined in series by met1;
    returns the pads of its two ends (first net, second net). The pitch keeps 0.84 um between the
    pieces' rpm, which is 1.27 um wide."""
    segments = SEGMENTS.get(name, 1)
    pieces = [Res(canvas, kit, name, x + index * pitch, y, segments) for index in range(segments)]
    for index, (here, there) in enumerate(zip(pieces, pieces[1:])):
        pad, other = (here.upper, there.upper) if index % 2 == 0 else (here.lower, there.lower)
        canvas.box("m1", pad[0], pad[1], other[2], pad[3])
    first = pieces[0].lower
    last = pieces[-1].upper if segments % 2 == 1 else pieces[-1].lower
    return first, last


def pad_stack(canvas, net, pad, high="m3", share=1.0, width=None):
    """Metal from a device's met1 pad up to the given level, over the pad's full length."""
    x0, y0, x1, y1 = pad
    xc = (x0 + x1) / 2
    half = max(0.25, (x1 - x0) / 2) if width is None else width / 2
    canvas.via(net, "m1", high, xc - half, y0, xc + half, y1, share, "pad")
    return (xc - half, y0, xc + half, y1)


def mim_side(array, side, width=2.0, gap=1.6):
    """A box just beyond the array's met3 sheet on one side, clear of capm.11 for the other net."""
    if side == "east":
        return (array.x1 + gap, array.y0, array.x1 + gap + width, array.y1)
    if side == "west":
        return (array.x0 - gap - width, array.y0, array.x0 - gap, array.y1)
    if side == "south":
        return (array.x0, array.y0 - gap - width, array.x1, array.y0 - gap)
    return (array.x0, array.y1 + gap, array.x1, array.y1 + gap + width)


def range_switch(canvas, kit, resistors, switch, bleed, x, y):
    """Shunt resistors, PMOS switch and bleed resistor in one n-well with its VDD ring, from (x, y).
    Each resistor beyond two lifts the switch and its bars 7 um into the gap below the bleed resistor.
    Returns the pads left for the caller: the shunt node's (N) pads, the bleed's far end (also N),
    the bleed's near end (the coupled net), the switch's VDD bar and its gate tie."""
    n_net, n2_net, _ = TABLE[resistors[0]][2]
    n_pads = []
    for index, name in enumerate(resistors):
        low, high = resistor(canvas, kit, name, x + 4.0, y + 4.0 + 7.0 * index)
        xc = (low[0] + low[2]) / 2
        n_pads.append(pad_stack(canvas, n_net, (low[0], low[1], xc - 0.4, low[3]), share=0.5))
        canvas.via(n2_net, "m1", "m2", xc + 0.4, high[1], high[2], high[3], 0.5, "shunt to switch")
        top = high
    lift = 7.0 * (len(resistors) - 2)
    mr = place_mos(canvas, kit, switch, x + 12.0, y + 23.0 + lift)
    mr.columns(n2_net, y + 17.2 + lift)
    mr.columns("VDD", y + 28.6 + lift)
    riser = (top[0] + top[2]) / 2 + 0.4
    canvas.box("m2", min(riser, mr.strips[1][0] - 0.135), y + 16.5 + lift, mr.strips[-2][0] + 0.135, y + 17.2 + lift)
    canvas.strap(n2_net, "m2", riser, y + 4.0, top[2], y + 17.2 + lift, 1.0, "shunt to switch")
    vdd_bar = (mr.strips[0][0] - 0.135, y + 28.6 + lift, mr.strips[-1][0] + 0.135, y + 29.6 + lift)
    canvas.strap("VDD", "m2", *vdd_bar, 0.0, "switch VDD bar")
    first, last = resistor(canvas, kit, bleed, x + 0.9, y + 47.0)  # its met4 drop 0.3 um from the gate riser
    inner = (x - 0.2, y - 0.2, x + 24.0, y + 63.0)
    outer = ring(canvas, "n", *inner)
    canvas.box("nwell", outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4)
    return n_pads, last, first, vdd_bar, mr.tie["left"], outer


def floorplan(canvas, kit):
    # INPUT: C_IN BETWEEN RFIN AND LGA
    cin = MimArray(canvas, kit, ["CIN1", "CIN2", "CIN3", "CIN4"], 2, 1.0, 24.0, bar="north", bar_width=5.0)
    canvas.strap("RFIN", "m4", 0.0, cin.y0, cin.columns[0][1], cin.y1, 1.0, "RFIN port")
    canvas.label("RFIN", "m4", 0.5, (cin.y0 + cin.y1) / 2)
    canvas.strap("LGA", "m3", 4.0, 0.0, 24.0, cin.y0 + 1.0, 1.0, "LGA port")
    canvas.label("LGA", "m3", 14.0, 0.5)

    # C_EX FROM GATE TO SRC
    cex = MimArray(canvas, kit, ["CEX"], 1, 36.0, 2.0, bar="north", bar_width=2.0)
    canvas.box("m4", cex.bar[0], cex.bar[1], 62.0, cex.bar[3])
    canvas.via("GATE", "m3", "m4", 56.0, cex.bar[1], 62.0, cex.bar[3])
    canvas.strap("GATE", "m3", 56.0, 0.0, 62.0, cex.bar[3], 1.0, "GATE port")
    canvas.label("GATE", "m3", 59.0, 0.5)
    canvas.via("SRC", "m2", "m3", cex.x1 - 1.4, 3.0, cex.x1 - 0.1, 5.5, 0.0, "C_EX to SRC")
    canvas.box("m2", cex.x1 - 1.4, 3.0, 70.0, 5.5)

    # CASCODE ARRAY
    # M2's fingers stand straight above M1's, shifted one strip, so each M1 drain meets an M2 source
    # on a met2 column 2 um long and the cascode node has no track.
    m1 = place_mos(canvas, kit, "M1", 97.0, 11.0)
    pitch = m1.strips[1][0] - m1.strips[0][0]
    m2 = place_mos(canvas, kit, "M2", 97.0 + pitch, 14.83)
    m1.columns("SRC", 5.0)
    m1.columns("X1", 13.25)
    m2.columns("X1", 12.55)
    # buses and straps keep 0.4 um from their neighbours, the spacing of met3 wider than 3 um
    out1_bus = (17.7, 21.1)
    m2.columns("OUT1", out1_bus[1])
    canvas.strap("X1", "m2", m2.strips[0][0] - 0.135, 12.55, m2.strips[-1][0], 13.25, 1.0, "cascode bar")
    canvas.via("SRC", "m2", "m3", m1.strips[0][0] - 0.135, 5.0, m1.strips[-1][0] + 0.135, 8.3, 1.0, "SRC bus")
    canvas.box("m2", 68.0, 3.0, m1.strips[0][0], 5.5)
    canvas.strap("SRC", "m3", m1.strips[0][0] - 0.135, 0.0, m1.strips[-1][0] + 0.135, 5.0, 1.0, "SRC port")
    canvas.label("SRC", "m3", 97.0, 0.5)

    # GATE along M1's lower rail, from both ties and between the source columns
    m1.gate_feed("bottom", 8.7, 10.6)
    canvas.box("m3", 56.0, 8.7, m1.tie["left"][2], 12.4)

    # mirror reference at the east end of M1's row
    mb1 = place_mos(canvas, kit, "MB1", m1.right + 2.2, 11.0)
    mb1.columns("VSS", 8.6)
    mb1.columns("VB", 13.25)
    canvas.box("m2", mb1.strips[1][0] - 0.135, 12.55, mb1.right, 13.25)
    canvas.via("VB", "m1", "m2", *mb1.tie["right"])
    canvas.box("m2", mb1.tie["right"][0], mb1.tie["right"][1], mb1.tie["right"][2], 13.25)
    vb_stack = (mb1.strips[1][0] - 0.2, 12.55, mb1.right, 13.25)

    # p+ ring around the cascode, VSS
    inner = (min(m1.left, m2.left) - 0.4, m1.low - 0.35, mb1.right + 0.4, m2.high + 0.35)
    guard = ring(canvas, "p", *inner)
    for xc, y0, y1 in mb1.columns("VSS", guard[1]):
        canvas.cuts("via1", xc - 0.135, guard[1], xc + 0.135, inner[1], margins=(0.06, 0.09))

    canvas.via("OUT1", "m2", "m3", m2.strips[0][0] - 0.135, out1_bus[0], m2.strips[-1][0] + 0.135, out1_bus[1], 1.0,
               "OUT1 bus")

    # OUT1 BUS, PORT AND THE STAGE 1 RANGE SHUNT ABOVE THE CASCODE
    canvas.strap("OUT1", "m3", m2.strips[-1][0], out1_bus[0], 203.0, out1_bus[1], 1.0, "OUT1 bus")
    canvas.strap("OUT1", "m3", 136.0, 0.0, 146.0, out1_bus[1], 1.0, "OUT1 port")
    canvas.label("OUT1", "m3", 141.0, 0.5)
    cs = MimArray(canvas, kit, ["CS1", "CS2", "CS3", "CS4"], 2, 72.0, 27.0, bar="south", bar_width=2.5)
    canvas.box("m4", cs.bar[0], out1_bus[0], cs.bar[2], cs.bar[3])
    canvas.cuts("via3", cs.bar[0], out1_bus[0], cs.bar[2], out1_bus[1])

    # COUPLING TO THE GAIN STAGE, OUT1 ON BOTH SIDES OF IT
    cc = MimArray(canvas, kit, ["CC1", "CC2", "CC3", "CC4"], 2, 150.0, 24.0, bar="north", bar_width=3.0)
    for a, c in cc.columns:
        canvas.strap("OUT1", "m4", a, out1_bus[0], c, cc.plates[0][1] + 1.0, 0.0, "CC to OUT1 bus")
        canvas.cuts("via3", a, out1_bus[0], min(c, 203.0), out1_bus[1])

    # STAGE 1 LOAD, BESIDE THE MID PORT
    r1 = [resistor(canvas, kit, name, 151.0 + 7.2 * index, 86.0) for index, name in enumerate(["R1A", "R1B", "R1C"])]
    for low, high in r1:
        canvas.via("OUT1", "m1", "m4", *low, 0.01, "R1 end")
        canvas.box("m4", low[0] - 0.25, cc.bar[1], low[2] + 0.25, low[3])
        canvas.via("MID", "m1", "m3", *high, 0.01, "R1 end")
    canvas.strap("MID", "m3", r1[0][1][0] - 0.25, r1[0][1][1], 180.0, r1[0][1][1] + 2.0, 1.0, "R1 MID bar")
    ct1 = MimArray(canvas, kit, ["CT1"], 1, 178.0, 84.5, bar="south", bar_width=1.0)
    canvas.box("m4", ct1.bar[0], cc.bar[1], ct1.bar[2], ct1.bar[3])
    canvas.strap("MID", "m4", ct1.x1 - 0.45, 90.0, 209.0, 92.0, 1.0, "C_T1 to MID")

    # MID PORT
    canvas.strap("MID", "m4", 207.0, 0.0, 211.0, ct1.y1, 1.0, "MID port")
    canvas.cuts("via3", 207.0, 95.0, 211.0, ct1.y1)
    canvas.label("MID", "m4", 209.0, 0.5)

    # GAIN STAGE: M3 IN TWO HALVES AROUND THE OUT2 BUS, INSIDE ITS N-WELL RING
    m3a = place_mos(canvas, kit, "M3", 248.0, 9.6)
    m3b = place_mos(canvas, kit, "M3", 248.0, 18.1)
    m3a.columns("VDD", 2.5)
    m3a.columns("OUT2", 15.2)
    m3b.columns("OUT2", 12.2)
    m3b.columns("VDD", 25.2)
    x_first, x_last = m3a.strips[0][0] - 0.135, m3a.strips[-1][0] + 0.135
    canvas.via("OUT2", "m2", "m3", m3a.strips[1][0] - 0.135, 12.2, x_last, 15.2, 1.0, "OUT2 bus")
    vdd_buses = ((2.5, 5.7), (22.0, 25.2))  # 0.4 um from the G2 straps
    for y0, y1 in vdd_buses:
        canvas.via("VDD", "m2", "m3", x_first, y0, x_last, y1, share("VDD", 4.7 / 2), "M3 VDD bus")
    inner = (m3a.left - 0.4, m3a.low - 0.35, m3a.right + 0.4, m3b.high + 0.35)
    well = ring(canvas, "n", *inner)
    canvas.box("nwell", well[0] - 0.4, well[1] - 0.4, well[2] + 0.4, well[3] + 0.4)
    m3a.gate_feed("bottom", 6.1, 8.3)
    m3b.gate_feed("top", 19.4, 21.6)
    canvas.box("m3", cc.x1 - 1.0, 19.4, m3b.left, 21.6)
    canvas.box("m3", cc.x1 - 1.0, 6.1, m3a.left, 8.3)

    # the ring's long sides meet every VDD column that crosses them
    for device, y0 in ((m3a, well[1]), (m3b, well[3] - 0.5)):
        for xc, _, _ in (s for i, s in enumerate(device.strips) if device.terminal(i) == "VDD"):
            canvas.cuts("via1", xc - 0.135, y0, xc + 0.135, y0 + 0.5, margins=(0.06, 0.09))
    canvas.box("m3", cc.x1 - 1.0, m3a.tie["left"][1], m3a.tie["left"][2] - 0.1, cc.y0 + 6.0)

    # OUT2 PORT, AND ITS RISER TO THE SPINE THAT FEEDS THE TANK, BANK, SHUNT AND FOLLOWER
    canvas.strap("OUT2", "m3", x_last, 12.2, 296.0, 15.2, 1.0, "OUT2 bus")
    canvas.strap("OUT2", "m3", 288.0, 0.0, 296.0, 15.2, 1.0, "OUT2 port")
    canvas.label("OUT2", "m3", 292.0, 0.5)
    canvas.via("OUT2", "m3", "m4", 288.0, 12.2, 296.0, 15.2, 0.0, "OUT2 riser")
    canvas.strap("OUT2", "m4", 288.0, 12.2, 296.0, 30.0, 0.0, "OUT2 riser")
    canvas.strap("OUT2", "m4", 212.4, 26.0, 354.0, 30.0, 0.0, "OUT2 spine")

    # FOLLOWER: VDD BUS, MF, FS BUS, MT WITH THE SECOND MIRROR HALF, VSS BUS
    mt = place_mos(canvas, kit, "MT", 330.0, 8.6)
    mf = place_mos(canvas, kit, "MF", 330.0, 16.3)
    mb2 = place_mos(canvas, kit, "MB2", mt.right + 2.2, 8.6)
    mt.columns("VSS", 2.0)
    mt.columns("FS", 13.6)
    mf.columns("FS", 10.6)
    mf.columns("VDD", 22.3)
    mb2.columns("VSS", 2.0)
    mb2.columns("VB", 11.3)
    canvas.via("VSS", "m2", "m3", mt.strips[0][0] - 0.135, 2.0, mb2.strips[-1][0] + 0.135, 5.5, share("VSS", 4.0), "MT VSS bus")
    canvas.via("FS", "m2", "m3", mt.strips[1][0] - 0.135, 10.6, mt.strips[-1][0] + 0.135, 13.6, 1.0, "FS bus")
    canvas.via("VDD", "m2", "m3", mf.strips[1][0] - 0.135, 19.0, mf.strips[-1][0] + 0.135, 22.3, share("VDD", 3.8),
               "MF VDD bus")
    canvas.box("m1", mt.tie["right"][0], mt.tie["right"][1], mb2.tie["left"][2], mt.tie["right"][3])
    canvas.box("m2", mb2.strips[1][0] - 0.135, 10.6, mb2.right, 11.3)
    canvas.via("VB", "m1", "m2", *mb2.tie["right"])
    canvas.box("m2", mb2.tie["right"][0], mb2.tie["right"][1], mb2.tie["right"][2], 11.3)
    inner = (min(mt.left, mf.left) - 0.4, mt.low - 0.35, mb2.right + 0.4, mf.high + 0.35)
    tail_ring = ring(canvas, "p", *inner)

    # OUTPUT BLOCK TO RFOUT ON THE EAST EDGE
    co = MimArray(canvas, kit, ["CO1", "CO2", "CO3", "CO4"], 2, mb2.right + 4.0, 6.0, bar="south", bar_width=3.5)
    canvas.via("FS", "m3", "m4", mt.strips[-1][0] - 4.0, 10.6, mt.strips[-1][0] + 0.135, 13.6, 0.0, "FS to C_OUT")
    canvas.strap("FS", "m4", mt.strips[-1][0] - 4.0, co.bar[1], mt.strips[-1][0] + 0.135, 13.6, 0.0, "FS to C_OUT")
    canvas.box("m4", mt.strips[-1][0] - 4.0, co.bar[1], co.bar[2], co.bar[3])

    # FOLLOWER GATE: C_F FROM THE OUT2 SPINE, R_FG FROM VDD
    cf = MimArray(canvas, kit, ["CF1", "CF2"], 2, mf.left - 10.0, 32.0, bar="south", bar_width=1.5)
    canvas.box("m4", cf.bar[0], 26.0, cf.bar[2], cf.bar[3])
    canvas.via("FG", "m1", "m3", *mf.tie["left"])
    canvas.box("m3", mf.tie["left"][0], mf.tie["left"][1], mf.tie["left"][2], cf.y0 + 4.0)

    # GAIN RANGE: SHUNTS ON OUT2 AND OUT1
    cr = MimArray(canvas, kit, ["CR1", "CR2", "CR3", "CR4"], 2, 216.0, 31.0, bar="south", bar_width=4.5)
    n_pads, far, near, vdd_bar, gmode2, well2 = range_switch(canvas, kit, ["RR1", "RR2"], "MR", "RBL", 275.0, 33.0)
    for pad in n_pads:
        canvas.box("m3", cr.x1 - 0.5, pad[1], pad[0] + 0.2, pad[3])
    stack = pad_stack(canvas, "N1", far)
    canvas.box("m3", cr.x1 - 2.0, stack[1], stack[2], stack[3])
    canvas.box("m3", cr.x1 - 2.0, cr.y1 - 1.0, cr.x1 - 0.5, stack[3])
    stack = pad_stack(canvas, "OUT2", near, high="m4", share=0.0)
    canvas.box("m4", stack[0], 26.0, stack[2], stack[3])

    # TANK DAMPING AND CAPACITOR
    low, high = resistor(canvas, kit, "RT2", 213.4, 44.0)
    stack = pad_stack(canvas, "OUT2", low, high="m4", share=0.01)
    canvas.box("m4", stack[0], 26.0, stack[2], stack[3])
    stack = pad_stack(canvas, "MID", high, share=0.1)
    canvas.box("m3", 207.0, stack[1], stack[2], stack[3])
    canvas.cuts("via3", 207.0, stack[1], 211.0, stack[3])
    ct = MimArray(canvas, kit, ["CT"], 1, cf.x0, cf.y1 + 3.0, bar="south", bar_width=1.0)
    canvas.box("m4", ct.bar[0], cf.plates[0][3] - 1.0, ct.bar[2], ct.bar[3])

    # TRIM BANK
    # One row in the order B2 B1 B2 B0 B2 B1 B2 between two dummies, each unit over its own switch. The
    # bank's top plates share a met4 bar from the OUT2 spine; switch gates and bit nodes leave on met4 lines.
    order = ["CBDL", "CB2A", "CB1A", "CB2B", "CB0", "CB2C", "CB1B", "CB2D", "CBDR"]
    # the pitch keeps each MIM 1.34 um from its neighbour's bottom plate, which is another net
    bank_y, pitch_x = 76.0, 12.4
    trim_y = {"TRIM2": 99.0, "TRIM1": 101.0, "TRIM0": 103.0}
    bit_y = {"B2": 105.0, "B1": 107.0, "B0": 109.0}
    bank_x = 306.5
    units = []
    for index, name in enumerate(order):
        x = bank_x + index * pitch_x
        dummy = name.startswith("CBD")
        unit = MimArray(canvas, kit, [name], 1, x, bank_y, bar="north" if dummy else "south", bar_width=1.0)
        units.append(unit)
        if dummy:
            canvas.box("m3", unit.x0, unit.y1 - 1.0, unit.x1, unit.bar[3])
            canvas.cuts("via3", unit.bar[0], unit.bar[1], unit.bar[2], unit.bar[3])
            continue
        bit = TABLE[name][2][1]
        switch = place_mos(canvas, kit, "MB" + name[2:], (unit.x0 + unit.x1) / 2, bank_y + 15.0)
        switch.columns(bit, unit.y1 + 0.4)
        switch.columns("VSS", 98.6)
        canvas.box("m3", unit.x0 + 1.0, unit.y1 - 0.5, unit.x1 - 1.0, unit.y1 + 1.2)
        canvas.via(bit, "m2", "m3", unit.x0 + 1.0, unit.y1 + 0.4, unit.x1 - 1.0, unit.y1 + 1.1, 1.0, "bank unit")
        canvas.box("m3", unit.x1 - 3.0, unit.y1 + 0.4, unit.x1 - 1.5, bit_y[bit] + 1.0)
        canvas.cuts("via3", unit.x1 - 3.0, bit_y[bit], unit.x1 - 1.5, bit_y[bit] + 1.0)
        # the gate rises from the tie's upper rail, clear of the bit node's bar below the switch
        trim = TABLE[switch.name][2][1]
        x0, _, x1, y1 = switch.tie["left"]
        canvas.via(trim, "m1", "m3", x0, switch.rails["top"][0], x1, y1)
        canvas.box("m3", x0, switch.rails["top"][0], x1 + 0.3, trim_y[trim] + 1.0)
        canvas.cuts("via3", x0, trim_y[trim], x1 + 0.3, trim_y[trim] + 1.0)
    # the bank's bar meets the OUT2 spine through C_T's and C_F's top plates
    canvas.strap("OUT2", "m4", ct.columns[0][0], units[1].bar[1], units[-2].bar[2], units[1].bar[3], 0.0, "bank bar")
    canvas.strap("OUT2", "m4", ct.columns[0][0], ct.y1 - 1.0, ct.columns[0][1], units[1].bar[3], 0.0, "bank riser")
    canvas.strap("VSS", "m2", units[1].x0, 96.3, units[-2].x1, 97.0, 0.0, "bank VSS bar")
    for trim, y in trim_y.items():
        canvas.box("m4", units[1].x0 - 2.0, y, units[-2].x1, y + 1.0)
        canvas.label(trim, "m4", units[1].x0 - 1.5, y + 0.5)

    # pull-ups, each dropping to its own bit line
    pullups = {}
    for index, name in enumerate(["RB2", "RB1", "RB0"]):
        x = units[-1].x1 + 2.6 + 9.8 * index
        vdd, node = resistor(canvas, kit, name, x, 92.0)
        bit = TABLE[name][2][1]
        stack = pad_stack(canvas, bit, node, high="m4")
        canvas.box("m4", units[1].x0, bit_y[bit], stack[2], bit_y[bit] + 1.0)
        canvas.box("m4", stack[0], stack[1], stack[2], bit_y[bit] + 1.0)
        pullups[name] = pad_stack(canvas, "VDD", vdd, share=0.0)

    cs_range = range_switch(canvas, kit, ["RS1", "RS2", "RS3"], "MR1", "RBL1", 73.0, 82.5)
    n_pads, far, near, vdd_bar1, gmode1, well1 = cs_range
    for pad in n_pads:
        canvas.box("m3", pad[0], cs.y1 - 1.0, pad[2], pad[3])
    stack = pad_stack(canvas, "N3", far)
    canvas.box("m3", stack[0], stack[1], 101.0, stack[3])
    canvas.box("m3", 99.0, cs.y1 - 1.0, 101.0, stack[3])
    stack = pad_stack(canvas, "OUT1", near, high="m4", share=0.0)
    canvas.box("m4", stack[0], cs.plates[-2][3] - 1.0, stack[2], stack[3])

    # PORT LABELS ON INNER NETS
    canvas.box("m3", cc.x1 - 1.0, 0.0, cc.x1 + 1.4, 6.1)
    canvas.label("G2", "m3", cc.x1 + 0.2, 0.5)
    canvas.label("FG", "m3", mf.tie["left"][0] + 0.5, cf.y0 + 2.0)
    east_edge = pullups["RB0"][2] + 6.85
    middle = (co.y0 + co.y1) / 2
    canvas.strap("RFOUT", "m3", co.x1 - 1.0, middle - 5.0, east_edge, middle + 5.0, 1.0, "RFOUT port")
    canvas.label("RFOUT", "m3", east_edge - 0.5, middle)

    # M1'S GATE FEED, R_ISO FROM VB BESIDE THE GATE PORT
    vb_pad, gate_pad = resistor(canvas, kit, "RISO", 27.0, 12.0)
    stack = pad_stack(canvas, "GATE", gate_pad)
    canvas.box("m3", stack[0], stack[1], 62.0, stack[3])
    canvas.box("m3", 56.0, 0.0, 62.0, stack[3])
    stack = pad_stack(canvas, "VB", vb_pad, high="m4")
    canvas.box("m4", stack[0], 0.3, stack[2], stack[3])

    # VB: SOUTH LINE, WEST RISER, C_VB BAR, EAST RISER TO THE FOLLOWER TAIL
    canvas.box("m4", 26.5, 0.3, 134.5, 1.3)
    canvas.via("VB", "m2", "m4", *vb_stack)
    canvas.box("m4", vb_stack[0], vb_stack[1], 134.5, vb_stack[3])
    cvb = MimArray(canvas, kit, ["CVB1", "CVB2", "CVB3", "CVB4"], 2, 213.0, 97.0, bar="north", bar_width=3.0)
    canvas.box("m4", 133.0, cvb.bar[1], 301.5, cvb.bar[3])
    canvas.box("m4", 133.0, 0.3, 134.5, cvb.bar[3])
    canvas.box("m4", 300.0, 39.5, 301.5, cvb.bar[3])
    canvas.via("VB", "m3", "m4", 300.0, 39.5, 301.5, 41.0)
    canvas.box("m3", 300.0, 7.0, 301.5, 41.0)
    canvas.via("VB", "m1", "m3", *mt.tie["left"])
    canvas.box("m3", 300.0, 7.0, mt.tie["left"][2], 9.0)

    # CASCODE GATE: RISER FROM M2 AND C_CG
    ccg = MimArray(canvas, kit, ["CCG1", "CCG2", "CCG3", "CCG4"], 2, 1.0, 92.0, bar="south", bar_width=3.0)
    canvas.via("CASG", "m1", "m4", *m2.tie["left"])
    canvas.box("m4", m2.tie["left"][0], m2.tie["left"][1], m2.tie["left"][0] + 1.0, 148.0)
    canvas.box("m4", ccg.bar[0], ccg.bar[1], m2.tie["left"][0] + 1.0, ccg.bar[3])
    canvas.via("CASG", "m3", "m4", m2.tie["left"][0], 146.9, m2.tie["left"][0] + 1.0, 148.0)
    canvas.box("m3", m2.tie["left"][0], 146.9, 196.0, 148.0)

    # BIAS: MIRROR REFERENCE, ITS PMOS GAIN STAGE AND THE TAP SINK
    ma = place_mos(canvas, kit, "MA", 152.0, 104.0)
    ma2 = place_mos(canvas, kit, "MA2", ma.right + 3.3, 104.0)
    msh = place_mos(canvas, kit, "MSH", ma2.right + 1.8, 104.0)
    for device in (ma, ma2, msh):
        device.columns("VSS", 100.2)
        device.columns(device.drain, 108.6)
    canvas.box("m1", ma.tie["right"][0], ma.tie["right"][1], ma2.tie["left"][2], ma.tie["right"][3])
    canvas.box("m1", ma2.tie["right"][0], ma2.tie["right"][1], msh.tie["left"][2], ma2.tie["right"][3])
    bias_ring = ring(canvas, "p", ma.left - 4.0, ma.low - 1.2, msh.right + 0.4, ma.high + 1.6)
    for device in (ma, ma2, msh):
        for xc, y0, y1 in device.columns("VSS", bias_ring[1]):
            canvas.cuts("via1", xc - 0.135, bias_ring[1], xc + 0.135, bias_ring[1] + 0.5, margins=(0.06, 0.09))
    drains = {}
    for device in (ma, ma2, msh):
        strips = [s for index, s in enumerate(device.strips) if index % 2]
        box = (strips[0][0] - 0.135, 108.6, strips[-1][0] + 0.135, 109.3)
        canvas.box("m2", *box)
        drains[device.name] = box
    # reference node: MA's drain bar, its gate tie and R_REF on one met2 line below the bar
    canvas.via("RA", "m1", "m2", *ma.tie["left"])
    canvas.box("m2", ma.tie["left"][0], ma.tie["left"][1], ma.tie["left"][2], 107.6)
    ref_low, ref_high = resistor(canvas, kit, "RREF", ma.left - 2.0, 104.0)
    canvas.via("IREF", "m1", "m3", ref_low[0] - 0.3, ref_low[1], ref_low[2] + 0.3, ref_low[3])
    canvas.label("IREF", "m3", (ref_low[0] + ref_low[2]) / 2, ref_low[1] + 0.3)
    canvas.via("RA", "m1", "m2", ref_high[0] - 0.1, ref_high[1], ref_high[2] + 0.1, ref_high[3])
    canvas.box("m2", ref_high[0] - 0.1, ref_high[1], ref_high[2] + 0.1, 107.6)
    canvas.box("m2", ref_high[0] - 0.1, 107.0, drains["MA"][2], 107.6)

    mp2 = place_mos(canvas, kit, "MP2", 160.0, 126.0)
    mp1 = place_mos(canvas, kit, "MP1", mp2.right + 5.0, 126.0)
    mp2.columns("VDD", 133.2)
    mp1.columns("VDD", 133.2)
    mp2.columns("VB", 119.3)
    mp1.columns("PB", 119.3)
    canvas.box("m1", mp2.tie["right"][0], mp2.tie["right"][1], mp1.tie["left"][2], mp2.tie["right"][3])
    canvas.strap("VDD", "m2", mp2.strips[0][0] - 0.135, 133.2, mp1.strips[-1][0] + 0.135, 134.2, share("VDD", BIAS_MA), "bias VDD bar")
    vb_bar = (mp2.strips[1][0] - 0.135, 118.6, mp2.strips[-2][0] + 0.135, 119.3)
    pb_bar = (mp1.strips[1][0] - 0.135, 118.6, mp1.right, 119.3)
    canvas.box("m2", *vb_bar)
    canvas.box("m2", *pb_bar)
    canvas.via("PB", "m1", "m2", *mp1.tie["right"])
    canvas.box("m2", mp1.tie["right"][0], pb_bar[1], mp1.tie["right"][2], mp1.tie["right"][3])
    canvas.via("VB", "m2", "m4", vb_bar[0], vb_bar[1], vb_bar[0] + 1.0, vb_bar[3])
    canvas.box("m4", vb_bar[0], vb_bar[1], vb_bar[0] + 1.0, cvb.bar[3])
    canvas.via("PB", "m2", "m3", drains["MA2"][0], drains["MA2"][1], drains["MA2"][0] + 0.6, drains["MA2"][3])
    canvas.box("m3", drains["MA2"][0], drains["MA2"][1], drains["MA2"][0] + 0.6, 116.0)
    canvas.box("m3", drains["MA2"][0], 115.4, pb_bar[2], 116.0)
    canvas.via("PB", "m2", "m3", pb_bar[2] - 0.6, 115.4, pb_bar[2], pb_bar[3])
    pwell = ring(canvas, "n", mp2.left - 0.4, mp2.low - 0.35, mp1.right + 0.4, mp1.high + 0.35)
    canvas.box("nwell", pwell[0] - 0.4, pwell[1] - 0.4, pwell[2] + 0.4, pwell[3] + 0.4)
    canvas.box("m2", mp2.strips[0][0] - 0.135, 133.2, mp2.strips[0][0] + 0.135, pwell[3])
    canvas.cuts("via1", mp2.strips[0][0] - 0.135, pwell[3] - 0.5, mp2.strips[0][0] + 0.135, pwell[3],
                margins=(0.06, 0.09))

    # tap feed: R_SH from MID and R_FB to G2, with MSH sinking the current
    tap_low, g2_pad = resistor(canvas, kit, "RFB", 196.5, 92.0)
    stack = pad_stack(canvas, "G2", g2_pad)
    canvas.box("m3", stack[0], cc.y1 - 1.0, stack[2], stack[3])
    mid_pad, tap_high = resistor(canvas, kit, "RSH", 202.5, 88.0)
    stack = pad_stack(canvas, "MID", mid_pad, share=0.1)
    canvas.box("m3", stack[0], stack[1], 209.0, stack[3])
    canvas.cuts("via3", 207.0, stack[1], 209.0, stack[3])
    tap = pad_stack(canvas, "TAP", tap_low)
    canvas.box("m3", tap[0], tap[1], tap[2], 95.5)
    top = pad_stack(canvas, "TAP", tap_high)
    canvas.box("m3", tap[0], 95.0, top[2], 95.5)
    canvas.box("m3", top[0], top[1], top[2], 95.5)
    canvas.via("TAP", "m2", "m3", drains["MSH"][0] - 0.1, drains["MSH"][1], drains["MSH"][2] + 0.1, drains["MSH"][3])
    canvas.box("m3", drains["MSH"][0], drains["MSH"][1], tap[2], drains["MSH"][3])
    canvas.box("m3", tap[0], 95.0, tap[2], drains["MSH"][3])

    # CASG divider, two columns: MID, CBA, CASG up the first and CASG, CTA, VDD down the second
    column = {}
    for name, x, y in (("RBOT2", 191.0, 119.0), ("RBOT1", 191.0, 133.6), ("RTOP2", 193.5, 133.6),
                       ("RTOP1", 193.5, 119.0)):
        column[name] = resistor(canvas, kit, name, x, y)
    for lower, upper in (("RBOT2", "RBOT1"), ("RTOP1", "RTOP2")):
        canvas.box("m1", column[lower][1][0], column[lower][1][1], column[lower][1][2], column[upper][0][3])
    canvas.box("m1", column["RBOT1"][1][0], column["RBOT1"][1][1], column["RTOP2"][1][2], column["RBOT1"][1][3])
    stack = pad_stack(canvas, "CASG", column["RBOT1"][1])
    canvas.box("m3", stack[0], stack[1], stack[2], 148.0)
    stack = pad_stack(canvas, "MID", column["RBOT2"][0], share=0.03)
    canvas.box("m3", stack[0], 109.7, stack[2], stack[3])
    canvas.box("m3", stack[0], 109.7, 211.0, 110.2)
    vdd_divider = pad_stack(canvas, "VDD", column["RTOP1"][0], high="m4", share=share("VDD", 0.01))
    canvas.box("m4", vdd_divider[0], vdd_divider[1], vdd_divider[2], 139.0)

    # bias VSS to C_VB's plate
    canvas.box("m3", 211.5, cvb.y0, cvb.x0 + 0.1, cvb.y1)
    canvas.box("m2", bias_ring[2] - 0.5, 102.0, 213.0, 103.0)
    canvas.cuts("via1", bias_ring[2] - 0.5, 102.0, bias_ring[2], 103.0, margins=(0.06, 0.09))
    canvas.cuts("via2", 211.6, 102.0, 212.9, 103.0)

    # MID BYPASS: C_MID BELOW C_VM, MID ON THE BAR BETWEEN THEM
    cmid = MimArray(canvas, kit, [f"CMID{k}" for k in range(12)], 6, 213.0, 161.0, bar="north", bar_width=1.5)
    cvm = MimArray(canvas, kit, [f"CVM{k}" for k in range(12)], 6, 213.0, cmid.y1 + 4.3, bar="north", bar_width=3.0)
    canvas.box("m3", cvm.x0, cmid.y1 + 1.5, cvm.x1, cvm.y0)
    canvas.cuts("via3", cmid.bar[0], cmid.y1 + 1.5, cmid.bar[2], cmid.bar[3])
    canvas.strap("MID", "m3", 207.0, 95.0, 211.0, cmid.bar[3], 1.0, "MID trunk")
    canvas.box("m4", 207.0, cmid.bar[1], cmid.bar[2], cmid.bar[3])
    canvas.cuts("via3", 207.0, cmid.bar[1], 211.0, cmid.bar[3])
    canvas.box("m3", cvb.x0, cvb.y1, cvb.x1, cmid.y0)  # C_VB and C_MID share their VSS plates

    # VSS: MID BYPASS PLATES DOWN TO THE BANK AND THE FOLLOWER TAIL, WEST LINE TO THE CASCODE RING
    canvas.strap("VSS", "m3", cmid.x1 - 1.7, 96.3, cmid.x1, cmid.y0 + 1.0, share("VSS", BIAS_MA), "VSS drop")
    canvas.strap("VSS", "m2", units[0].x0 + 0.5, 96.3, cmid.x1, 98.6, 0.0, "bank VSS bar")

    # the bank returns to C_MID's plate through a met3 plane above its lines, one drop between the
    # gate and bit risers of every unit
    canvas.strap("VSS", "m3", units[0].x0, 111.0, cmid.x1, cmid.y0 + 1.0, share("VSS", BIAS_MA), "bank VSS plane")
    for unit in units[1:-1]:
        xc = (unit.x0 + unit.x1) / 2
        canvas.via("VSS", "m2", "m3", xc - 2.5, 96.3, xc + 1.5, 98.6, 0.0, "bank VSS drop")
        canvas.strap("VSS", "m3", xc - 2.5, 96.3, xc + 1.5, 111.0, 0.0, "bank VSS drop")
    canvas.cuts("via2", cmid.x1 - 1.7, 96.3, cmid.x1, 97.0)
    canvas.box("m3", units[0].x0 + 0.5, units[0].y1 - 1.0, units[0].x1 - 0.5, 97.0)
    canvas.cuts("via2", units[0].x0 + 0.5, 96.3, units[0].x1 - 0.5, 97.0)
    canvas.box("m3", units[0].x0 + 0.5, 67.9, units[0].x1 - 0.5, units[0].y0 + 1.0)
    canvas.strap("VSS", "m3", ct.x0, 67.9, 357.4, bank_y - 1.2, share("VSS", BIAS_MA), "VSS to the tail")
    canvas.box("m3", ct.x0, ct.y1 - 1.0, ct.x0 + 3.0, 70.0)
    canvas.strap("VSS", "m3", 355.2, 2.0, 357.4, 70.0, share("VSS", BIAS_MA), "VSS to the tail")
    canvas.box("m3", mb2.strips[-1][0], 2.0, 357.4, 5.5)
    canvas.box("m2", mt.strips[0][0] - 0.135, 5.0, mt.strips[0][0] + 0.135, tail_ring[1] + 0.5)
    canvas.cuts("via1", mt.strips[0][0] - 0.135, tail_ring[1], mt.strips[0][0] + 0.135, tail_ring[1] + 0.5,
                margins=(0.06, 0.09))
    canvas.label("VSS", "m3", 356.3, 3.0)

    # one met5 VSS plane east of the VDD column, from the tail and the VSS port over the bank to C_MID
    plane_x = (351.6, 426.0)
    hole = (units[1].bar[1] - 0.5, bit_y["B0"] + 1.3)
    canvas.strap("VSS", "m5", plane_x[0], 2.0, plane_x[1], hole[0], share("VSS", BIAS_MA), "VSS plane")
    canvas.strap("VSS", "m5", units[-1].x1 + 1.0, hole[0], plane_x[1], hole[1], share("VSS", BIAS_MA), "VSS plane")
    canvas.strap("VSS", "m5", plane_x[0], hole[1], plane_x[1], cmid.y1 + 2.6, share("VSS", BIAS_MA), "VSS plane")
    canvas.via("VSS", "m3", "m5", 355.2, 6.0, 357.4, 25.0, share("VSS", BIAS_MA), "VSS port to plane")
    canvas.via("VSS", "m3", "m5", 355.2, 33.0, 357.4, 68.0, share("VSS", BIAS_MA), "VSS port to plane")
    canvas.via("VSS", "m3", "m5", 352.0, 114.0, cmid.x1 - 1.0, 157.5, share("VSS", BIAS_MA), "bank plane to VSS plane")
    canvas.via("VSS", "m3", "m5", 352.0, 158.1, cmid.x1 - 1.0, 160.6, share("VSS", BIAS_MA), "C_MID to VSS plane")

    canvas.box("m3", ccg.x0, ccg.y1 - 1.0, ccg.x1, 161.0)
    canvas.via("VSS", "m3", "m5", ccg.x0 + 2.0, 158.6, ccg.x0 + 8.0, 161.0, 0.0, "C_CG to VSS line")
    canvas.box("m3", cmid.x0, cmid.y0 - 3.0, cmid.x1, cmid.y0 + 0.5)
    canvas.via("VSS", "m3", "m5", cmid.x0 + 2.0, 158.4, cmid.x0 + 8.0, 160.6, share("VSS", 0.2), "C_MID to VSS line")
    canvas.via("VSS", "m3", "m5", 280.0, 158.4, 286.0, 160.6, share("VSS", 0.2), "C_MID to VSS line")
    canvas.strap("VSS", "m5", 0.0, 158.4, 298.0, 161.0, share("VSS", 0.2), "west VSS line")

    # CASCODE RING AND THE VSS LANDING BESIDE SRC
    # The ring's west and east sides stack up to a met5 sheet over the cascode, which a wide line joins to
    # the west VSS line; MB1's sources and the ring's east side land on met3 beside the SRC port.
    landing = (m1.right + 0.4, 0.0, guard[2] + 1.93, 8.2)
    canvas.box("m1", guard[2] - 0.5, guard[1], landing[2], guard[3])
    canvas.via("VSS", "m1", "m3", guard[2] - 0.5, 8.6, landing[2], 17.2, share("VSS", 0.2), "cascode ring east")
    canvas.box("m3", guard[2] - 0.5, 0.0, landing[2], 17.2)
    mb1.columns("VSS", 5.0)
    vss_columns = [xc for index, (xc, _, _) in enumerate(mb1.strips) if mb1.terminal(index) == "VSS"]
    canvas.via("VSS", "m2", "m3", vss_columns[0] - 0.2, 5.0, vss_columns[-1] + 0.2, 5.8, share("VSS", 0.2),
               "MB1 to the landing")
    canvas.strap("VSS", "m3", *landing, share("VSS", 0.2), "VSS landing")
    # the landing's met4 keeps 0.4 um from VB's line and riser
    canvas.via("VSS", "m3", "m5", landing[0], 1.7, landing[2] - 0.1, 8.2, share("VSS", 0.2), "VSS landing")
    canvas.via("VSS", "m3", "m5", guard[2] - 0.5, 13.6, landing[2], 17.2, share("VSS", 0.2), "cascode ring east")
    canvas.via("VSS", "m1", "m5", guard[0] - 1.2, 12.8, guard[0] + 0.5, 17.3, share("VSS", 0.2), "cascode ring west")
    canvas.strap("VSS", "m5", 61.5, 0.0, landing[2] + 1.8, 22.5, share("VSS", 0.2), "cascode VSS sheet")

    # the ring's north side, under the OUT1 bus, on a met3 line between M2's drain columns
    north = (guard[3] - 0.5, guard[3])
    canvas.box("m3", guard[0] - 1.2, north[0] - 0.02, landing[2], north[1])
    for index, (xc, _, _) in enumerate(m2.strips):
        if m2.terminal(index) == "X1":
            canvas.box("m2", xc - 0.2, north[0], xc + 0.2, north[1])
            canvas.cuts("via1", xc - 0.2, north[0], xc + 0.2, north[1], margins=(0.125, 0.09))
            canvas.cuts("via2", xc - 0.2, north[0], xc + 0.2, north[1], margins=(0.1, 0.09))
    canvas.strap("VSS", "m5", 61.5, 22.5, 71.0, 161.0, share("VSS", 0.2), "cascode ring VSS")

    # VDD: GAIN STAGE AND FOLLOWER ON MET5, A TRUNK NORTH TO C_VM, BRANCHES WEST AND EAST
    canvas.strap("VDD", "m5", x_first, 2.0, 350.0, 26.0, share("VDD", 4.7 + 3.8), "south VDD sheet")
    for y0, y1 in vdd_buses:
        canvas.via("VDD", "m3", "m5", x_first, y0, x_last, y1, share("VDD", 4.7 / 2), "M3 VDD bus")
    canvas.via("VDD", "m3", "m5", mf.strips[1][0], 19.0, mf.strips[-1][0], 22.3, share("VDD", 3.8), "MF VDD bus")
    # C_VM's top plates sit under one met5 sheet that runs down the column onto M3's sources
    # Beside the tank the column narrows to the strip west of C_F, C_T and the bank, so that OUT2 and the
    # bank's bit nodes gain no capacitance to it.
    column_x = (300.0, 350.0)
    low = bit_y["B0"] + 1.3
    canvas.strap("VDD", "m5", column_x[0], 26.0, ct.x0 - 0.5, low, 1.0, "VDD column")
    canvas.strap("VDD", "m5", column_x[0], 2.0, column_x[1], 26.0, 1.0, "VDD column")
    canvas.strap("VDD", "m5", column_x[0], low, column_x[1], cvm.y0, 1.0, "VDD column")
    canvas.strap("VDD", "m5", cvm.x0, cvm.y0, cvm.x1, cvm.bar[3], 1.0, "C_VM sheet")
    for plate in cvm.plates:
        canvas.via("VDD", "m4", "m5", *plate, 1 / 12, "C_VM plate")
    canvas.label("VDD", "m5", 305.5, cvm.bar[3] - 1.0)
    canvas.strap("VDD", "m5", 84.5, 138.5, 308.5, 140.5, share("VDD", BIAS_MA), "west VDD line")
    canvas.via("VDD", "m2", "m5", mp2.strips[-3][0] - 6.0, 133.2, mp2.strips[-3][0], 140.5, share("VDD", BIAS_MA),
               "bias VDD")
    canvas.via("VDD", "m4", "m5", vdd_divider[0] - 0.6, 137.0, vdd_divider[2] + 0.6, 140.5, share("VDD", 0.01),
               "divider VDD")
    canvas.strap("VDD", "m5", 84.5, 117.6, 89.5, 140.5, 0.0, "range switch VDD")
    canvas.via("VDD", "m2", "m5", 84.5, 117.6, 89.5, 119.6, 0.0, "range switch VDD")
    canvas.box("m2", vdd_bar1[2], vdd_bar1[1], well1[2], vdd_bar1[3])
    canvas.cuts("via1", well1[2] - 0.5, vdd_bar1[1], well1[2], vdd_bar1[3], margins=(0.09, 0.06))
    canvas.strap("VDD", "m5", 288.0, 60.6, 308.5, 63.0, 0.0, "range switch VDD")
    canvas.via("VDD", "m2", "m5", 288.0, 60.6, 296.0, 63.0, 0.0, "range switch VDD")
    canvas.box("m2", vdd_bar[2], vdd_bar[1], well2[2], vdd_bar[3])
    canvas.cuts("via1", well2[2] - 0.5, vdd_bar[1], well2[2], vdd_bar[3], margins=(0.09, 0.06))
    # pull-ups on one met3 line below their bit stacks, rising between them to the east VDD strip above the
    # bank's lines
    first, second, third = (pullups[name] for name in ("RB2", "RB1", "RB0"))
    for pad in (first, second, third):
        canvas.box("m3", pad[0] - 0.55, 73.0, pad[2] + 0.55, pad[3])
    canvas.box("m3", first[0] - 0.55, 73.0, third[2] + 0.55, 74.6)
    riser = (second[2] + 1.3, 73.0, second[2] + 4.2, bit_y["B0"] + 4.0)
    canvas.box("m3", *riser)
    canvas.via("VDD", "m3", "m5", riser[0], bit_y["B0"] + 1.6, riser[2], riser[3], 0.0, "pull-up VDD")
    canvas.strap("VDD", "m5", riser[0], bit_y["B0"] + 1.6, east_edge, cvm.bar[3], 0.0, "east VDD strip")
    canvas.box("m5", cvm.x1, cvm.y0, east_edge, cvm.bar[3])

    # follower gate bias, R_FG from the trunk
    vdd_pad, fg_pad = resistor(canvas, kit, "RFG", 304.5, 45.0)
    canvas.via("VDD", "m1", "m5", vdd_pad[0] - 0.675, vdd_pad[1], vdd_pad[2] + 0.675, vdd_pad[1] + 1.7, 0.0,
               "R_FG VDD")
    stack = pad_stack(canvas, "FG", fg_pad)
    canvas.box("m3", stack[0], stack[1], cf.x0 + 1.0, stack[3])

    # bank switches in their own p+ ring, tied to the bank's VSS bar
    switches = [TABLE[name][2] for name in order]
    bank_ring = ring(canvas, "p", units[1].x0 - 0.5, 85.9, units[-2].x1 + 0.5, 95.6)
    for x0 in (bank_ring[0], bank_ring[2] - 2.0):
        canvas.box("m2", x0, bank_ring[3] - 0.5, x0 + 2.0, 97.0)
        canvas.cuts("via1", x0, bank_ring[3] - 0.5, x0 + 2.0, bank_ring[3], margins=(0.09, 0.06))

    # SUPPLY DECOUPLING, NORTH OF C_CG: MOS CAPACITORS, EACH BEHIND ITS DAMPING RESISTOR
    decaps = []
    for index in range(13):
        x = 8.0 + 13.2 * index
        mdd = place_mos(canvas, kit, f"MDD{index}", x, 178.0)
        mdd.columns("VSS", 162.0)
        dd, vdd = resistor(canvas, kit, f"RDD{index}", x, 195.0)
        # the gate link crosses the tap ring on met2
        canvas.via(f"DD{index}", "m1", "m2", x - 0.6, mdd.rails["top"][0], x + 0.6, mdd.rails["top"][1])
        canvas.via(f"DD{index}", "m1", "m2", x - 0.6, dd[1], x + 0.6, dd[3])
        canvas.box("m2", x - 0.6, mdd.rails["top"][0], x + 0.6, dd[3])
        canvas.via("VDD", "m1", "m5", vdd[0], vdd[1], vdd[2], vdd[3], 0.0, "decap resistor")
        decaps.append(mdd)
    canvas.box("m2", decaps[0].strips[0][0] - 0.135, 159.0, decaps[-1].strips[-1][0] + 0.135, 162.0)
    canvas.via("VSS", "m2", "m5", decaps[0].strips[0][0] - 0.135, 159.0, decaps[0].strips[0][0] + 6.0, 161.0, 0.0, "decap VSS")
    canvas.via("VSS", "m2", "m5", decaps[-1].strips[-1][0] - 6.0, 159.0, decaps[-1].strips[-1][0] + 0.135, 161.0, 0.0, "decap VSS")
    decap_ring = ring(canvas, "p", decaps[0].left - 0.4, decaps[0].low - 0.35, decaps[-1].right + 0.4,
                      decaps[0].high + 0.35)
    for xc, y0, y1 in decaps[0].columns("VSS", decap_ring[1]):
        canvas.cuts("via1", xc - 0.135, decap_ring[1], xc + 0.135, decap_ring[1] + 0.5, margins=(0.06, 0.09))
    canvas.strap("VDD", "m5", 2.0, 196.0, decaps[-1].right + 2.0, 200.5, 0.0, "decap VDD line")
    canvas.strap("VDD", "m5", decaps[-1].right, 196.0, decaps[-1].right + 2.0, cvm.bar[3], 0.0, "decap VDD line")
    canvas.box("m5", decaps[-1].right, cvm.bar[1], cvm.x0, cvm.bar[3])

    # GAIN RANGE PIN: BOTH SWITCH GATES
    canvas.via("GMODE", "m1", "m4", *gmode2)
    canvas.box("m4", gmode2[0], gmode2[1], gmode2[2], 145.1)
    canvas.via("GMODE", "m4", "m5", gmode2[2] - 1.6, 143.5, gmode2[2], 145.1)
    canvas.box("m5", 78.0, 143.5, gmode2[2], 145.1)
    canvas.box("m5", 78.0, 111.0, 79.6, 145.1)
    canvas.via("GMODE", "m3", "m5", 78.0, 111.0, 79.6, 112.6)
    canvas.via("GMODE", "m1", "m3", *gmode1)
    canvas.box("m3", gmode1[0], 111.0, 79.6, 112.6)
    canvas.label("GMODE", "m5", 78.8, 144.3)
    return locals()


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    kit = Kit(needed_keys())
    library = gdstk.Library("notalo_core")
    top = library.new_cell("notalo_core")
    canvas = Canvas(top)
    floorplan(canvas, kit)
    for cell in top.dependencies(True):
        library.add(cell)

    # A fixed timestamp keeps every draw of the same geometry byte for byte the same, so a sign-off run's
    # recorded digest of the GDS still holds after make layout runs again
    library.write_gds(str(BUILD / "notalo_core.gds"), timestamp=datetime.datetime(1970, 1, 1))
    with open(BUILD / "wires.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "layer", "width_um", "cuts", "share", "where"])
        writer.writerows(wire for wire in canvas.wires if wire[0] in DC_NETS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"notalo_core: {len(DEVICES)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())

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
# Nets in the cells' order: MOS d g s b, resistor a b body, MIM top bottom.
# MOS w is the total width, as in the cells; shorted dummies carry a D in their name.
def repeat(prefix, names, kind, sizes, nets):
    return [(f"{prefix}{name}", kind, sizes, nets.format(name=name)) for name in names]


DEVICES = [
    # input
    *repeat("CIN", "1234", "mim", dict(w=27.2, l=27.2), "RFIN LGA"),
    ("M1", "nfet", dict(w=145, l=0.15, nf=58), "X1 GATE SRC VSS"),
    ("M1D", "nfet", dict(w=10, l=0.15, nf=4), "VSS VSS VSS VSS"),
    ("CEX", "mim", dict(w=11.5, l=11.5), "GATE SRC"),
    ("M2", "nlvt", dict(w=145, l=0.15, nf=58), "OUT1 CASG X1 VSS"),
    *repeat("R1", "ABC", "res573", dict(l=2.2), "OUT1 MID VSS"),
    ("CT1", "mim", dict(w=12, l=12), "OUT1 MID"),

    # bias
    ("RREF", "res035", dict(l=0.51), "IREF RA VSS"),
    ("MA", "nfet", dict(w=12, l=1, nf=4), "RA RA VSS VSS"),
    ("MA2", "nfet", dict(w=12, l=1, nf=4), "PB RA VSS VSS"),
    ("MSH", "nfet", dict(w=3, l=1, nf=1), "TAP RA VSS VSS"),
    ("MP1", "pfet", dict(w=48, l=0.5, nf=8), "PB PB VDD VDD"),
    ("MP2", "pfet", dict(w=192, l=0.5, nf=32), "VB PB VDD VDD"),
    ("MB1", "nfet", dict(w=5, l=0.15, nf=2), "VB VB VSS VSS"),
    ("MB2", "nfet", dict(w=5, l=0.15, nf=2), "VB VB VSS VSS"),
    *repeat("CVB", "1234", "mim", dict(w=27.2, l=27.2), "VB VSS"),
    ("RISO", "res035", dict(l=39.3), "VB GATE VSS"),
    ("RTOP1", "res035", dict(l=9.13), "VDD CTA VSS"),
    ("RTOP2", "res035", dict(l=9.13), "CTA CASG VSS"),
    ("RBOT1", "res035", dict(l=9.13), "CASG CBA VSS"),
    ("RBOT2", "res035", dict(l=9.13), "CBA MID VSS"),
    *repeat("CCG", "1234", "mim", dict(w=27.2, l=27.2), "CASG VSS"),

    # gain
    ("M3", "pfet", dict(w=700, l=0.15, nf=140), "OUT2 G2 VDD VDD"),
    *repeat("CC", "1234", "mim", dict(w=25, l=25), "OUT1 G2"),
    ("RSH", "res035", dict(l=9.1), "MID TAP VSS"),
    ("RFB", "res035", dict(l=39), "TAP G2 VSS"),
    ("CT", "mim", dict(w=12, l=12), "OUT2 VSS"),
    ("RT2", "res069", dict(l=19), "OUT2 MID VSS"),

    # trim bank
    ("CB0", "mim", dict(w=8.6, l=8.6), "OUT2 B0"),
    *repeat("CB1", "AB", "mim", dict(w=8.6, l=8.6), "OUT2 B1"),
    *repeat("CB2", "ABCD", "mim", dict(w=8.6, l=8.6), "OUT2 B2"),
    *repeat("CBD", "LR", "mim", dict(w=8.6, l=8.6), "VSS VSS"),
    ("MB0", "nfet", dict(w=72, l=0.15, nf=12), "B0 TRIM0 VSS VSS"),
    *repeat("MB1", "AB", "nfet", dict(w=72, l=0.15, nf=12), "B1 TRIM1 VSS VSS"),
    *repeat("MB2", "ABCD", "nfet", dict(w=72, l=0.15, nf=12), "B2 TRIM2 VSS VSS"),
    *repeat("MBD", "LR", "nfet", dict(w=12, l=0.15, nf=2), "VSS VSS VSS VSS"),
    ("RB0", "res035", dict(l=100), "VDD B0 VSS"),
    ("RB1", "res035", dict(l=100), "VDD B1 VSS"),
    ("RB2", "res035", dict(l=100), "VDD B2 VSS"),

    # range, stage 2 then stage 1 shunt
    *repeat("CR", "1234", "mim", dict(w=25, l=25), "OUT2 N1"),
    ("RBL", "res035", dict(l=100), "OUT2 N1 VDD"),
    *repeat("RR", "12", "res573", dict(l=1), "N1 N2 VDD"),
    ("MR", "pfet", dict(w=200, l=0.15, nf=40), "N2 GMODE VDD VDD"),
    *repeat("CS", "1234", "mim", dict(w=25, l=25), "OUT1 N3"),
    ("RBL1", "res035", dict(l=100), "OUT1 N3 VDD"),
    *repeat("RS", "12", "res573", dict(l=1), "N3 N4 VDD"),
    ("MR1", "pfet", dict(w=100, l=0.15, nf=20), "N4 GMODE VDD VDD"),

    # follower
    *repeat("CF", "12", "mim", dict(w=20, l=20), "OUT2 FG"),
    ("RFG", "res035", dict(l=50), "VDD FG VSS"),
    ("MF", "nfet", dict(w=100, l=0.15, nf=40), "VDD FG FS VSS"),
    ("MT", "nfet", dict(w=102.5, l=0.15, nf=41), "FS VB VSS VSS"),
    ("MTD", "nfet", dict(w=10, l=0.15, nf=4), "VSS VSS VSS VSS"),
    *repeat("CO", "1234", "mim", dict(w=30, l=30), "FS RFOUT"),

    # MID bypass and supply decoupling
    *repeat("CMID", range(12), "mim", dict(w=30, l=30), "MID VSS"),
    *repeat("CVM", range(12), "mim", dict(w=30, l=30), "VDD MID"),
    *repeat("RDD", range(13), "res573", dict(l=1.4), "VDD DD{name} VSS"),
    *repeat("MDD", range(13), "nfet", dict(w=20, l=10, nf=1), "VSS DD{name} VSS VSS"),
]

PORTS = "RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 FG MID".split()

# Nets that carry the signal. Each gets one stub for each device part, the track nearest its row
# and the trunk nearest the rows, because every femtofarad on them detunes a tank.
RF = "RFIN LGA GATE SRC X1 OUT1 G2 OUT2 FG FS RFOUT N1 N2 N3 N4 B0 B1 B2".split()

# The second stage and the follower have their trunks on the east side, the rest on the west,
# which keeps most signal tracks short.
EAST = "G2 OUT2 N1 N2 B0 B1 B2 TRIM0 TRIM1 TRIM2 FG FS RFOUT".split()


# FLOORPLAN
# Rows from the bottom up, each above its own channel of met2 tracks; items after "|" are aligned
# to the east edge. "M1/1" is the first part of M1 (the parts share its fingers, and a resistor in
# two parts is a hairpin), and ("nwell", [...]) is one VDD well. Tap strips stand at most 15 um
# from any diffusion (LU.2, LU.3), so long arrays are split by them.
BANK = [item for unit in ("2A", "1A", "2B", "0", "2C", "1B", "2D")
        for item in ("PTAP", f"MB{unit}", f"CB{unit}")]

ROWS = [
    ["PTAP", *[item for k in range(13) for item in (f"RDD{k}", f"MDD{k}", "PTAP")]],
    [f"CMID{k}" for k in range(8)],
    [*[f"CMID{k}" for k in range(8, 12)], *[f"CVM{k}" for k in range(4)]],
    [f"CVM{k}" for k in range(4, 12)],
    [*[f"CIN{k}" for k in "1234"], *[f"CVB{k}" for k in "1234"]],
    [*[f"CCG{k}" for k in "1234"], "|", *[f"CO{k}" for k in "1234"]],
    ["CT1", "CEX", *[f"CS{k}" for k in "1234"], "|", *[f"CC{k}" for k in "1234"]],
    ["PTAP", "M1D/1", "M1/1", "PTAP", "MB1", "PTAP", "M1/2", "M1D/2", "PTAP", "M2/1", "PTAP", "M2/2",
     "PTAP", "MA2/1", "MA", "MA2/2", "MSH", "PTAP", "|",
     "PTAP", "MTD/1", "MT/1", "PTAP", "MB2", "PTAP", "MT/2", "MTD/2", "PTAP", "MF", "PTAP"],
    [*[f"R1{k}" for k in "ABC"], "RISO", "RSH", "RREF", "RTOP1", "RBOT1", "RTOP2", "RBOT2",
     ("nwell", ["NTAP", "MR1", "NTAP", "RS1", "RS2", "RBL1/1", "RBL1/2",
                "NTAP", "MP2/1", "NTAP", "MP1", "NTAP", "MP2/2", "NTAP",
                "M3/1", "NTAP", "M3/2", "NTAP", "M3/3", "NTAP", "M3/4", "NTAP",
                "MR", "NTAP", "RR1", "RR2", "RBL/1", "RBL/2"]),
     "RT2", "RFB", "RFG/1", "RFG/2", "RB0/1", "RB0/2", "RB1/1", "RB1/2", "RB2/1", "RB2/2"],
    ["|", "PTAP", "MBDL", "CBDL", *BANK, "PTAP", "MBDR", "CBDR"],
    ["|", "CT", *[f"CF{k}" for k in "12"], *[f"CR{k}" for k in "1234"]],
]


# KIT LAYERS AND RULES
LAYER = {
    "nwell": (64, 20), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "boundary": (235, 4),
}
LABEL = (70, 5)  # ports sit on met3 trunks
CUTS = {"via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}  # size, spacing
LEVELS = ["m1", "via1", "m2", "via2", "m3", "via3", "m4"]
GENERATORS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "res035": "sky130_fd_pr__res_high_po_0p35",
    "res069": "sky130_fd_pr__res_high_po_0p69",
    "res573": "sky130_fd_pr__res_high_po_5p73",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}
GRID = 0.005

# wiring plan, um
PITCH = 1.3          # port stubs
STUB = 0.6
GAP = 0.8            # between slots
WELL_GAP = 3.0       # around an n-well group
WELL_MARGIN = 1.0
TRACK = {"VDD": 2.0, "VSS": 2.0, **{net: 0.5 for net in RF}}
TRACK_WIDTH = 0.8
TRACK_SPACE = 0.6
TRUNK = {"VDD": 4.0, "VSS": 4.0}
TRUNK_WIDTH = 1.0
TRUNK_SPACE = 1.2
ROW_SPACE = 2.0
MIM_DROP = 2.4       # top-plate tab below the bottom plate, clear of capm.11


def snap(value):
    return round(value / GRID) * GRID


# DRAWING
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def cuts(self, via, x0, y0, x1, y1, ex=0.1, ey=0.1):
        size, space = CUTS[via]
        counts = []
        for low, high, enclosure in ((x0, x1, ex), (y0, y1, ey)):
            span = high - low - 2 * enclosure
            count = int((span - size + 1e-6) // (size + space)) + 1
            if count < 1:
                raise ValueError(f"{via} does not fit in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
            counts.append(count)
        nx, ny = counts
        left = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(via, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        levels = LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]
        for layer in levels:
            if layer.startswith("via"):
                self.cuts(layer, x0, y0, x1, y1)
            else:
                self.box(layer, x0, y0, x1, y1)


# DEVICE BODIES FROM THE KIT'S GENERATORS
def run_magic(script, log):
    with open(log, "w") as out:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                       cwd=script.parent, stdout=out, stderr=subprocess.STDOUT, check=True,
                       stdin=subprocess.DEVNULL)


def body_key(kind, sizes, nf_part, parts):
    if kind in ("nfet", "nlvt", "pfet"):
        return (kind, snap(sizes["w"] / sizes["nf"]), sizes["l"], nf_part)
    if kind == "mim":
        return (kind, sizes["w"], sizes["l"])
    return (kind, snap(sizes["l"] / parts))


def body_params(key):
    kind = key[0]
    if kind in ("nfet", "nlvt", "pfet"):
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


def generate_taps(heights):
    # The kit has no tap generator, so Magic paints the strips and writes their contacts itself.
    script = BUILD / "taps.tcl"
    lines = [
        "proc strip {name diff contact height} {",
        "  cellname create $name",
        "  load $name",
        "  box 0 0 0.7um ${height}um",
        "  paint $diff",
        "  paint li",
        "  paint m1",
        "  box 0.12um 0.12um 0.58um [expr {$height - 0.12}]um",
        "  paint $contact",
        "  paint mcon",
        "  if {$diff eq \"nsubdiff\"} {",
        "    box -0.4um -0.4um 1.1um [expr {$height + 0.4}]um",
        "    paint nwell",
        "  }",
        "  gds write $name.gds",
        "}",
    ]
    for kind, height in sorted(heights):
        diff, contact = ("psubdiff", "psc") if kind == "PTAP" else ("nsubdiff", "nsc")
        lines.append(f"strip {tap_name(kind, height)} {diff} {contact} {height}")
    lines.append("quit -noprompt")
    script.write_text("\n".join(lines) + "\n")
    run_magic(script, BUILD / "taps.log")
    taps = {}
    for kind, height in heights:
        name = tap_name(kind, height)
        (cell,) = [c for c in gdstk.read_gds(str(BUILD / f"{name}.gds")).cells if c.name == name]
        taps[(kind, height)] = cell
    return taps


def tap_name(kind, height):
    return f"notalo_{kind.lower()}_{round(height * 1000)}"


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    boxes = []
    for polygon in cell.get_polygons():
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return boxes


def extent(cell):
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons()
             if (polygon.layer, polygon.datatype) != LAYER["boundary"]]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# PLACEMENT
MOS = ("nfet", "nlvt", "pfet")
TABLE = {name: (kind, sizes, nets.split()) for name, kind, sizes, nets in DEVICES}


class Row(list):
    split = 0  # items from here on are aligned to the east edge


class Item:
    def __init__(self, label, well):
        self.label = label
        self.well = well
        if label in ("PTAP", "NTAP"):
            self.kind = "tap"
            self.nets = ["VSS" if label == "PTAP" else "VDD"]
            return
        self.device, _, part = label.partition("/")
        self.kind, self.sizes, self.nets = TABLE[self.device]
        self.part = int(part) if part else 1

    def nets_used(self):
        return self.nets[:3] if self.kind in MOS else self.nets[:2]


def read_rows():
    rows = []
    for row in ROWS:
        items = Row()
        items.split = len(row)
        for entry in row:
            if entry == "|":
                items.split = len(items)
            elif isinstance(entry, tuple):
                items += [Item(label, True) for label in entry[1]]
            else:
                items.append(Item(entry, False))
        rows.append(items)

    # every device drawn once, on the body its well gives it
    parts = {}
    for items in rows:
        for item in items:
            if item.kind == "tap":
                continue
            parts.setdefault(item.device, []).append(item)
            body = item.nets[3] if item.kind in MOS else item.nets[2] if item.kind != "mim" else None
            if body and body != ("VDD" if item.well else "VSS"):
                where = "in" if item.well else "outside"
                raise SystemExit(f"{item.label}: body on {body}, drawn {where} the n-well")
    missing = set(TABLE) - set(parts)
    if missing:
        raise SystemExit(f"not placed: {' '.join(sorted(missing))}")

    # split each MOS over its parts
    for device, items in parts.items():
        numbers = sorted(item.part for item in items)
        if numbers != list(range(1, len(items) + 1)):
            raise SystemExit(f"{device}: parts {numbers}")
        for item in items:
            if item.kind in MOS:
                fingers, extra = divmod(item.sizes["nf"], len(items))
                item.nf = fingers + (1 if item.part <= extra else 0)
                if item.nf < 1:
                    raise SystemExit(f"{device}: more parts than fingers")
            elif item.kind != "mim" and len(items) > 1:
                # a resistor in two halves is a hairpin, its tops joined, so both ends come down
                if len(items) != 2:
                    raise SystemExit(f"{device}: a resistor is drawn whole or in two halves")
                item.hairpin = True
            item.key = body_key(item.kind, item.sizes, getattr(item, "nf", 1), len(items))
    return rows


def slot_width(item):
    x0, _, x1, _ = item.box
    width = x1 - x0
    if item.kind in MOS:
        return max(width + 1.2, 3 * PITCH)
    if item.kind == "mim":
        return width + 0.8
    if item.kind == "tap":
        return 1.3
    if getattr(item, "hairpin", False):
        return width + 1.2
    return width + 1.2 + resistor_stub(item)


def resistor_stub(item):
    return 1.0 if item.key[0] == "res573" else STUB


def reach(item):
    if item.kind == "mim":
        return MIM_DROP + 0.2
    return 0.6 if item.kind in MOS else 0.2


# DEVICE WIRING
# Each routine draws a body's local wiring and returns its ports as (net, x, top, width):
# a met3 stub of that width runs from top down to the net's track in the channel below.
def wire_mos(canvas, item, x0, x1, dx, dy):
    wf = item.key[1]
    metal = [(a + dx, b + dy, c + dx, d + dy) for a, b, c, d in shapes(item.cell, "m1")]
    strips = sorted((m for m in metal if m[3] - m[1] > 0.9 * wf), key=lambda m: m[0])
    pads = [m for m in metal if m[3] - m[1] <= 0.9 * wf]
    top = [m[1] - dy for m in pads if m[1] > dy]
    bottom = [dy - m[3] for m in pads if m[3] < dy]
    pad = min(top + bottom)
    rail = max(0.32, min(1.0, wf / 2 - 0.5))
    source_y, drain_y = dy - wf / 4, dy + wf / 4
    drain, gate, source = item.nets[:3]

    # source and drain strips up to met2 rails
    for index, (a, _, c, _) in enumerate(strips):
        y = source_y if index % 2 == 0 else drain_y
        xc = (a + c) / 2
        canvas.box("m1", xc - 0.135, y - rail / 2, xc + 0.135, y + rail / 2)
        canvas.cuts("via1", xc - 0.135, y - rail / 2, xc + 0.135, y + rail / 2, ex=0.06, ey=0.085)
    for y in (source_y, drain_y):
        canvas.box("m2", x0 + 0.2, y - rail / 2, x1 - 0.2, y + rail / 2)

    # gate rails above and below, tied at both ends
    low, high = dy - pad - 0.5, dy + pad + 0.5
    canvas.box("m1", x0 + 0.1, dy + pad, x1 - 0.1, high)
    canvas.box("m1", x0 + 0.1, low, x1 - 0.1, dy - pad)
    canvas.box("m1", x0 + 0.1, low, x0 + 0.5, high)
    canvas.box("m1", x1 - 0.5, low, x1 - 0.1, high)

    count = int((x1 - x0) / PITCH + 1e-6)
    start = (x0 + x1) / 2 - (count - 1) * PITCH / 2
    slots = [("s", "d", "g")[k % 3] for k in range(count)]
    for terminal, net in (("s", source), ("d", drain), ("g", gate)):
        if net in RF:
            keep = min((k for k in range(count) if slots[k] == terminal),
                       key=lambda k: abs(k - (count - 1) / 2))
            slots = [t if t != terminal or k == keep else None for k, t in enumerate(slots)]
    ports = []
    for k, terminal in enumerate(slots):
        x = start + k * PITCH
        if terminal == "g":
            canvas.stack("m1", "m3", x - STUB / 2, low, x + STUB / 2, low + 0.5)
            ports.append((gate, x, low + 0.5))
        elif terminal:
            y = source_y if terminal == "s" else drain_y
            canvas.cuts("via2", x - STUB / 2, y - rail / 2, x + STUB / 2, y + rail / 2, ey=0.06)
            canvas.box("m3", x - STUB / 2, y - rail / 2, x + STUB / 2, y + rail / 2 + 0.1)
            ports.append((source if terminal == "s" else drain, x, y + rail / 2 + 0.1))
    return [(net, x, top, STUB) for net, x, top in ports]


def wire_res(canvas, item, x0, x1, dx, dy):
    metal = sorted(((a + dx, b + dy, c + dx, d + dy) for a, b, c, d in shapes(item.cell, "m1")),
                   key=lambda m: m[1])
    lower, upper = metal[0], metal[-1]
    first, second = item.nets[:2]
    xc = (lower[0] + lower[2]) / 2
    half = max(0.25, (lower[2] - lower[0]) / 2)
    if getattr(item, "hairpin", False):
        canvas.stack("m1", "m3", xc - half, lower[1], xc + half, lower[3])
        canvas.stack("m1", "m2", xc - half, upper[1], xc + half, upper[3])
        item.joint = (xc, upper[1], upper[3])
        return [(first if item.part == 1 else second, xc, lower[3], 2 * half)]
    if first in RF and second not in RF:
        first, second = second, first  # the long stub beside the body goes to the quiet net
    stub = resistor_stub(item)

    # lower terminal straight down
    canvas.stack("m1", "m3", xc - half, lower[1], xc + half, lower[3])
    ports = [(second, xc, lower[3], 2 * half)]

    # upper terminal on met2 to a stub beside the body
    side = x1 - stub / 2
    canvas.stack("m1", "m2", xc - half, upper[1], xc + half, upper[3])
    canvas.box("m2", xc, upper[1], side + stub / 2, upper[1] + 0.6)
    canvas.stack("m2", "m3", side - stub / 2, upper[1], side + stub / 2, upper[1] + 0.6)
    ports.append((first, side, upper[1] + 0.6, stub))
    return ports


def wire_mim(canvas, item, x0, x1, dx, dy):
    (plate,) = [(a + dx, b + dy, c + dx, d + dy) for a, b, c, d in shapes(item.cell, "m3")]
    upper = max(((a + dx, b + dy, c + dx, d + dy) for a, b, c, d in shapes(item.cell, "m4")),
                key=lambda m: (m[2] - m[0]) * (m[3] - m[1]))
    top, bottom = item.nets[:2]
    wide = 2.0 if item.sizes["w"] >= 15 else STUB
    low_stub = STUB if bottom in RF else wide
    high_stub = STUB if top in RF else wide

    # bottom plate: its own met3 runs down
    left = plate[0] + 1.0 + low_stub / 2
    ports = [(bottom, left, plate[1] + 0.5, low_stub)]

    # top plate: a met4 tab below the bottom plate, then met3
    right = upper[2] - 1.0 - high_stub / 2
    if right - left < (low_stub + high_stub) / 2 + 0.6:
        raise SystemExit(f"{item.label}: plate too small for its two stubs")
    drop = plate[1] - MIM_DROP
    canvas.box("m4", right - high_stub / 2, drop, right + high_stub / 2, upper[1] + 0.5)
    canvas.stack("m3", "m4", right - high_stub / 2, drop, right + high_stub / 2, drop + 1.0)
    ports.append((top, right, drop + 1.0, high_stub))
    return ports


def wire_tap(canvas, item, x0, x1, dx, dy):
    xc = dx + 0.35
    canvas.stack("m1", "m3", xc - STUB / 2, dy + 0.2, xc + STUB / 2, dy + 0.8)
    return [(item.nets[0], xc, dy + 0.8, STUB)]


WIRING = {"nfet": wire_mos, "nlvt": wire_mos, "pfet": wire_mos, "res035": wire_res,
          "res069": wire_res, "res573": wire_res, "mim": wire_mim, "tap": wire_tap}


# ROWS, CHANNELS AND SPINE
def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    rows = read_rows()

    bodies = generate_bodies({item.key for items in rows for item in items if item.kind != "tap"})
    heights = set()
    for items in rows:
        for item in items:
            if item.kind != "tap":
                item.cell = bodies[item.key]
                item.box = extent(item.cell)
        tallest = max(item.box[3] - item.box[1] for item in items if item.kind != "tap")
        for item in items:
            if item.kind == "tap":
                item.key = (item.label, round(tallest + 0.005, 2))
                heights.add(item.key)
    taps = generate_taps(heights)
    for items in rows:
        for item in items:
            if item.kind == "tap":
                item.cell = taps[item.key]
                item.box = (0.0, 0.0, 0.7, item.key[1])

    # slots and widths, so that the east part of a row can be aligned
    for items in rows:
        items.widths, inside = [0.0, 0.0], False
        for index, item in enumerate(items):
            side = int(index >= items.split)
            if item.well != inside:
                items.widths[side] += WELL_GAP
                inside = item.well
            item.slot = slot_width(item)
            items.widths[side] += item.slot + GAP

    # nets that leave their row, and every port, get a trunk in a spine, signal trunks nearest the rows
    row_nets = []
    for items in rows:
        nets = []
        for item in items:
            nets += [net for net in item.nets_used() if net not in nets]
        row_nets.append(nets)
    order = PORTS + [net for nets in row_nets for net in nets if net not in PORTS]
    order = sorted(dict.fromkeys(order), key=lambda net: net in RF)
    shared = [net for net in order if net in PORTS or sum(net in nets for nets in row_nets) > 1]
    trunks, x = {}, 0.0
    for net in shared:
        if net not in EAST:
            width = TRUNK.get(net, TRUNK_WIDTH)
            trunks[net] = (x, x + width)
            x += width + TRUNK_SPACE
    row_left = snap(x + 3.0)
    row_right = snap(row_left + max(sum(items.widths) for items in rows))
    x = row_right + 3.0
    for net in reversed(shared):
        if net in EAST:
            width = TRUNK.get(net, TRUNK_WIDTH)
            trunks[net] = (x, x + width)
            x += width + TRUNK_SPACE

    library = gdstk.Library("notalo_core")
    top = library.new_cell("notalo_core")
    canvas = Canvas(top)
    spans = {net: [] for net in trunks}
    placement = []
    y = 0.0
    for items, nets in zip(rows, row_nets):
        nets.sort(key=lambda net: (net in RF, -order.index(net) if net in RF else order.index(net)))
        tracks = {}
        for net in nets:
            width = TRACK.get(net, TRACK_WIDTH)
            tracks[net] = (snap(y), snap(y + width))
            y += width + TRACK_SPACE
        base = snap(y + 1.0 + max(reach(item) for item in items))

        # bodies left to right, each in a slot as wide as its body or its ports need
        x, inside, ports, wells, row_top = row_left, False, [], [], base
        for index, item in enumerate(items):
            if index == items.split:
                x = row_right - items.widths[1]
            if item.well != inside:
                x += WELL_GAP
                inside = item.well
            width = item.slot
            bx0, by0, bx1, by1 = item.box
            if item.kind in ("res035", "res069", "res573"):
                dx = x + 0.6 - bx0
            else:
                dx = x + (width - (bx1 - bx0)) / 2 - bx0
            dx, dy = snap(dx), snap(base - by0)
            top.add(gdstk.Reference(item.cell, (dx, dy)))
            placement.append(f"{item.label} {item.cell.name} {dx:.3f} {dy:.3f}")
            ports += WIRING[item.kind](canvas, item, snap(x), snap(x + width), dx, dy)
            if item.well:
                if index == 0 or not items[index - 1].well:
                    wells.append([])
                wells[-1].append((dx + bx0, dy + by0, dx + bx1, dy + by1))
            row_top = max(row_top, dy + by1)
            x += width + GAP
        for item in items:
            if getattr(item, "hairpin", False) and item.part == 1:
                (other,) = [i for i in items if i is not item and getattr(i, "device", None) == item.device]
                canvas.box("m2", item.joint[0], item.joint[1], other.joint[0], item.joint[2])
        for well in wells:
            canvas.box("nwell", min(w[0] for w in well) - WELL_MARGIN,
                       min(w[1] for w in well) - WELL_MARGIN,
                       max(w[2] for w in well) + WELL_MARGIN,
                       max(w[3] for w in well) + WELL_MARGIN)
            row_top = max(row_top, max(w[3] for w in well) + WELL_MARGIN)

        # stubs down to the tracks, tracks out to the trunks
        ports.sort(key=lambda port: port[1])
        for (net, px, _, width), (other, qx, _, other_width) in zip(ports, ports[1:]):
            if net != other and qx - px < (width + other_width) / 2 + 0.3:
                raise SystemExit(f"stubs of {net} and {other} collide at x = {px:.2f}")
        ends = {net: [] for net in nets}
        for net, px, ptop, width in ports:
            low, high = tracks[net]
            canvas.box("m3", px - width / 2, low, px + width / 2, ptop)
            canvas.cuts("via2", px - width / 2, low, px + width / 2, high)
            ends[net] += [px - width / 2, px + width / 2]
        for net in nets:
            low, high = tracks[net]
            left, right = min(ends[net]), max(ends[net])
            if net in trunks:
                left, right = min(left, trunks[net][0]), max(right, trunks[net][1])
            canvas.box("m2", left, low, right, high)
            placement.append(f"track {net} {left:.1f} {right:.1f} {low:.1f}")
            if net in trunks:
                canvas.cuts("via2", trunks[net][0], low, trunks[net][1], high)
                spans[net].append((low, high))
        y = row_top + 0.6 + ROW_SPACE

    for net, (left, right) in trunks.items():
        low = min(span[0] for span in spans[net])
        high = max(span[1] for span in spans[net])
        canvas.box("m3", left, low, right, high)
        if net in PORTS:
            top.add(gdstk.Label(net, (snap((left + right) / 2), snap((low + high) / 2)),
                                layer=LABEL[0], texttype=LABEL[1]))

    for cell in top.dependencies(True):
        library.add(cell)
    library.write_gds(str(BUILD / "notalo_core.gds"))
    (BUILD / "placement.txt").write_text("\n".join(placement) + "\n")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"notalo_core: {len(DEVICES)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())

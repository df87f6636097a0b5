# rg_core layout
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "pcell"
OUT = ROOT / "build" / "gds" / "rg_core.gds"

ACTIV, GATPOLY, CONT, M1, M2, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0)
VIA1, VIA2, M3, NWELL, TGO = (19, 0), (29, 0), (30, 0), (31, 0), (44, 0)
VIA3, M4, VIA4, M5, TOPVIA1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
TOPVIA2, TM2 = (133, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5]
CUTS = [VIA1, VIA2, VIA3, VIA4]

UNIT = 12.855
PITCH = 18.0
INSET = 5.0
STUB, TRACK, RISER = 0.3, 0.4, 0.6

library = gdstk.Library("rg_core")
top = library.new_cell("rg_core")
shapes = []
labels = []
cells = {}


# PCells

def pcell(device, **params):
    """One kit PCell, drawn alone by KLayout and read back as a cell."""
    text = ";".join(f"{key}={value}" for key, value in params.items())
    name = device + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in cells:
        return cells[name]
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-rd", f"device={device}", "-rd", f"params_text={text}", "-rd", f"name={name}",
                        "-rd", f"out={path}", "-r", str(ROOT / "layout" / "pcell.py")], check=True, env=environment,
                       stdout=subprocess.DEVNULL)
        print(f"pcell {name}")
    cell = gdstk.read_gds(str(path)).cells[0]
    library.add(cell)
    cells[name] = cell
    return cell


def snap(value):
    return round(value / 0.005) * 0.005


def place(cell, x, y, rotation=0):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation))


# Shapes

def box(layer, x0, y0, x1, y1, net=None):
    shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


def hwire(layer, x0, x1, y, width, net=None):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2, net)


def vwire(layer, x, y0, y1, width, net=None):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2, net)


def cut(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high, net=None, pad=0.4):
    """Stack of vias from metal index low to high (0 is Metal1)."""
    for level in range(low, high + 1):
        box(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2, net)
    for level in range(low, high):
        cut(CUTS[level], x, y)


def topvia(x, y, net=None):
    box(M5, x - 0.35, y - 0.35, x + 0.35, y + 0.35, net)
    cut(TOPVIA1, x, y, 0.42)
    box(TM1, x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)


def label(layer, text, x, y):
    labels.append((layer, text, x, y))


# Routing by tracks and risers

tracks = []   # [net, y, x0, x1, zone]
risers = []   # [net, x, y0, y1, zones]


def track(net, y, x, zone):
    for item in tracks:
        if item[0] == net and abs(item[1] - y) < 1e-6 and item[4] == zone:
            item[2], item[3] = min(item[2], x), max(item[3], x)
            return
    tracks.append([net, y, x, x, zone])


def riser(net, x, y0, y1, *zones):
    risers.append([net, x, min(y0, y1), max(y0, y1), zones])


def stub(net, x, y, target, zone):
    """Metal2 from a Via1 at (x, y) to the Metal3 track of net at height target."""
    vwire(M2, x, y, target, STUB, net)
    cut(VIA1, x, y)
    cut(VIA2, x, target)
    track(net, target, x, zone)


def finish_routing():
    """Join every riser to the tracks of its net and zones that it crosses, and draw both."""
    for net, x, y0, y1, zones in risers:
        for item in tracks:
            if item[0] == net and item[4] in zones and y0 - 1e-6 <= item[1] <= y1 + 1e-6:
                item[2], item[3] = min(item[2], x), max(item[3], x)
                cut(VIA3, x, item[1])
        vwire(M4, x, y0, y1, RISER, net)
    for net, y, x0, x1, zone in tracks:
        hwire(M3, x0, x1, y, TRACK, net)


# Transistor rows

class Row:
    """Kit MOS PCells in a row, gates below, sources and drains above, taps on both sides."""

    def __init__(self, kind, x, y, well=None, zone=""):
        self.kind, self.x, self.y, self.well, self.zone = kind, x, y, well, zone
        self.pieces, self.cursor = [], x

    def add(self, drain, gate, source, w, l, ng):
        self.pieces.append((drain, gate, source, w, l, ng, self.cursor))
        self.cursor += ng * (l + 0.38) + 0.30 + 1.2

    def build(self, above, below):
        """above and below list the nets of the tracks, nearest first."""
        height = max(w / ng for _, _, _, w, _, ng, _ in self.pieces)
        y, x0, x1 = self.y, self.x, self.cursor - 1.2
        self.above = {net: y + height + 3.2 + n for n, net in enumerate(above)}
        self.below = {net: y - 3.4 - n for n, net in enumerate(below)}
        self.bottom = y - 3.4 - len(below) + 0.5
        self.top = y + height + 3.2 + len(above) - 0.5
        self.left, self.right = x0 - 2.0, x1 + 1.0
        device = "pmosHV" if self.kind == "p" else "nmosHV"
        for drain, gate, source, w, l, ng, px in self.pieces:
            finger = w / ng
            pitch = l + 0.38
            cell = pcell(device, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
            place(cell, px, y)
            strips = [px + 0.15 + n * pitch for n in range(ng + 1)]
            gates = [px + 0.34 + l / 2 + n * pitch for n in range(ng)]

            # gate bar with one contact per finger
            box(GATPOLY, px + 0.34, y - 0.60, px + 0.34 + l + (ng - 1) * pitch, y - 0.10)
            for gx in gates:
                cut(CONT, gx, y - 0.41, 0.16)
            box(M1, gates[0] - 0.2, y - 0.56, gates[-1] + 0.2, y - 0.27, gate)
            stub(gate, gates[ng // 2], y - 0.415, self.below[gate], self.zone)

            # sources joined by Metal1 above the active area
            for sx in strips[0::2]:
                box(M1, sx - 0.08, y + finger - 0.1, sx + 0.08, y + finger + 0.55, source)
            box(M1, strips[0] - 0.13, y + finger + 0.25, strips[-1 if ng % 2 == 0 else -2] + 0.13, y + finger + 0.55, source)
            stub(source, strips[0], y + finger + 0.40, self.above[source], self.zone)

            # drains joined by Metal2 across the fingers
            middle = y + finger / 2
            for dx in strips[1::2]:
                box(M1, dx - 0.13, middle - 0.2, dx + 0.13, middle + 0.2, drain)
                cut(VIA1, dx, middle)
            hwire(M2, strips[1], strips[1::2][-1], middle, STUB, drain)
            vwire(M2, strips[1], middle, self.above[drain], STUB, drain)
            cut(VIA2, strips[1], self.above[drain])
            track(drain, self.above[drain], strips[1], self.zone)

        # taps, implants and wells
        tie = self.well or "vssa"
        length = round(self.right - self.left, 2)
        tap = pcell("ntap1" if self.kind == "p" else "ptap1", w="1u", l=f"{length:g}u")
        for tap_y, target in ((y + height + 1.2, self.above), (y - 2.4, self.below)):
            place(tap, self.right, tap_y, rotation=1.5707963267948966)
            stub(tie, self.left + 0.8, tap_y + 0.5, target[tie], self.zone)
        box(TGO, x0 - 0.6, y - 0.9, x1 + 0.6, y + height + 0.8)
        if self.kind == "p":
            box(PSD, x0 - 0.4, y - 0.9, x1 + 0.4, y + height + 0.75)
            box(NWELL, self.left - 0.62, y - 2.4 - 0.62, self.right + 0.62, y + height + 2.2 + 0.62)


def stack_rows(rows, y):
    """Build rows upwards from y; each entry is (row, above, below)."""
    for row, above, below in rows:
        row.y = y + 3.4 + len(below)
        row.build(above, below)
        y = row.top + 1.2
    return y


# Op-amp

def ota(prefix, x, y, nets, ntail, nout, switches):
    """Two-stage Miller op-amp of rg_ota above its switch row; returns the rows."""
    inp, inn, out, ib = nets
    d1, d2, tail = prefix + "d1", prefix + "d2", prefix + "tail"
    second_n = -(-nout // 8)
    second_p = 4 * -(-nout // 16)

    # switch row
    switch_row, above, below = switches

    # mirror and second stage
    nmos = Row("n", x, 0, zone=prefix)
    half = second_n // 2
    nmos.add(out, d2, "vssa", nout * half / second_n, 2, half)
    for letter in "ABBA":
        nmos.add(d1 if letter == "A" else d2, d1, "vssa", ntail * 0.25, 2, 1)
    nmos.add(out, d2, "vssa", nout * (second_n - half) / second_n, 2, second_n - half)

    # input pair
    pair = Row("p", x, 0, well=tail, zone=prefix)
    for letter in "ABBAABBA":
        if letter == "A":
            pair.add(d1, inn, tail, ntail * 1.9 / 4, 1, 1)
        else:
            pair.add(d2, inp, tail, ntail * 1.9 / 4, 1, 1)

    # tail, bias diode and second-stage source, in two rows around the diode
    mirrors = []
    for with_diode in (True, False):
        row = Row("p", x, 0, well="vdda", zone=prefix)
        row.add(out, ib, "vdda", nout // 2, 2, second_p // 4)
        row.add(tail, ib, "vdda", ntail // 2, 2, 1)
        if with_diode:
            row.add(ib, ib, "vdda", 2, 2, 1)
        row.add(tail, ib, "vdda", ntail // 2, 2, 1)
        row.add(out, ib, "vdda", nout // 2, 2, second_p // 4)
        mirrors.append(row)

    top_y = stack_rows([
        (switch_row, above, below),
        (nmos, ["vssa", d1, d2, out], ["vssa", d1, d2]),
        (pair, [tail, d1, d2], [tail, inn, inp]),
        (mirrors[0], ["vdda", tail, ib, out], ["vdda", ib]),
        (mirrors[1], ["vdda", tail, out], ["vdda", ib]),
    ], y)
    return [switch_row, nmos, pair, *mirrors], top_y


def miller(prefix, x, y, cc, rz, out, d2):
    """Miller capacitor with its nulling resistor; the resistor runs up the left side."""
    side = snap((cc / 1.5e-3) ** 0.5 * 1e6)
    cap = pcell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    place(cap, x, y)
    length = snap(max(rz - 70, 260) / 260)
    resistor = pcell("rppd", w="1u", l=f"{length:.3f}u")
    rx = x - 6.0
    place(resistor, rx, y)
    cz = prefix + "cz"

    # resistor ends: bottom to the plate on Metal5, top up to Metal4 for d2
    via(rx + 0.5, y - 0.28, 0, 4, cz)
    hwire(M5, rx + 0.5, x, y - 0.28, 1.0, cz)
    top_end = y + length + 0.28
    via(rx + 0.5, top_end, 0, 3, d2)

    # top plate to the output through an island beside the plate
    island_x, island_y = snap(x + side / 2), y + side + 2.2
    box(TM1, island_x - 0.82, y + side - 1.0, island_x + 0.82, island_y + 0.82, out)
    topvia(island_x, island_y, out)
    via(island_x, island_y, 3, 4, out, pad=0.6)
    return island_x, island_y, rx + 0.5, top_end


# Capacitor array

MAP = [
    ["Coff", "Cf1", "Cr", "Coff", "Cf1", "Coff", "Cf1", "Coff"],
    ["Cs2"] * 8,
    ["Cf1", "Coff", "Cf1", "Coff", "Cr", "Cf1", "Coff", "Cf1"],
    ["Coff", "Cf1", "Coff", "Cr", "Coff", "Cf1", "Coff", "Cf1"],
    ["D", "D", "Cf2", "Cf2", "Cf2", "Cf2", "D", "D"],
]
MAP += [list(reversed(column)) for column in reversed(MAP[:4])]
PLATES = {"Cr": ("sense", "pr"), "Coff": ("sense", "po"), "Cf1": ("sense", "v1"), "Cs2": ("c2b", "v1"),
          "Cf2": ("s2", "vhold"), "D": ("vssa", "vssa")}
OFFSETS = {"pr": -5.0, "po": 5.0, "v1": -3.0, "c2b": 4.5, "vhold": -5.5, "s2": 5.5}
COLUMNS, ROWS = 11, 10


def centre(i, j):
    return i * PITCH + PITCH / 2, j * PITCH + PITCH / 2


def holds(i, j):
    if 1 <= i <= 9 and 1 <= j <= 8:
        return MAP[i - 1][j - 1]
    return "D"


def gap_bridge(layer, i, j, di, dj, width, net):
    """Join unit (i, j) to its neighbour (i + di, j + dj) across the gap."""
    x, y = centre(i, j)
    reach = snap(UNIT / 2 - INSET - 0.5) if layer == TM1 else 5.0
    if di:
        box(layer, x + reach, y - width / 2, x + PITCH - reach, y + width / 2, net)
    else:
        box(layer, x - width / 2, y + reach, x + width / 2, y + PITCH - reach, net)


def unit_cell():
    """A cap_cmim unit whose TopMetal1 pad keeps away from the bottom plate's edge."""
    cell = library.new_cell("rg_mim_unit")
    cell.add(gdstk.rectangle((0, 0), (UNIT, UNIT), layer=36, datatype=0))
    cell.add(gdstk.rectangle((-0.6, -0.6), (UNIT + 0.6, UNIT + 0.6), layer=67, datatype=0))
    cell.add(gdstk.rectangle((INSET, INSET), (UNIT - INSET, UNIT - INSET), layer=126, datatype=0))
    span = UNIT - 2 * INSET - 0.84
    count = int((span - 0.42) // 1.26) + 1
    start = snap((UNIT - (count - 1) * 1.26 - 0.42) / 2)
    for a in range(count):
        for b in range(count):
            x, y = start + a * 1.26, start + b * 1.26
            cell.add(gdstk.rectangle((x, y), (x + 0.42, y + 0.42), layer=129, datatype=0))
    return cell


def array():
    """Place the units and wire their plates; returns {net: [(x, lowest, highest)]} of the Metal4 tracks."""
    unit = unit_cell()
    spread = snap((PITCH - UNIT) / 2)
    columns = {}
    for i in range(COLUMNS):
        for j in range(ROWS):
            place(unit, i * PITCH + spread, j * PITCH + spread)
            x, y = centre(i, j)
            name = holds(i, j)
            top_net, bottom_net = PLATES[name]
            if bottom_net != "vssa":
                tx = x + OFFSETS[bottom_net]
                via(tx, y, 3, 4, bottom_net, pad=0.6)
                columns.setdefault((bottom_net, tx), []).append(y)

    # ring of dummies, joined on Metal5 and tied outwards
    ring = [(i, 0) for i in range(COLUMNS)] + [(COLUMNS - 1, j) for j in range(1, ROWS)]
    ring += [(i, ROWS - 1) for i in range(COLUMNS - 2, -1, -1)] + [(0, j) for j in range(ROWS - 2, 0, -1)]
    for (i, j), (k, m) in zip(ring, ring[1:] + ring[:1]):
        first, second = min((i, j), (k, m)), max((i, j), (k, m))
        gap_bridge(M5, *first, second[0] - first[0], second[1] - first[1], 2.0, "vssa")
    for i, j in ring:
        x, y = centre(i, j)
        if j == 0:
            tie = (x, y - PITCH / 2)
        elif j == ROWS - 1:
            tie = (x, y + PITCH / 2)
        elif i == 0:
            tie = (x - PITCH / 2, y)
        else:
            tie = (x + PITCH / 2, y)
        box(M5, min(x, tie[0]) - 1.0, min(y, tie[1]) - 1.0, max(x, tie[0]) + 1.0, max(y, tie[1]) + 1.0, "vssa")
        box(TM1, min(x, tie[0]) - 0.82, min(y, tie[1]) - 0.82, max(x, tie[0]) + 0.82, max(y, tie[1]) + 0.82, "vssa")
        topvia(*tie, "vssa")

    # inner dummies of the centre column, tied in the gaps
    for j in (0, 1, 7):
        gap_bridge(M5, 5, j, 0, 1, 2.0, "vssa")
        gap_bridge(TM1, 5, j, 0, 1, 1.64, "vssa")
        x, y = centre(5, j)
        if j != 0:
            topvia(x, y + PITCH / 2, "vssa")
    gap_bridge(M5, 5, 8, 0, 1, 2.0, "vssa")

    # Branch every SENSE unit on TopMetal2 to a trunk over the next Cs2 or centre column. A Cr or
    # Coff plate edge is then crossed once, which keeps the drives' fringe into SENSE low.
    strap_y = centre(0, 9)[1]
    sense_x, drop_y = 4 * PITCH, strap_y + 4.0
    for i, trunk in ((1, 2), (3, 2), (4, 5), (6, 5), (7, 8), (9, 8)):
        for j in range(1, 9):
            x, y = centre(i, j)
            cut(TOPVIA2, x, y, 0.9)
            box(TM2, x - 1.0, y - 1.0, x + 1.0, y + 1.0, "sense")
            box(TM2, x, y - 1.0, centre(trunk, j)[0], y + 1.0, "sense")
    for trunk in (2, 5, 8):
        x = centre(trunk, 0)[0]
        box(TM2, x - 1.0, centre(trunk, 1)[1] - 1.0, x + 1.0, strap_y + 1.0, "sense")
    box(TM2, centre(2, 0)[0] - 1.0, strap_y - 1.0, centre(8, 0)[0] + 1.0, strap_y + 1.0, "sense")
    box(TM2, sense_x - 1.0, strap_y, sense_x + 1.0, drop_y + 1.0, "sense")
    topvia(sense_x, drop_y, "sense")
    box(TM1, sense_x - 0.95, drop_y - 0.95, sense_x + 0.95, drop_y + 0.95, "sense")
    cut(TOPVIA2, sense_x, drop_y, 0.9)
    via(sense_x, drop_y, 3, 4, "sense", pad=0.6)
    label(TM1, "sense", sense_x, drop_y)

    # Cs2 top plates: columns dropped to Metal4 under the top ring, clear of the v1 plates
    for i in (2, 8):
        for j in range(1, 8):
            gap_bridge(TM1, i, j, 0, 1, 1.64, "c2b")
        x, y = centre(i, 8)
        tx, ty = x + OFFSETS["c2b"], 9 * PITCH
        box(TM1, tx - 0.82, y - 0.82, tx + 0.82, ty + 0.82, "c2b")
        box(TM1, x, y - 0.82, tx + 0.82, y + 0.82, "c2b")
        topvia(tx, ty, "c2b")
        via(tx, ty, 3, 4, "c2b", pad=0.6)
        columns.setdefault(("c2b", tx), []).append(ty)

    # Cf2 top plates: dropped to Metal4 above their top unit
    for j in range(3, 6):
        gap_bridge(TM1, 5, j, 0, 1, 1.64, "s2")
    x, y = centre(5, 6)
    tx = x + OFFSETS["s2"]
    box(TM1, tx - 0.82, y - 0.82, tx + 0.82, 7 * PITCH + 0.82, "s2")
    box(TM1, x, y - 0.82, tx + 0.82, y + 0.82, "s2")
    topvia(tx, 7 * PITCH, "s2")
    via(tx, 7 * PITCH, 3, 4, "s2", pad=0.6)
    columns.setdefault(("s2", tx), []).append(7 * PITCH)
    return columns, sense_x, drop_y


def check():
    """Spacing between shapes of different nets on the routing layers, before the kit deck runs."""
    found = 0
    for layer, space in ((M1, 0.18), (M2, 0.21), (M3, 0.21), (M4, 0.21), (M5, 0.21), (TM1, 1.64), (TM2, 2.0)):
        items = sorted((s for s in shapes if s[0] == layer and s[5]), key=lambda s: s[1])
        for n, a in enumerate(items):
            for b in items[n + 1:]:
                if b[1] > a[3] + space:
                    break
                if a[5] != b[5] and b[2] < a[4] + space and a[2] < b[4] + space:
                    found += 1
                    if found <= 20:
                        print(f"  too close on {layer}: {a[5]} {a[1:5]} and {b[5]} {b[1:5]}")
    return found


def main():
    print("rg_core layout")

    # capacitor array
    columns, sense_x, strap_y = array()
    bus_y = {"v1": 182.5, "c2b": 184.0}
    block_y = 188.0

    # C-to-V op-amp with its reset switches, above the left half
    reset = Row("n", 4.0, 0, zone="c.")
    reset.add("v1", "rst1", "sense", 4, 0.6, 1)
    reset.add("vcm", "rst1", "sense", 10, 0.6, 1)
    ctov_rows, ctov_top = ota("c.", 4.0, block_y, ("vcm", "sense", "v1", "ib_ctov"), 20, 48,
                              (reset, ["vssa", "vcm", "v1", "sense"], ["vssa", "rst1"]))

    # gain op-amp with its hold switches, above the right half
    hold = Row("n", 106.0, 0, zone="g.")
    hold.add("vhold", "rst2", "s2", 2, 0.6, 1)
    hold.add("g.tmid", "smp", "s2", 1, 0.6, 1)
    hold.add("c2b", "smp", "g.tmid", 2, 0.6, 1)
    hold.add("vg0", "smpb", "g.tmid", 1, 0.6, 1)
    gain_rows, gain_top = ota("g.", 106.0, block_y, ("vg0", "s2", "vhold", "ib_gain"), 12, 28,
                              (hold, ["vssa", "g.tmid", "c2b", "vg0", "vhold", "s2"], ["vssa", "rst2", "smp", "smpb"]))
    block_top = max(ctov_top, gain_top)
    supply_y = block_top + 1.0

    # Miller capacitors beside the op-amps
    ctov_island = miller("c.", -44.0, block_y + 6.0, 2e-12, 12e3, "v1", "c.d2")
    gain_island = miller("g.", 178.0, block_y + 6.0, 1.2e-12, 24e3, "vhold", "g.d2")

    # plate drives below the array
    drives = Row("n", 60.0, 0, zone="d")
    for drain, gate, source, w, ng in [
            ("pr", "drvb", "vexl", 10, 1), ("pr", "drv", "stpr", 10, 1), ("stpr", "selr", "vexh", 10, 1),
            ("stpr", "selrb", "vexl", 10, 1), ("po", "drvb", "vexh", 20, 2), ("po", "drv", "stpo", 20, 2),
            ("stpo", "selx", "vexl", 20, 2), ("stpo", "selxb", "vexh", 20, 2), ("exc", "drvb", "vexl", 20, 2),
            ("exc", "drv", "stex", 20, 2), ("stex", "selx", "vexh", 20, 2), ("stex", "selxb", "vexl", 20, 2)]:
        drives.add(drain, gate, source, w, 0.6, ng)
    above = ["vssa", "vexl", "vexh", "stpr", "stpo", "stex", "exc", "po", "pr"]
    below = ["vssa", "drvb", "drv", "selr", "selrb", "selx", "selxb"]
    drives.y = -3.0 - (10 + 3.2 + len(above) - 0.5)
    drives.build(above, below)

    # array tracks: drives below, buses and op-amps above
    for (net, x), heights in columns.items():
        if net in ("pr", "po"):
            riser(net, x, drives.above[net], max(heights), "d")
        elif (net, x) == ("v1", centre(4, 0)[0] + OFFSETS["v1"]):
            riser(net, x, min(heights), ctov_top, "bus", "c.")
        elif (net, x) == ("c2b", centre(8, 0)[0] + OFFSETS["c2b"]):
            riser(net, x, min(heights), gain_top, "bus", "g.")
        elif net in ("s2", "vhold"):
            riser(net, x, min(heights), gain_top, "g.")
        else:
            riser(net, x, min(heights), bus_y[net], "bus")
        if net in bus_y:
            track(net, bus_y[net], x, "bus")
    riser("sense", sense_x, strap_y, ctov_top, "c.")

    # ground from the ring corners
    for x, y, y1, zone in ((centre(0, 9)[0] + 2.0, centre(0, 9)[1], ctov_top, "c."),
                           (centre(10, 9)[0] - 2.0, centre(10, 9)[1], gain_top, "g."),
                           (centre(0, 0)[0] + 2.0, centre(0, 0)[1], drives.below["vssa"], "d")):
        via(x, y, 3, 4, "vssa", pad=0.6)
        riser("vssa", x, y, y1, zone)

    # block risers, spaced along each op-amp
    for prefix, x, rows, island, names in (
            ("c.", 14.0, ctov_rows, ctov_island, ["vcm", "rst1", "vdda", "ib_ctov"]),
            ("g.", 114.0, gain_rows, gain_island, ["vg0", "rst2", "smp", "smpb", "vdda", "ib_gain", "g.tmid"])):
        low, high = rows[0].bottom, rows[-1].top
        for n, net in enumerate([prefix + "d1", prefix + "tail"] + names):
            riser(net, x + 3.0 * n, low, supply_y if net == "vdda" else high, prefix, "top")
        lowest = min(item[1] for item in tracks if item[0] == prefix + "d2")
        riser(prefix + "d2", island[2], lowest, max(high, island[3]), prefix)
        riser("v1" if prefix == "c." else "vhold", island[0], low, max(high, island[1]), prefix)
    track("vdda", supply_y, 14.0 + 3.0 * 4, "top")

    finish_routing()

    # port labels
    for net, x, y0, y1, zones in risers:
        if net in ("vcm", "rst1", "rst2", "smp", "smpb", "vg0", "ib_ctov", "ib_gain", "vhold", "vdda"):
            label(M4, net, x, y1)
    label(M4, "vssa", centre(0, 9)[0] + 2.0, ctov_top)
    for net, y, x0, x1, zone in tracks:
        if zone == "d" and net in ("exc", "vexl", "vexh", *below[1:]):
            label(M3, net, x0, y)

    problems = check()
    offgrid = sum(1 for s in shapes for v in s[1:5] if abs(v / 0.005 - round(v / 0.005)) > 1e-6)
    print(f"off-grid shapes: {offgrid}")
    print(f"spacing problems: {problems}")

    # write
    cell = top
    for layer, x0, y0, x1, y1, net in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    done = set()
    for layer, text, x, y in labels:
        if text not in done:
            done.add(text)
            cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {OUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

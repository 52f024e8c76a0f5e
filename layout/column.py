"""Bias blocks drawn from their schematic: a column of devices, each in its own ring of ties.

Each terminal rises on a Metal2 stub to a Metal3 line of its net above the ring; the lines run
to a channel of Metal4 trunks, one a net. Only for bias nets: a line or trunk puts some fF on its
net and couples it to its neighbours (the servo drawn so failed: design notes, Layout).
"""
import os
import re

import gdstk

from layout import devices as d
from layout.devices import M1, M2, VIA1, VIA, rect, snap
from tools.spice import subckt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FEOL = {d.ACTIV, d.POLY, d.PSD, d.CONT, d.TGO}
UNITS = {"u": 1.0, "n": 1e-3}

MARGIN = 0.25       # row's front end to the ring (core's rings)
TIE = 0.42          # ring width
STUB = 0.30         # Metal2 stub width
PITCH = 0.80        # Metal3 lines above a ring, and Metal4 trunks
LINE_UP = 0.60      # ring's top to the first line
GAP = 2.0           # last line to the next ring: room for NWell 0.31 past an n ring (NW.b 0.62)
CH_GAP = 1.2        # the rings to the channel
ROW_MAX = 40.0      # um of fingers in a row, or the longest gate; more fold into rows above it
FOLD_GAP = 1.0      # between folded rows: the upper gate head, the lower end cap


class Device:
    def __init__(self, name, d_, g, s, b, model, w, l, ng):
        self.name, self.d, self.g, self.s, self.b = name, d_, g, s, b
        self.model, self.w, self.l, self.ng = model, w, l, ng
        self.kind = "p" if "pmos" in model else "n"
        self.hv = "_hv_" in model

    def nets(self):
        """Its nets in the order of their lines above the ring: gate, diffusions, bulk."""
        out = []
        for n in (self.g, self.s, self.d, self.b):
            if n not in out:
                out.append(n)
        return out


def length(text):
    m = re.fullmatch(r"([0-9.]+)([un]?)", text)
    if not m:
        raise ValueError(f"unreadable length {text!r}")
    return float(m.group(1)) * UNITS.get(m.group(2), 1e6)


def schematic(cell):
    """Ports and MOS devices of .subckt cell in ip/CELL.spice."""
    with open(os.path.join(ROOT, "ip", cell + ".spice")) as fh:
        text = fh.read()
    try:
        ports, lines = subckt(text, cell)
    except ValueError:
        raise ValueError(f"no .subckt {cell} in ip/{cell}.spice") from None
    devs = []
    for f in lines:
        if not f[0].upper().startswith("X") or len(f) < 8 or "mos" not in f[5]:
            raise ValueError(f"not a MOS device: {' '.join(f)}")
        p = dict(kv.split("=") for kv in f[6:])
        devs.append(Device(f[0], *f[1:6], length(p["w"]), length(p["l"]), int(p.get("ng", 1))))
    return ports, devs


def extent(cell):
    xs, ys = [], []
    for p in cell.polygons:
        if (p.layer, p.datatype) in FEOL:
            (x0, y0), (x1, y1) = p.bounding_box()
            xs += [x0, x1]
            ys += [y0, y1]
    return min(xs), min(ys), max(xs), max(ys)


def via1_on_strip(cell, x, y):
    """Via1 on a vertical Metal1 strip, and a Metal2 pad as wide as a stub. The Metal1 pad
    (V1.c1's 0.05 across the strip) runs up past the via for Metal1's least area (M1.d) on a
    0.3 um finger, clear of the gate head below."""
    h = VIA / 2
    rect(cell, VIA1, x - h, y - h, x + h, y + h)
    rect(cell, M1, x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.21)
    rect(cell, M2, x - STUB / 2, y - STUB / 2 - 0.05, x + STUB / 2, y + STUB / 2 + 0.05)


def device(dev, row_max=None):
    """A cell holding dev's row and ring; returns (cell, ring box, [(net, x, y)] stub feet)."""
    c = gdstk.Cell(dev.name)
    fw = dev.w / dev.ng
    per = max(1, min(dev.ng, int((row_max or ROW_MAX) / (dev.l + 0.6))))
    rows, left = [], dev.ng
    while left:
        n = min(per, left)
        seg = []
        for i in range(n + 1):
            seg.append(dev.s if i % 2 == 0 else dev.d)
            if i < n:
                seg.append(dev.g)
        rows.append(d.mos(c, dev.kind, 0.0, len(rows) * (fw + FOLD_GAP), fw, [seg], dev.l,
                          gate_side="s", hv=dev.hv))
        left -= n
    if len(rows) > 1:
        # one implant and one thick oxide over the folded rows, no notches between them
        bx0, by0, bx1, by1 = extent(c)
        if dev.kind == "p":
            rect(c, d.PSD, bx0, by0, bx1, by1)
        if dev.hv:
            rect(c, d.TGO, bx0, by0, bx1, by1)
    x0, y0, x1, y1 = extent(c)
    box = (x0 - MARGIN - TIE, y0 - MARGIN - TIE, x1 + MARGIN + TIE, y1 + MARGIN + TIE)
    d.ring(c, dev.kind == "p" and "n" or "p", *box, width=TIE, hv=dev.hv)
    feet = []
    for row in rows:
        yc = (row.y0 + row.y1) / 2
        for net, a, b in row.diffs:
            xc = (a + b) / 2
            via1_on_strip(c, xc, yc)
            feet.append((net, xc, yc))
        g0, g1 = next((g[1], g[2]) for g in row.gates if g[0] == dev.g)
        if g1 - g0 < 0.72:
            raise ValueError(f"{dev.name}: L {dev.l} um leaves no room for the gate's stub")
        yb = next(b[3] for b in row.bars if b[0] == dev.g)
        xg = (g0 + g1) / 2
        h = VIA / 2
        rect(c, VIA1, xg - h, yb - h, xg + h, yb + h)
        rect(c, M2, xg - STUB / 2, yb - STUB / 2 - 0.05, xg + STUB / 2, yb + STUB / 2 + 0.05)
        feet.append((dev.g, xg, yb))
    # bulk: Via1 on the ring's top left corner
    xb, yb = box[0] + TIE / 2, box[3] - TIE / 2
    rect(c, VIA1, xb - VIA / 2, yb - VIA / 2, xb + VIA / 2, yb + VIA / 2)
    rect(c, M2, xb - STUB / 2, yb - STUB / 2, xb + STUB / 2, yb + STUB / 2)
    feet.append((dev.b, xb, yb))
    return c, box, feet


def draw_cell(cell_name):
    ports, devs = schematic(cell_name)
    lib = gdstk.Library(cell_name)
    top = lib.new_cell(cell_name)
    nets = []
    for dev in devs:
        nets += [n for n in dev.nets() if n not in nets]
    # a row as long as the longest single gate, at least ROW_MAX
    row_max = max([ROW_MAX] + [dev.l + 0.6 for dev in devs])
    built = [(dev,) + device(dev, row_max) for dev in devs]
    x_ch = max(box[2] - box[0] for _, _, box, _ in built) + CH_GAP   # channel's left edge
    trunk_x = {n: snap(x_ch + PITCH / 2 + i * PITCH) for i, n in enumerate(nets)}
    spans = {n: [] for n in nets}
    y = 0.0
    # devices from the bottom up, flush right against the channel
    for dev, c, box, feet in built:
        lib.add(c)
        ox, oy = snap(x_ch - CH_GAP - (box[2] - box[0]) - box[0]), snap(y - box[1])
        top.add(gdstk.Reference(c, (ox, oy)))
        ring_top = box[3] + oy
        order = dev.nets()
        for j, net in enumerate(order):
            yl = snap(ring_top + LINE_UP + j * PITCH)
            xs = [snap(fx + ox) for n, fx, fy in feet if n == net]
            for n, fx, fy in feet:
                if n == net:
                    d.wire(top, 2, snap(fx + ox), snap(fy + oy), snap(fx + ox), yl, STUB)
                    d.via(top, 2, snap(fx + ox), yl)
            xt = trunk_x[net]
            d.wire(top, 3, min(xs + [xt]), yl, max(xs + [xt]), yl)
            d.via(top, 3, xt, yl)
            spans[net].append(yl)
        y = ring_top + LINE_UP + PITCH * len(order) + GAP
    for net, ys in spans.items():
        d.wire(top, 4, trunk_x[net], min(ys), trunk_x[net], max(ys))
    for net in ports:
        if spans.get(net):
            x, yl = trunk_x[net], max(spans[net])
            d.label(top, 4, x - 0.1, yl - 0.1, x + 0.1, yl + 0.1, net)
    return lib

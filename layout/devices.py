"""Drawing primitives for IHP SG13G2 in gdstk: MOS rows, cuts, vias, taps, rings, rhigh, cmim, labels.

Lengths in um, snapped to the kit's 5 nm grid. Each function draws into a gdstk.Cell.
"""
import gdstk

# layer, datatype (klayout/tech/sg13g2.lyp, drc/rule_decks/layers_def.drc)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
M1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
TGO = (44, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
VMIM = (129, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
METALS = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5, 6: TM1}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TV1}
PIN, LABEL = 2, 25  # datatypes of a metal's pin shape and net label

# rules used below (drc/rule_decks/sg13g2_tech_default.json)
CNT = 0.16          # Cnt.a
CNT_SP = 0.20       # Cnt.b 0.18; 0.20 (Cnt.b1) keeps any array legal
CNT_ACT = 0.07      # Cnt.c
CNT_GATE = 0.11     # Cnt.f
POLY_ACT = 0.07     # Gat.d
ENDCAP = 0.18       # Gat.c
M1_END = 0.05       # M1.c1
VIA = 0.19          # V1.a, Vn.a
VIA_SP = 0.29       # Vn.b 0.22; 0.29 (Vn.b1) keeps any array legal
PAD = 0.38          # via landing: 0.38 x 0.38 meets Mn.d (0.144 um2) without being wide metal
TRACK = 0.30        # routing width, Metal2-4
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on layer (layer, datatype); corners in any order."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred; returns how many."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    ox = (x0 + x1 - (nx - 1) * pitch - size) / 2
    oy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
    return nx * ny


def contacts(cell, x0, y0, x1, y1):
    """Cont cuts in the box (the box is the cuts' extent) and Metal1 over them with its end caps."""
    cuts(cell, CONT, x0, y0, x1, y1, CNT, CNT_SP)
    if x1 - x0 > y1 - y0 + 1e-6:
        rect(cell, M1, x0 - M1_END, y0, x1 + M1_END, y1)  # a row of cuts: caps at its ends
    else:
        rect(cell, M1, x0, y0 - M1_END, x1, y1 + M1_END)


def via(cell, level, x, y, nx=1, ny=1, pads=(True, True)):
    """Via level n (Metal n to n+1, 1..4) centred at x, y: nx by ny cuts, with a pad on the lower
    and the upper metal where pads says so (leave it out where a wire already encloses the cut)."""
    pitch = VIA + VIA_SP
    w, h = (nx - 1) * pitch + VIA, (ny - 1) * pitch + VIA
    for i in range(nx):
        for j in range(ny):
            cx, cy = x - w / 2 + i * pitch, y - h / 2 + j * pitch
            rect(cell, VIAS[level], cx, cy, cx + VIA, cy + VIA)
    for m, drawn in zip((level, level + 1), pads):
        px, py = max(PAD, w + 0.1), max(PAD, h + 0.1)
        if drawn:
            rect(cell, METALS[m], x - px / 2, y - py / 2, x + px / 2, y + py / 2)


def stack(cell, x, y, lo, hi, nx=1, ny=1):
    """Vias from Metal lo up to Metal hi (hi <= 5) at x, y, with a landing pad on each metal."""
    for level in range(lo, hi):
        via(cell, level, x, y, nx, ny)


def wire(cell, metal, x0, y0, x1, y1, width=TRACK):
    """A straight wire of Metal n (n = 1..5) from (x0, y0) to (x1, y1), horizontal or vertical,
    its ends extended by half the width so that two wires meeting at a point overlap."""
    h = width / 2
    if abs(y1 - y0) < 1e-9:
        return rect(cell, METALS[metal], min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    return rect(cell, METALS[metal], x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)


class Row:
    """Geometry of a drawn MOS row: diffusions and gates (net, x0, x1), active y range."""

    def __init__(self):
        self.diffs, self.gates, self.bars = [], [], []
        self.y0 = self.y1 = self.x0 = self.x1 = 0.0
        self.side = "s"

    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


def mos(cell, kind, x, y, w, segments, l, gate_side="s", hv=False, seg_gap=0.3):
    """A row of MOS fingers, gates vertical, channel from y to y + w, the first active starting at x.

    kind: "n" or "p" (a p row gets pSD; its NWell is the caller's); hv: thick oxide (ThickGateOx
    drawn 0.34 around; the caller keeps L >= 0.45 n / 0.40 p, and uses ring(..., hv=True)).
    segments: one list per separate active, alternating diffusion net and gate net
    [d0, g0, d1, g1, d2]; a gate may be (net, l) for its own length. A gate whose net equals
    both neighbouring diffusions is a dummy (D = G = S, dropped by LVS): its head is tied by
    Metal1 to the segment's outer diffusion. Other gates get a poly head on gate_side ("s" below,
    "n" above) with contacts and Metal1; adjacent non-dummy gates of one net share one poly bar
    and Metal1 bar (Row.bars: (net, x0, x1, yc)). Diffusions get contacts and a Metal1 strip of
    the active's height (Row.diffs: (net, x0, x1)), which extend() carries to a track.
    Widths under 0.30 um get dog-bone contact pads, as the kit's PCell draws them.
    """
    r = Row()
    r.side = gate_side
    narrow = w < 0.30 - 1e-9
    ay0, ay1 = (y + w / 2 - 0.15, y + w / 2 + 0.15) if narrow else (y, y + w)
    r.x0, r.y0, r.y1 = snap(x), snap(ay0), snap(ay1)
    sgn = -1 if gate_side == "s" else 1
    edge = ay0 if gate_side == "s" else ay1
    head = sorted((edge + sgn * 0.14, edge + sgn * 0.44))  # poly bar, Cnt.e from the active
    cut = sorted((edge + sgn * 0.21, edge + sgn * 0.37))
    metal = sorted((edge + sgn * 0.16, edge + sgn * 0.42))  # M1.b from the strips' end caps
    far = (y + w + ENDCAP) if gate_side == "s" else (y - ENDCAP)
    space = CNT_ACT + POLY_ACT if narrow else CNT_GATE  # contact edge to gate
    gates, ties = [], []  # (net, x0, x1, dummy); (gate, diffusion index)
    cx = x
    for seg in segments:
        nets = [s if isinstance(s, str) else s[0] for s in seg]
        last = len(seg) // 2
        first, sx0 = len(r.diffs), cx
        cx += CNT_ACT
        for i in range(0, len(seg), 2):
            r.diffs.append((nets[i], snap(cx), snap(cx + CNT)))
            cx += CNT
            if i + 1 == len(seg):
                break
            gl = l if isinstance(seg[i + 1], str) else seg[i + 1][1]
            g = (nets[i + 1], snap(cx + space), snap(cx + space + gl), nets[i] == nets[i + 1] == nets[i + 2])
            gates.append(g)
            r.gates.append(g[:3])
            rect(cell, POLY, g[1], far, g[2], head[1] if gate_side == "n" else head[0])
            if g[3]:
                k = i // 2 + 1 if i // 2 + 1 == last else i // 2
                ties.append((g, first + k))
            cx += 2 * space + gl
        cx += CNT_ACT
        if narrow:
            rect(cell, ACTIV, sx0, y, cx, y + w)
            for _, d0, d1 in r.diffs[first:]:
                rect(cell, ACTIV, d0 - CNT_ACT, ay0, d1 + CNT_ACT, ay1)
        else:
            rect(cell, ACTIV, sx0, ay0, cx, ay1)
        for _, d0, d1 in r.diffs[first:]:
            contacts(cell, d0, ay0 + CNT_ACT, d1, ay1 - CNT_ACT)
        cx += seg_gap
    r.x1 = snap(cx - seg_gap)
    for g, k in ties:
        mid = (g[1] + g[2]) / 2
        rect(cell, POLY, min(g[1], mid - 0.15), head[0], max(g[2], mid + 0.15), head[1])
        contacts(cell, mid - CNT / 2, cut[0], mid + CNT / 2, cut[1])
        _, d0, d1 = r.diffs[k]
        rect(cell, M1, d0, edge - sgn * 0.02, d1, metal[0] if gate_side == "s" else metal[1])
        rect(cell, M1, min(d0, g[1]), metal[0], max(d1, g[2]), metal[1])
    # one bar over each run of adjacent non-dummy gates of one net
    runs = []
    for g in gates:
        if not g[3] and runs and runs[-1] and runs[-1][-1][0] == g[0] and g[1] - runs[-1][-1][2] < 0.6:
            runs[-1].append(g)
        else:
            runs.append([] if g[3] else [g])
    for run in runs:
        if not run:
            continue
        bx0, bx1 = run[0][1], run[-1][2]
        if bx1 - bx0 < 0.30:
            bx0, bx1 = (bx0 + bx1) / 2 - 0.15, (bx0 + bx1) / 2 + 0.15
        rect(cell, POLY, bx0, head[0], bx1, head[1])
        contacts(cell, bx0 + 0.07, cut[0], bx1 - 0.07, cut[1])
        rect(cell, M1, bx0, metal[0], bx1, metal[1])
        r.bars.append((run[0][0], snap(bx0), snap(bx1), snap((metal[0] + metal[1]) / 2)))
    if kind == "p":
        g = 0.40 if hv else 0.30  # pSD.i, pSD.i1 around the gates
        rect(cell, PSD, r.x0 - 0.18, ay0 - g, r.x1 + 0.18, ay1 + g)
    if hv:
        lo = min(far, head[0]) if gate_side == "s" else min(far, ay0)
        hi = max(far, head[1]) if gate_side == "n" else max(far, ay1)
        rect(cell, TGO, r.x0 - 0.34, lo - 0.34, r.x1 + 0.34, hi + 0.34)
    return r


def extend(cell, row, net, y, via_level=1):
    """Extend every Metal1 strip of net in row to y and land it with a via to Metal2 there."""
    for n, d0, d1 in row.diffs:
        if n != net:
            continue
        xc = (d0 + d1) / 2
        lo, hi = (row.y0 + 0.02, y) if y > row.y1 else (y, row.y1 - 0.02)
        rect(cell, M1, d0, lo, d1, hi)
        rect(cell, M1, xc - 0.13, y - 0.15, xc + 0.13, y + 0.15)
        if via_level:
            rect(cell, VIA1, xc - VIA / 2, y - VIA / 2, xc + VIA / 2, y + VIA / 2)


def tap(cell, kind, x0, y0, x1, y1):
    """A tie: p (P+ in the substrate, pSD drawn) or n (N+, for an NWell the caller draws, 0.24
    around it); contacts along its length and Metal1 over it. At least 0.30 wide."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    if kind == "p":
        rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    m = CNT_ACT
    if x1 - x0 >= y1 - y0:
        cuts(cell, CONT, x0 + m, y0 + m, x1 - m, y1 - m, CNT, CNT_SP)
        rect(cell, M1, x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    else:
        cuts(cell, CONT, x0 + m, y0 + m, x1 - m, y1 - m, CNT, CNT_SP)
        rect(cell, M1, x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


def ring(cell, kind, x0, y0, x1, y1, width=0.42, hv=False):
    """A guard ring of ties (see tap) whose outer edge is the box. An n ring also gets its NWell
    (0.31 beyond it, 0.62 with hv) unless kind is "n-" (the caller draws a larger well). hv: the
    ring holds thick-oxide devices: ThickGateOx over the ring (and over its NWell for n)."""
    k = kind[0]
    tap(cell, k, x0, y0, x1, y0 + width)
    tap(cell, k, x0, y1 - width, x1, y1)
    tap(cell, k, x0, y0 + width - 0.02, x0 + width, y1 - width + 0.02)
    tap(cell, k, x1 - width, y0 + width - 0.02, x1, y1 - width + 0.02)
    # join the four pieces' Metal1 and active without gaps
    rect(cell, ACTIV, x0, y0, x0 + width, y1)
    rect(cell, ACTIV, x1 - width, y0, x1, y1)
    rect(cell, M1, x0 + 0.02, y0 + 0.02, x0 + width - 0.02, y1 - 0.02)
    rect(cell, M1, x1 - width + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if k == "p":
        rect(cell, PSD, x0 - 0.03, y0 - 0.03, x0 + width + 0.03, y1 + 0.03)
        rect(cell, PSD, x1 - width - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    well = 0.62 if hv else 0.31  # NW.e1, NW.e
    if kind == "n":
        rect(cell, NWELL, x0 - well, y0 - well, x1 + well, y1 + well)
    if hv:
        g = well if k == "n" else 0.27  # TGO.a
        rect(cell, TGO, x0 - g, y0 - g, x1 + g, y1 + g)


def rhigh(cell, x, y, w, l, n=1, pitch=None):
    """n rhigh resistors of w by l side by side, bodies vertical, the first body's lower left corner
    at (x, y). Each as the kit's PCell draws one: a PolyRes body under SalBlock, GatPoly heads with
    one row of contacts 0.20 from the SalBlock (Rhi.d) under a Metal1 pad. pSD, nSD and EXTBlock are
    one rectangle over the array, 0.2 beyond the poly (Rhi.b, Rhi.c, Rhi.e), which leaves no implant
    gap between bodies. Returns [(bottom pad, top pad)], Metal1 boxes."""
    pitch = pitch or w + 0.4
    head = CNT + 0.07 + 0.20   # Cnt.d, Rhi.d
    pads = []
    for i in range(n):
        x0 = x + i * pitch
        rect(cell, POLYRES, x0, y, x0 + w, y + l)
        ends = []
        for sgn, edge in ((-1, y), (1, y + l)):
            rect(cell, POLY, x0, edge, x0 + w, edge + sgn * head)
            c0, c1 = sorted((edge + sgn * 0.20, edge + sgn * (0.20 + CNT)))
            cuts(cell, CONT, x0 + 0.07, c0, x0 + w - 0.07, c1, CNT, 0.18)
            ends.append(rect(cell, M1, x0 + 0.02, c0 - M1_END, x0 + w - 0.02, c1 + M1_END))
        pads.append(tuple(ends))
    x1 = x + (n - 1) * pitch + w
    rect(cell, SALBLOCK, x - 0.2, y, x1 + 0.2, y + l)
    for layer in (PSD, NSD, EXTBLOCK):
        rect(cell, layer, x - 0.2, y - head - 0.18, x1 + 0.2, y + l + head + 0.18)
    return pads


def cmim(cell, x, y, w, l):
    """A cap_cmim of w by l with its lower left MIM corner at (x, y), as the kit's PCell draws it:
    Metal5 bottom plate 0.6 beyond the MIM, Vmim cuts 0.42 at 1.26 pitch, TopMetal1 top plate over
    the cuts. Returns (bottom Metal5 box, top TopMetal1 box)."""
    over, size, dist = 0.36, 0.42, 0.84
    nx = int((w - 2 * over + dist) / (size + dist) + 1e-6)
    ny = int((l - 2 * over + dist) / (size + dist) + 1e-6)
    ox = snap((w - (nx * (size + dist) - dist + 2 * over)) / 2)
    oy = snap((l - (ny * (size + dist) - dist + 2 * over)) / 2)
    for i in range(nx):
        for j in range(ny):
            vx, vy = x + ox + over + i * (size + dist), y + oy + over + j * (size + dist)
            rect(cell, VMIM, vx, vy, vx + size, vy + size)
    rect(cell, MIM, x, y, x + w, y + l)
    bottom = rect(cell, M5, x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    tx0, ty0 = x + ox + over - 0.42, y + oy + over - 0.42
    tx1 = x + ox + over + (nx - 1) * (size + dist) + size + 0.42
    ty1 = y + oy + over + (ny - 1) * (size + dist) + size + 0.42
    top = rect(cell, TM1, tx0, ty0, tx1, ty1)
    return bottom, top


def label(cell, metal, x0, y0, x1, y1, text):
    """A port: a pin shape on Metal n's pin layer over the box (which must lie on drawn metal) and
    the net's name on its label layer (datatype 25), at the box's centre."""
    layer = METALS[metal][0]
    rect(cell, (layer, PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=LABEL))

"""core (ip/core.spice: ota, boost_n, boost_p) drawn in gdstk: draw() -> gdstk.Library."""
import gdstk

from layout import devices as d

P = 0.6  # track pitch, Metal2 and Metal3
W = 0.31  # NWell beyond an n ring
SINK_W = 4.65  # finger of the folding sinks: 8 a device, 37.2u
FEOL = {d.ACTIV, d.POLY, d.M1, d.PSD, d.CONT}


class Island:
    """Devices in one guard ring, drawn at the origin; its tracks are Metal2 lines
    [net, y, x0, x1] that the top cell draws once spines have set their ends."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []

    def track(self, net, y, x0, x1):
        """Extend the track of net at y over x0..x1, or start one."""
        for t in self.tracks:
            if t[0] == net and abs(t[1] - y) < 1e-6:
                t[2], t[3] = min(t[2], x0), max(t[3], x1)
                return t
        t = [net, d.snap(y), min(x0, x1), max(x0, x1)]
        self.tracks.append(t)
        return t

    def extent(self):
        xs, ys = [], []
        for p in self.cell.polygons:
            if (p.layer, p.datatype) in FEOL:
                (x0, y0), (x1, y1) = p.bounding_box()
                xs += [x0, x1]
                ys += [y0, y1]
        return min(xs), min(ys), max(xs), max(ys)

    def ring(self, kind, net, box=None, margin=0.25, width=0.42, hv=False):
        """A ring of ties around box (default: all that is drawn); the tracks of its net are
        carried over its sides, with Via1 there, where no other net's track is in the way."""
        x0, y0, x1, y1 = box or self.extent()
        b = (x0 - margin - width, y0 - margin - width, x1 + margin + width, y1 + margin + width)
        d.ring(self.cell, kind, *b, width=width, hv=hv)
        for t in self.tracks:
            if t[0] != net or not b[1] < t[1] < b[3]:
                continue
            for x in (b[0] + width / 2, b[2] - width / 2):
                lo, hi = min(x, t[2]), max(x, t[3])
                if any(o[0] != net and abs(o[1] - t[1]) < P - 1e-6 and o[2] < hi + 0.5 and o[3] > lo - 0.5
                       for o in self.tracks):
                    continue
                t[2], t[3] = lo, hi
                d.via(self.cell, 1, x, t[1], pads=(False, False))
        return b


def land(isl, row, net, y):
    """Carry row's strips of net to a track at y."""
    d.extend(isl.cell, row, net, y)
    xs = [(a + b) / 2 for n, a, b in row.diffs if n == net]
    isl.track(net, y, min(xs), max(xs))


def bar_tracks(isl, row):
    """A Metal2 track over each gate bar of row, joined to it by Via1 along it."""
    for net, x0, x1, yc in row.bars:
        n = max(1, int((x1 - x0 - 0.3) / 1.0))
        for k in range(n):
            d.via(isl.cell, 1, d.snap(x0 + (x1 - x0) * (k + 0.5) / n), yc, pads=(False, False))
        isl.track(net, yc, x0 + 0.1, x1 - 0.1)


def gate_stubs(isl, row, ys):
    """Metal1 from each gate bar of a net in ys to a track at ys[net], landed with Via1."""
    for net, x0, x1, yc in row.bars:
        if net in ys:
            x, y = (x0 + x1) / 2, ys[net]
            d.rect(isl.cell, d.M1, x - 0.08, yc, x + 0.08, y)
            d.rect(isl.cell, d.M1, x - 0.13, y - 0.15, x + 0.13, y + 0.15)
            d.via(isl.cell, 1, x, y, pads=(False, False))
            isl.track(net, y, x, x)


# ---- islands: one guard ring each (the boosters two) ----

def island_tail():
    isl = Island("tail")
    c = isl.cell
    # M0: 20 units of 8.8u/1u in one row, sources and drains paired, a dummy on vdd at each end
    m0 = ["vdd", "vdd", "vdd"] + ["vbp", "tail", "vbp", "vdd"] * 10 + ["vdd", "vdd"]
    r = d.mos(c, "p", 0, 0, 8.8, [m0], 1.0, "n")
    ys = {"tail": -0.45, "vdd": -0.45 - P, "xpl": -0.45, "xp": -0.45 - 2 * P}
    for net in ("tail", "vdd"):
        land(isl, r, net, ys[net])
    bar_tracks(isl, r)
    # M7/M8: xpl A vdd B xp B vdd A xpl, dummies apart beside the drains
    dm = ["vdd", "vdd", "vdd"]
    m78 = d.mos(c, "p", r.x1 + 1.2, 0, 4.0,
                [dm, ["xpl", "d9", "vdd", "d9", "xp", "d9", "vdd", "d9", "xpl"], dm], 4.0, "n")
    for net in ("vdd", "xpl", "xp"):
        land(isl, m78, net, ys[net])
    bar_tracks(isl, m78)
    isl.ring("n", "vdd")
    return isl


def island_pair():
    isl = Island("pair")
    c = isl.cell
    # M1 (A: inp, xnl) / M2 (B: inn, xn): two-finger units on shared tail sources,
    # A B B A x5 over B A A B x5, common centroid in x and y; a dummy at each row end
    unit = {"A": ["inp", "xnl", "inp", "tail"], "B": ["inn", "xn", "inn", "tail"]}

    def fingers(order):
        s = ["tail", "tail", "tail"]
        for u in order:
            s += unit[u]
        return [s + ["tail", "tail"]]

    lo = d.mos(c, "p", 0, 0, 10.0, fingers("ABBA" * 5), 0.5, "n", hv=True)
    ys = {"inn": lo.y1 + 0.29 + P, "inp": lo.y1 + 0.29 + 2 * P}
    hi = d.mos(c, "p", 0, ys["inp"] + 0.89, 10.0, fingers("BAAB" * 5), 0.5, "s", hv=True)
    # gate bars face each other across the inn and inp tracks; the two rows' stubs sit at
    # opposite ends of their bars, so that none passes another net's pad
    for row, left in ((lo, True), (hi, False)):
        for net, x0, x1, yc in row.bars:
            x, y = (x0 + 0.3 if left else x1 - 0.3), ys[net]
            d.rect(c, d.M1, x - 0.08, min(yc, y), x + 0.08, max(yc, y))
            d.rect(c, d.M1, x - 0.13, y - 0.15, x + 0.13, y + 0.15)
            d.via(c, 1, x, y, pads=(False, False))
            isl.track(net, y, x, x)
    for k, net in enumerate(["tail", "xnl", "xn"]):
        land(isl, lo, net, lo.y0 - 0.45 - k * P)
        land(isl, hi, net, hi.y1 + 0.45 + k * P)
    rn = isl.ring("n", "wl", hv=True)
    # well divider beside the pair, past a channel for the xn, xnl and tail spines:
    # R1 (XRA1, tail) nearest the pair .. R8 (XRB5, vss); joined in a meander
    isl.spines = [d.snap(rn[2] + 0.62 + 0.5 + k * P) for k in range(3)]
    xb = rn[2] + 0.62 + 2.6
    pads = d.rhigh(c, xb, lo.y0 + 0.6, 0.5, 9.75, 8, 0.9)
    for i in range(7):
        end = 1 if i % 2 == 0 else 0
        a, b = pads[i][end], pads[i + 1][end]
        d.rect(c, d.M1, a[0], a[1], b[2], b[3])
    # tail: R1's foot onto the pair's lower tail track, carried past the spines
    foot, top = pads[0][0], pads[0][1]
    xr, y_t = (foot[0] + foot[2]) / 2, lo.y0 - 0.45
    d.rect(c, d.M1, xr - 0.13, y_t - 0.15, xr + 0.13, foot[3])
    d.via(c, 1, xr, y_t, pads=(False, False))
    isl.track("tail", y_t, xr, xr)
    # wl: the R3-R4 join over to the ring on Metal2
    j = pads[2][1]
    xw, y_w = (j[0] + pads[3][1][2]) / 2, top[3] + 0.6
    d.rect(c, d.M1, xw - 0.13, j[1], xw + 0.13, y_w + 0.15)
    d.via(c, 1, xw, y_w, pads=(False, False))
    x_r = rn[2] - 0.21
    d.wire(c, 2, x_r, y_w, xw, y_w)
    d.via(c, 1, x_r, y_w, pads=(False, False))
    # substrate ring round the pair's well and the divider; R16's top onto it
    x1 = xb + 7 * 0.9 + 0.5 + 0.2 + 0.5
    rp = isl.ring("p", "vss", box=(rn[0] - 0.62 - 0.5, rn[1] - 0.62 - 0.5, x1, rn[3] + 0.62 + 0.5), margin=0)
    v = pads[7][0]
    d.rect(c, d.M1, v[0], rp[1] + 0.1, v[2], v[3])
    return isl


def island_casp(src, gate, drain, name):
    isl = Island(name)
    # M9 / M10, each in its own well on its source
    r = d.mos(isl.cell, "p", 0, 0, 12.0, [[src, gate, drain, gate, src, gate, drain, gate, src]], 1.0, "s")
    land(isl, r, src, r.y1 + 0.45)
    land(isl, r, drain, r.y1 + 0.45 + P)
    bar_tracks(isl, r)
    isl.ring("n", src)
    return isl


def island_casn():
    isl = Island("casn")
    # M5 below (gates down), M6 above (gates up), 12 fingers each; their drains' and sources'
    # tracks between the rows
    m5 = d.mos(isl.cell, "n", 0, 0, 6.0, [["xnl"] + ["vcn", "d9", "vcn", "xnl"] * 6], 2.0, "s")
    ys = {net: m5.y1 + 0.45 + k * P for k, net in enumerate(["xnl", "d9", "xn", "out"])}
    m6 = d.mos(isl.cell, "n", 0, ys["out"] + 0.45, 6.0, [["xn"] + ["gn", "out", "gn", "xn"] * 6], 2.0, "n")
    for row, nets in ((m5, ("xnl", "d9")), (m6, ("xn", "out"))):
        for net in nets:
            land(isl, row, net, ys[net])
        bar_tracks(isl, row)
    isl.ring("p", "vss")
    return isl


def island_sinks():
    isl = Island("sinks")
    c = isl.cell
    # M3 (A) / M4 (B): A B B A A B B A over B A A B B A A B, 4.65u fingers, common centroid;
    # dummies apart
    dm = ["vss", ("vss", 1.0), "vss"]
    a = ["xnl"] + ["vbn", "vss", "vbn", "xn", "vbn", "vss", "vbn", "xnl"] * 2
    b = ["xn"] + ["vbn", "vss", "vbn", "xnl", "vbn", "vss", "vbn", "xn"] * 2
    r1 = d.mos(c, "n", 0, 0, SINK_W, [dm, a, dm], 8.0, "s")
    ys = {net: r1.y1 + 0.45 + k * P for k, net in enumerate(["vss", "xnl", "xn"])}
    # the upper row is shifted until none of its strips, which cross the lower row's on the
    # way to the shared tracks, comes near a strip of another net (or near its own net's pad)
    xs2 = [((a + b) / 2, n) for n, a, b in d.mos(gdstk.Cell("probe"), "n", 0, 0, SINK_W, [dm, b, dm], 8.0, "n").diffs]
    xs1 = [((a + b) / 2, n) for n, a, b in r1.diffs]
    shift = next(k * 0.05 for k in range(10, 170)
                 if all(abs(x + k * 0.05 - x1) > 0.45 or (n == n1 and abs(x + k * 0.05 - x1) < 1e-3)
                        for x, n in xs2 for x1, n1 in xs1))
    r2 = d.mos(c, "n", shift, ys["xn"] + 0.45, SINK_W, [dm, b, dm], 8.0, "n")
    for row in (r1, r2):
        for net in ys:
            land(isl, row, net, ys[net])
        bar_tracks(isl, row)
    isl.ring("p", "vss")
    return isl


def island_boost_n():
    isl = Island("boost_n")
    c = isl.cell
    # mirror M3/M4: d1n A vss B gn_b, gates on d1n
    mr = d.mos(c, "n", 0, 0, 0.4, [["d1n", "d1n", "vss", "d1n", "gn_b"]], 8.0, "n")
    for k, net in enumerate(["vss", "d1n", "gn_b"]):
        land(isl, mr, net, -0.45 - k * P)
    bar_tracks(isl, mr)
    ringn = isl.ring("p", "vss")
    # pair M1/M2 (d1n A tn B gn_b) gates below, tail M0 above, their tracks between them
    pr = d.mos(c, "p", 0.5, ringn[3] + 2.51 + 2 * P, 2.8, [["d1n", "vrn", "tn", "xn", "gn_b"]], 4.0, "s")
    yb = pr.y0 - 0.29
    gate_stubs(isl, pr, {"xn": yb - P, "vrn": yb - 2 * P})
    ys = {net: pr.y1 + 0.45 + k * P for k, net in enumerate(["gn_b", "d1n", "tn", "vdd"])}
    for net in ("gn_b", "d1n", "tn"):
        land(isl, pr, net, ys[net])
    tl = d.mos(c, "p", 0.5, ys["vdd"] + 0.45, 8.8, [["vdd", "vbp", "tn"]], 1.0, "n")
    for net in ("vdd", "tn"):
        land(isl, tl, net, ys[net])
    bar_tracks(isl, tl)
    isl.ring("n", "vdd", box=(min(pr.x0, tl.x0) - 0.18, yb - 2 * P - 0.15, max(pr.x1, tl.x1) + 0.18, tl.y1 + 0.44))
    return isl


def island_boost_p():
    isl = Island("boost_p")
    c = isl.cell
    # tail M0 below, three sink units; pair M1/M2 (d1p A tp B gp_b) above between dummies,
    # their tracks between them
    tl = d.mos(c, "n", 0, 0, 3.72, [["vss", "vbn", "tp", "vbn", "vss", "vbn", "tp"]], 8.0, "s")
    bar_tracks(isl, tl)
    ys = {net: tl.y1 + 0.45 + k * P for k, net in enumerate(["vss", "tp", "d1p", "gp_b"])}
    dm = ["vss", "vss", "vss"]
    pr = d.mos(c, "n", 0, ys["gp_b"] + 0.45, 1.2, [dm, ["d1p", "vrp", "tp", "xp", "gp_b"], dm], 0.13, "n")
    for net in ("vss", "tp"):
        land(isl, tl, net, ys[net])
    for net in ("vss", "tp", "d1p", "gp_b"):
        land(isl, pr, net, ys[net])
    gate_stubs(isl, pr, {"xp": pr.y1 + 0.29 + P, "vrp": pr.y1 + 0.29 + 2 * P})
    ringn = isl.ring("p", "vss")
    # mirror M3/M4: d1p A vdd B gp_b, gates on d1p, in a vdd well above
    mr = d.mos(c, "p", 0, ringn[3] + 2.01, 1.1, [["d1p", "d1p", "vdd", "d1p", "gp_b"]], 2.0, "s")
    bar_tracks(isl, mr)
    for k, net in enumerate(["vdd", "d1p", "gp_b"]):
        land(isl, mr, net, mr.y1 + 0.45 + k * P)
    isl.ring("n", "vdd", box=(mr.x0 - 0.18, mr.y0 - 0.44, mr.x1 + 0.18, mr.y1 + 0.45 + 2 * P + 0.15))
    return isl


# ---- placement and routing ----

class Top:
    """The top cell: placed islands, their tracks (Metal2) and the spines (Metal3) joining them."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks, self.spines, self.box = [], [], {}

    def place(self, isl, x, y):
        """Put an island's lower left corner at (x, y); returns its box."""
        ex = isl.extent()
        dx, dy = d.snap(x - ex[0]), d.snap(y - ex[1])
        for p in isl.cell.polygons:
            self.cell.add(p.copy().translate(dx, dy))
        for t in isl.tracks:
            self.tracks.append([t[0], d.snap(t[1] + dy), d.snap(t[2] + dx), d.snap(t[3] + dx)])
        self.box[isl.cell.name] = (ex[0] + dx, ex[1] + dy, ex[2] + dx, ex[3] + dy)
        return self.box[isl.cell.name]

    def y(self, name, net, k=0):
        """The y of the k-th track of net, from the bottom, in the island name."""
        b = self.box[name]
        ys = sorted({t[1] for t in self.tracks if t[0] == net and b[0] - 1 < t[2] < b[2] + 1 and b[1] < t[1] < b[3]})
        return ys[k]

    def track(self, net, y):
        return next(t for t in self.tracks if t[0] == net and abs(t[1] - y) < 0.02)

    def reach(self, net, y, x):
        """Carry the track of net at y to x."""
        t = self.track(net, y)
        t[2], t[3] = min(t[2], x), max(t[3], x)

    def spine(self, net, x, ys, y_end=None):
        """A Metal3 spine of net at x joining its tracks at ys (each carried to x), on to y_end."""
        for y in ys:
            self.reach(net, y, x)
        ys = list(ys) + ([y_end] if y_end is not None else [])
        self.spines.append((net, d.snap(x), min(ys), max(ys)))

    def finish(self):
        """Draw tracks and spines, with Via2 wherever a spine crosses a track of its net.
        Two nets' spines (or tracks) that would touch fail here rather than in LVS."""
        for lines, kind in ((self.spines, "spines"), ([(n, y, a, b) for n, y, a, b in self.tracks], "tracks")):
            for i, (n, p, a, b) in enumerate(lines):
                for m, q, e, f in lines[i + 1:]:
                    if n != m and abs(p - q) < 0.51 and a < f + 0.51 and e < b + 0.51:  # 0.3 wide, 0.21 apart
                        raise ValueError(f"{kind} of {n} and {m} clash at {p:.2f} / {q:.2f}")
        for net, y, x0, x1 in self.tracks:
            if x1 - x0 < 0.3:
                x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
            d.wire(self.cell, 2, x0, y, x1, y)
        for net, x, y0, y1 in self.spines:
            d.wire(self.cell, 3, x, y0, x, y1)
            for n, y, x0, x1 in self.tracks:
                if n == net and y0 - 1e-6 <= y <= y1 + 1e-6 and x0 - 1e-6 <= x <= x1 + 1e-6:
                    d.via(self.cell, 2, x, y, pads=(False, False))


def plate_down(cell, x, y, lo, tab):
    """A cap_cmim's top plate taken down at (x, y): a TopMetal1 tab (x0, y0, x1, y1) from the
    plate, TopVia1 onto a Metal5 pad, Via4 .. Via(lo) down to Metal lo."""
    d.rect(cell, d.TM1, *tab)
    d.rect(cell, d.M5, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    d.rect(cell, d.TV1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.stack(cell, x, y, lo, 5)


def draw():
    lib = gdstk.Library("core", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("core")
    top = Top(cell)

    # sinks at the bottom; boost_n, its cap, casn, M9 and M10 above them; the pair and its
    # divider above those, boost_p and its cap to their right; tail and top mirror on top
    b_d = top.place(island_sinks(), 0, 0)
    yc = b_d[3] + 1.0
    pair = island_pair()
    pe = pair.extent()
    x_sp = [x - pe[0] for x in pair.spines]  # xn, xnl, tail spines in the pair's channel
    b_cn = top.place(island_casn(), x_sp[0] - 2.7, yc)
    b_bn = top.place(island_boost_n(), b_cn[0] - 1.5 - 18.5, yc)
    capn_x = b_bn[0] - 1.5 - 10.2
    yp = max(b_cn[3], b_bn[3]) + 1.0 + W
    b_pr = top.place(pair, 0, yp)
    x_ch = b_pr[2] + 0.5  # channel of vss, vbn, d9, xpl spines right of the pair
    b_c9 = top.place(island_casp("xpl", "vcp", "d9", "casp9"), max(x_ch + 3 * P + 0.8, b_cn[2] + 1.0) + W, yc)
    b_c10 = top.place(island_casp("xp", "gp", "out", "casp10"), b_c9[2] + 2 * W + 1.9, yc)
    b_bp = top.place(island_boost_p(), b_c9[0], max(b_c9[3], b_c10[3]) + W + 1.5)
    tail = island_tail()
    te = tail.extent()
    x_tail_end = max(t[3] for t in tail.tracks if t[0] == "tail")
    b_a = top.place(tail, x_sp[2] - (x_tail_end - te[0]), b_pr[3] + W + 1.5)
    bot_n, top_n = d.cmim(cell, capn_x + 0.6, yc + 0.6, 9.0, 9.0)
    # boost_p's cap above boost_p; gp_b beside boost_p, vdd and xp past the cap
    x_gpb = b_bp[2] + 0.75
    bot_p, top_p = d.cmim(cell, x_gpb + 0.5 - 17.5, b_bp[3] + 1.5, 17.5, 17.5)
    x_vdd, x_xp = bot_p[2] + 0.9, bot_p[2] + 0.9 + P + 0.1

    # every track's y before any is carried out of its island
    Y = {}
    for name, net, n in (("sinks", "xn", 1), ("sinks", "xnl", 1), ("sinks", "vss", 1), ("sinks", "vbn", 2),
                         ("casn", "xn", 1), ("casn", "xnl", 1), ("casn", "d9", 1), ("casn", "out", 1),
                         ("casn", "vcn", 1), ("casn", "gn", 1),
                         ("pair", "xn", 2), ("pair", "xnl", 2), ("pair", "tail", 2), ("pair", "inn", 1),
                         ("pair", "inp", 1),
                         ("casp9", "xpl", 1), ("casp9", "d9", 1), ("casp9", "vcp", 1),
                         ("casp10", "xp", 1), ("casp10", "out", 1), ("casp10", "gp", 1),
                         ("tail", "tail", 1), ("tail", "vdd", 1), ("tail", "vbp", 1), ("tail", "xpl", 1),
                         ("tail", "xp", 1), ("tail", "d9", 1),
                         ("boost_n", "xn", 1), ("boost_n", "vrn", 1), ("boost_n", "vbp", 1),
                         ("boost_n", "vdd", 1), ("boost_n", "vss", 1), ("boost_n", "d1n", 3),
                         ("boost_n", "gn_b", 2),
                         ("boost_p", "xp", 1), ("boost_p", "vrp", 1), ("boost_p", "vbn", 1),
                         ("boost_p", "vdd", 1), ("boost_p", "vss", 1), ("boost_p", "d1p", 3),
                         ("boost_p", "gp_b", 2)):
        Y[name, net] = [top.y(name, net, k) for k in range(n)]

    # ota: the pair's drains and tail in its channel, down to casn and the sinks, up to M0
    top.spine("xn", x_sp[0], Y["pair", "xn"] + Y["casn", "xn"] + Y["sinks", "xn"] + Y["boost_n", "xn"])
    top.spine("xnl", x_sp[1], Y["pair", "xnl"] + Y["casn", "xnl"] + Y["sinks", "xnl"])
    top.spine("tail", x_sp[2], Y["pair", "tail"] + Y["tail", "tail"])
    # right of the pair: vss and vbn up to boost_p, d9 and xpl up to the top mirror
    top.spine("vss", x_ch, Y["sinks", "vss"] + Y["boost_p", "vss"])
    top.spine("vbn", x_ch + P, Y["sinks", "vbn"] + Y["boost_p", "vbn"])
    top.spine("d9", x_ch + 2 * P, Y["casn", "d9"] + Y["casp9", "d9"] + Y["tail", "d9"])
    top.spine("xpl", x_ch + 3 * P, Y["casp9", "xpl"] + Y["tail", "xpl"])
    # xp past boost_p's cap; out from casn to M10, right of the pair's well
    top.spine("xp", x_xp, Y["casp10", "xp"] + Y["boost_p", "xp"] + Y["tail", "xp"])
    x_out = (b_c10[0] + b_c10[2]) / 2 + 0.6
    top.spine("out", x_out, Y["casn", "out"] + Y["casp10", "out"])

    # boost_n: vbp and vdd down the left edge from the tail island
    top.spine("vbp", -1.0, Y["tail", "vbp"] + Y["boost_n", "vbp"])
    top.spine("vdd", -1.0 - P, Y["tail", "vdd"] + Y["boost_n", "vdd"])
    top.spine("vss", b_bn[0] + 0.35, Y["boost_n", "vss"] + Y["sinks", "vss"])
    top.spine("d1n", b_bn[0] + 1.25, Y["boost_n", "d1n"])
    x_gnb = max(t[3] for t in top.tracks if t[0] == "gn_b")
    top.spine("gn_b", x_gnb, Y["boost_n", "gn_b"])
    # boost_n's cap: top plate gn_b, down onto the gn_b track carried left of boost_n
    y_gnb = Y["boost_n", "gn_b"][1]
    x_cn = b_bn[0] - 0.35
    top.reach("gn_b", y_gnb, x_cn)
    plate_down(cell, x_cn, y_gnb, 2, (top_n[2] - 2.0, top_n[3] - 0.6, x_cn + 0.82, y_gnb + 0.82))
    # bottom plate vss, Via4 and Via3 in its margin, on a spine to the sinks' vss
    x_vs, y_vs = capn_x + 0.3, yc + 0.3
    top.spine("vss", x_vs, Y["sinks", "vss"], y_vs)
    d.stack(cell, x_vs, y_vs, 3, 5)

    # boost_p
    top.spine("d1p", b_bp[0] + 1.4, Y["boost_p", "d1p"])
    # its cap: bottom plate (Metal5) gp_b, on the spine through Via3 and Via4 under the plate's rim
    y_gpb = bot_p[1] + 0.3
    top.spine("gp_b", x_gpb, Y["boost_p", "gp_b"], y_gpb)
    d.stack(cell, x_gpb, y_gpb, 3, 5)
    # top plate vdd, a tab over to the vdd spine from the tail island
    y_tv = (top_p[1] + top_p[3]) / 2
    top.spine("vdd", x_vdd, Y["tail", "vdd"] + Y["boost_p", "vdd"], y_tv)
    plate_down(cell, x_vdd, y_tv, 3, (top_p[2] - 2.0, y_tv - 0.82, x_vdd + 0.82, y_tv + 0.82))

    # rings: casn's and boost_n's to the sinks' in Metal1 over the gap
    for x0, x1 in ((b_cn[0] + 1.0, b_cn[2] - 1.0), (b_bn[0] + 0.5, b_bn[0] + 3.0)):
        d.rect(cell, d.M1, x0, b_d[3] - 0.4, x1, yc + 0.4)
    # inn and inp out to the left edge, inn under a grounded Metal3 shield; the shield's
    # spine on the pair's substrate ring, down to the sinks' vss
    y_inn, y_inp = Y["pair", "inn"][0], Y["pair", "inp"][0]
    x_ps = b_pr[0] + 0.21
    top.reach("inn", y_inn, x_ps + 0.1)
    top.reach("inp", y_inp, x_ps + 0.1)
    top.spine("vss", x_ps, Y["sinks", "vss"], y_inn)
    d.stack(cell, x_ps, y_inn - 0.9, 1, 3)
    d.rect(cell, d.M3, x_ps - 0.15, y_inn - 0.3, top.track("inn", y_inn)[3] + 0.4, y_inn + 0.3)
    top.finish()

    # ports: a label on each net's metal
    def label(net, metal, x, yy):
        d.label(cell, metal, x - 0.1, yy - 0.1, x + 0.1, yy + 0.1, net)

    def end(net, yy, right=False):
        t = top.track(net, yy)
        return (t[3] if right else t[2]), t[1]

    label("vdd", 3, x_vdd, y_tv - 1.5)
    label("vss", 2, *end("vss", Y["sinks", "vss"][0]))
    label("inp", 2, *end("inp", y_inp))
    label("inn", 2, *end("inn", y_inn))
    label("out", 2, *end("out", Y["casp10", "out"][0], True))
    label("vbp", 2, *end("vbp", Y["tail", "vbp"][0]))
    label("vcp", 2, *end("vcp", Y["casp9", "vcp"][0]))
    label("vbn", 2, *end("vbn", Y["sinks", "vbn"][0]))
    label("vcn", 2, *end("vcn", Y["casn", "vcn"][0]))
    label("vrn", 2, *end("vrn", Y["boost_n", "vrn"][0], True))
    label("vrp", 2, *end("vrp", Y["boost_p", "vrp"][0]))
    label("gn", 2, *end("gn", Y["casn", "gn"][0], True))
    label("gn_b", 2, *end("gn_b", Y["boost_n", "gn_b"][0], True))
    label("gp", 2, *end("gp", Y["casp10", "gp"][0], True))
    label("gp_b", 3, x_gpb, y_gpb - 1.0)
    return lib

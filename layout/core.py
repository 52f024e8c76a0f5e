"""core (ip/core.spice: ota, boost_n, boost_p) drawn in gdstk: draw() -> gdstk.Library."""
import gdstk

from layout import devices as d

P = 0.6  # track pitch, Metal2 and Metal3
W = 0.31  # NWell beyond an n ring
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

    def ring(self, kind, net, box=None, margin=0.25, width=0.42):
        """A ring of ties around box (default: all that is drawn); the tracks of its net are
        carried over its sides, with Via1 there, where no other net's track is in the way."""
        x0, y0, x1, y1 = box or self.extent()
        b = (x0 - margin - width, y0 - margin - width, x1 + margin + width, y1 + margin + width)
        d.ring(self.cell, kind, *b, width=width)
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
            d.via(isl.cell, 1, x0 + (x1 - x0) * (k + 0.5) / n, yc, pads=(False, False))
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
    # M0: 16 units in two rows of 8, dummies on the vdd ends
    m0 = [["vdd", ("vdd", 1.0), "vdd"] + ["vbp", "tail", "vbp", "vdd"] * 4 + [("vdd", 1.0), "vdd"]]
    lo = d.mos(c, "p", 0, 0, 4.4, m0, 1.0, "s")
    ys = {"vdd": lo.y1 + 0.45, "tail": lo.y1 + 0.45 + P}
    hi = d.mos(c, "p", 0, ys["tail"] + 0.45, 4.4, m0, 1.0, "n")
    for row in (lo, hi):
        for net in ys:
            land(isl, row, net, ys[net])
        bar_tracks(isl, row)
    # M7/M8: xpl A vdd B xp B vdd A xpl, dummies apart beside the drains
    dm = ["vdd", "vdd", "vdd"]
    m78 = d.mos(c, "p", lo.x1 + 1.2, 0, 4.0,
                [dm, ["xpl", "d9", "vdd", "d9", "xp", "d9", "vdd", "d9", "xpl"], dm], 2.0, "n")
    for k, net in enumerate(["vdd", "xpl", "xp"]):
        land(isl, m78, net, m78.y0 - 0.45 - k * P)
    bar_tracks(isl, m78)
    isl.ring("n", "vdd")
    return isl


def island_pair():
    isl = Island("pair")
    # M1/M2: xnl A tail B xn B tail A xnl, dummies apart; well on tail
    dm = ["tail", "tail", "tail"]
    r = d.mos(isl.cell, "p", 0, 0, 6.0,
              [dm, ["xnl", "inp", "tail", "inn", "xn", "inn", "tail", "inp", "xnl"], dm], 0.5, "n")
    for k, net in enumerate(["tail", "xnl", "xn"]):
        land(isl, r, net, -0.45 - k * P)
    # inn nearest its gates, inp beyond
    gate_stubs(isl, r, {"inn": r.y1 + 0.29 + P, "inp": r.y1 + 0.29 + 2 * P})
    isl.ring("n", "tail")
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
    # M5 | M6
    r = d.mos(isl.cell, "n", 0, 0, 6.0, [["xnl", "vcn", "d9", "vcn", "xnl", "vcn", "d9", "vcn", "xnl"],
                                         ["xn", "gn", "out", "gn", "xn", "gn", "out", "gn", "xn"]], 2.0, "s")
    for k, net in enumerate(["xnl", "xn", "d9", "out"]):
        land(isl, r, net, r.y1 + 0.45 + k * P)
    bar_tracks(isl, r)
    isl.ring("p", "vss")
    return isl


def island_sinks():
    isl = Island("sinks")
    c = isl.cell
    # M3 (A) / M4 (B): A B B A A B over B A A B B A, common centroid; dummies apart
    dm = ["vss", ("vss", 1.0), "vss"]
    a = ["xnl", "vbn", "vss", "vbn", "xn", "vbn", "vss", "vbn", "xnl", "vbn", "vss", "vbn", "xn"]
    b = ["xn", "vbn", "vss", "vbn", "xnl", "vbn", "vss", "vbn", "xn", "vbn", "vss", "vbn", "xnl"]
    r1 = d.mos(c, "n", 0, 0, 2.2, [dm, a, dm], 8.0, "s")
    ys = {net: r1.y1 + 0.45 + k * P for k, net in enumerate(["vss", "xnl", "xn"])}
    # the upper row is shifted until none of its strips, which cross the lower row's on the
    # way to the shared tracks, comes near a strip of another net (or near its own net's pad)
    xs2 = [((a + b) / 2, n) for n, a, b in d.mos(gdstk.Cell("probe"), "n", 0, 0, 2.2, [dm, b, dm], 8.0, "n").diffs]
    xs1 = [((a + b) / 2, n) for n, a, b in r1.diffs]
    shift = next(k * 0.05 for k in range(10, 170)
                 if all(abs(x + k * 0.05 - x1) > 0.45 or (n == n1 and abs(x + k * 0.05 - x1) < 1e-3)
                        for x, n in xs2 for x1, n1 in xs1))
    r2 = d.mos(c, "n", shift, ys["xn"] + 0.45, 2.2, [dm, b, dm], 8.0, "n")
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
    tl = d.mos(c, "p", 0.5, ys["vdd"] + 0.45, 4.4, [["vdd", "vbp", "tn"]], 1.0, "n")
    for net in ("vdd", "tn"):
        land(isl, tl, net, ys[net])
    bar_tracks(isl, tl)
    isl.ring("n", "vdd", box=(min(pr.x0, tl.x0) - 0.18, yb - 2 * P - 0.15, max(pr.x1, tl.x1) + 0.18, tl.y1 + 0.44))
    return isl


def island_boost_p():
    isl = Island("boost_p")
    c = isl.cell
    # tail M0 below, pair M1/M2 (d1p A tp B gp_b) above, their tracks between them
    tl = d.mos(c, "n", 0, 0, 0.5, [["vss", "vbn", "tp"]], 2.0, "s")
    bar_tracks(isl, tl)
    ys = {net: tl.y1 + 0.45 + k * P for k, net in enumerate(["vss", "tp", "d1p", "gp_b"])}
    # 0.15u wide: dog-bone pads 0.30 high, the channel centred on them
    pr = d.mos(c, "n", 0, ys["gp_b"] + 0.45 + 0.075, 0.15, [["d1p", "vrp", "tp", "xp", "gp_b"]], 0.13, "n")
    for net in ("vss", "tp"):
        land(isl, tl, net, ys[net])
    for net in ("tp", "d1p", "gp_b"):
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
    y = top.y

    # sinks at the bottom; casn, boost_n's cap and boost_n above; pair, M9, M10 (wells 1.8 apart),
    # boost_p and its cap above those; tail and top mirror at the top
    b_d = top.place(island_sinks(), 0, 0)
    yc = b_d[3] + 1.0
    b_cn = top.place(island_casn(), 0, yc)
    capn_x = b_cn[2] + 1.5
    b_bn = top.place(island_boost_n(), capn_x + 10.2 + 1.5, yc)
    yb = b_cn[3] + 1.0 + W
    b_pr = top.place(island_pair(), 0, yb)
    b_c9 = top.place(island_casp("xpl", "vcp", "d9", "casp9"), b_pr[2] + 2 * W + 1.9, yb)
    b_c10 = top.place(island_casp("xp", "gp", "out", "casp10"), b_c9[2] + 2 * W + 1.9, yb)
    tail = island_tail()
    a = tail.extent()
    b_bp = top.place(island_boost_p(), max(b_c10[2] + 2 * W + 1.9, a[2] - a[0] + 1.5), b_bn[3] + 1.0)
    b_a = top.place(tail, 0, max(b_pr[3], b_c9[3], b_c10[3]) + 2 * W + 1.9)
    bot_n, top_n = d.cmim(cell, capn_x + 0.6, yc + 0.6, 9.0, 9.0)
    bot_p, top_p = d.cmim(cell, b_bp[2] + 2.1, b_bp[1] + 0.6, 17.5, 17.5)

    # ota: xnl, xn down the left edge, clear of the pair's gate tracks; tail at the pair's side
    top.spine("xnl", 3.0, [y("sinks", "xnl"), y("casn", "xnl"), y("pair", "xnl")])
    top.spine("xn", 4.8, [y("sinks", "xn"), y("casn", "xn"), y("pair", "xn")])
    top.spine("xn", b_cn[2] + 0.65, [y("casn", "xn"), y("boost_n", "xn")])
    top.spine("tail", 7.5, [y("pair", "tail"), y("tail", "tail")])
    top.spine("d9", 16.0, [y("casn", "d9"), y("casp9", "d9"), y("tail", "d9")])
    top.spine("xpl", 18.0, [y("casp9", "xpl"), y("tail", "xpl")])
    x_xp = next(t[2] for t in top.tracks if t[0] == "xp" and b_a[1] < t[1] < b_a[3])
    top.spine("xp", x_xp, [y("casp10", "xp"), y("tail", "xp")])
    # M10's source to boost_p's input: a Metal2 jog in the gap between them
    x_j, y0, y1 = b_c10[2] + 1.45, y("casp10", "xp"), y("boost_p", "xp")
    top.reach("xp", y0, x_j)
    top.reach("xp", y1, x_j)
    d.wire(cell, 2, x_j, y0, x_j, y1)
    # out: up through the top mirror to the top edge, far from inn
    x_out = 25.5
    top.spine("out", x_out, [y("casn", "out"), y("casp10", "out")], b_a[3] + 0.3)

    # bias
    top.spine("vbn", b_bn[0] - 1.3, [y("sinks", "vbn", 0), y("sinks", "vbn", 1), y("boost_p", "vbn")])
    top.spine("vbp", 2.8, [y("tail", "vbp", 0), y("tail", "vbp", 1)])
    top.spine("vbp", 15.0, [y("tail", "vbp", 0), y("boost_n", "vbp")])

    # boosters
    top.spine("d1n", b_bn[0] + 1.25, [y("boost_n", "d1n", k) for k in range(3)])
    x_gnb = max(t[3] for t in top.tracks if t[0] == "gn_b")
    top.spine("gn_b", x_gnb, [y("boost_n", "gn_b", 0), y("boost_n", "gn_b", 1)])
    top.spine("d1p", b_bp[0] + 1.4, [y("boost_p", "d1p", k) for k in range(3)])
    x_gpb = b_bp[2] + 0.75
    top.spine("gp_b", x_gpb, [y("boost_p", "gp_b", 0), y("boost_p", "gp_b", 1)])
    # boost_p's cap: bottom plate (Metal5) gp_b, a tab to Via4, Via3 on the spine
    y_gpb = (y("boost_p", "gp_b", 0) + y("boost_p", "gp_b", 1)) / 2
    d.rect(cell, d.M5, x_gpb - 0.3, y_gpb - 0.4, bot_p[0] + 0.1, y_gpb + 0.4)
    d.stack(cell, x_gpb, y_gpb, 3, 5)
    # boost_n's cap: top plate gn_b, down onto the gn_b track carried left of boost_n
    y_gnb = y("boost_n", "gn_b", 1)
    x_cn = b_bn[0] - 0.35
    top.reach("gn_b", y_gnb, x_cn)
    plate_down(cell, x_cn, y_gnb, 2, (top_n[2] - 2.0, top_n[3] - 0.6, x_cn + 0.82, y_gnb + 0.82))

    # supplies
    x_vdd = b_a[2] - 0.5
    y_tv = b_a[1] + 8.0
    top.spine("vdd", x_vdd, [y("boost_n", "vdd"), y("boost_p", "vdd"), y("tail", "vdd", 1)], y_tv)
    # boost_p's cap: top plate vdd, a tab over to the vdd spine
    assert top_p[3] > y_tv - 0.32
    plate_down(cell, x_vdd, y_tv, 3, (x_vdd - 0.82, y_tv - 0.82, top_p[0] + 2.0, y_tv + 0.82))
    top.spine("vss", b_bn[0] + 0.35, [y("boost_n", "vss"), y("boost_p", "vss")])
    # boost_n's cap: bottom plate vss, Via4 and Via3 in its margin, on a spine to the sinks' vss
    x_vs, y_vs = capn_x + 0.3, yc + 0.3
    top.spine("vss", x_vs, [y("sinks", "vss")], y_vs)
    d.stack(cell, x_vs, y_vs, 3, 5)
    # casn's and boost_n's rings to the sinks' ring, in Metal1 over the gap
    for x0, x1 in ((b_cn[0] + 1.0, b_cn[2] - 1.0), (b_bn[0] + 0.5, b_bn[0] + 3.0)):
        d.rect(cell, d.M1, x0, b_d[3] - 0.4, x1, yc + 0.4)
    # inn: out to the left edge under a grounded Metal3 shield
    y_inn = y("pair", "inn")
    top.reach("inn", y_inn, b_pr[0] + 0.3)
    top.reach("inp", y("pair", "inp"), b_pr[0] + 0.3)
    top.spine("vss", 0.8, [y("sinks", "vss")], y_inn)
    d.rect(cell, d.M3, 0.65, y_inn - 0.3, top.track("inn", y_inn)[3] + 0.4, y_inn + 0.3)
    top.finish()

    # ports: a label on each net's metal
    def label(net, metal, x, yy):
        d.label(cell, metal, x - 0.1, yy - 0.1, x + 0.1, yy + 0.1, net)

    def end(net, yy, right=False):
        t = top.track(net, yy)
        return (t[3] if right else t[2]), t[1]

    label("vdd", 3, x_vdd, y_tv - 1.0)
    label("vss", 2, *end("vss", y("sinks", "vss")))
    label("inp", 2, *end("inp", y("pair", "inp")))
    label("inn", 2, *end("inn", y_inn))
    label("out", 3, x_out, b_a[3] + 0.2)
    label("vbp", 2, *end("vbp", y("tail", "vbp", 1)))
    label("vcp", 2, *end("vcp", y("casp9", "vcp")))
    label("vbn", 2, *end("vbn", y("sinks", "vbn", 0)))
    label("vcn", 2, *end("vcn", y("casn", "vcn")))
    label("vrn", 2, *end("vrn", y("boost_n", "vrn"), True))
    label("vrp", 2, *end("vrp", y("boost_p", "vrp")))
    label("gn", 2, *end("gn", y("casn", "gn"), True))
    label("gn_b", 2, *end("gn_b", y("boost_n", "gn_b", 0), True))
    label("gp", 2, *end("gp", y("casp10", "gp"), True))
    label("gp_b", 3, x_gpb, y_gpb + 1.0)
    return lib

"""fbnet drawn: Cfb and its gain-50 unit with their switches, the current-set pseudo-resistor with its
replicas and sinks, the reset."""
import gdstk

from layout.devices import (CNT, CNT_ACT, CNT_GATE, M1, M2, M3, M5, MIM, NWELL, PAD, TGO, TM1, TV1, VIA,
                            VIA1, VMIM, label, mos, rect, ring, snap, stack, tap, via, wire)

# sizes of ip/fbnet.spice
ML_W, ML_L = 0.3, 26.8                  # XML, XMR
RP_W, RP_L, RP_NG = 33.0, 10.0, 3       # XRL, XRR
SK_W, SK_L = 0.3, 10.0                  # XSL, XSR
RS_W, RS_L = 0.3, 1.0                   # XMRS
SW_W, SW_L = 0.3, 0.5                   # XSO, XSV (lv)
# drawn MIM: with XMRS's in junction and Magic's plate fringe, 20.0 fF in-out at tt
CFB_W, CFB_L = 3.56, 3.56
# the second unit, XCFB2: in-s 20.0 fF at tt with its own strip and the s switch
CFB2_W, CFB2_L = 3.58, 3.58
CB = 1.15                               # XCMV, XCMO: the least MIM (MIM.a 1.14, MIM.f 1.30 um2)

TV1_A, TV1_M5, TV1_D, TM1_A = 0.42, 0.1, 0.42, 1.64   # TV1.a, TV1.c, TV1.d, TM1.a
MIM_C, MIM_D = 0.6, 0.36                # MIM.c: Metal5 around the MIM; MIM.d: MIM around Vmim

NW_P = 0.62         # NW.c1: NWell around P+ in ThickGateOx; NW.e1 around its N+ tie
NW_GAP = 2.0        # NW.b1 1.8: PWell between the vcm and out wells
NW_N = 0.62         # NW.d1 / NW.f1: NWell to N+ or a substrate tie in ThickGateOx
TIE = 0.42          # tie and ring width
BAR = 1.5           # row to replica: room for both poly heads and their Metal1
ISLAND = 6.0        # out's and s's Metal5 islands to in's plates, edge to edge: less fringe on in
ISLAND_X = 1.0      # in's plates outside the ring
CFB_UP = 4.0        # Cfb and in's stack above XML's row, clear of the out well
HEAD = 0.16, 0.42   # Metal1 of mos()'s gate heads, from the active's edge
CB_GAP = 0.3        # mid's plate to the TopVia1 island of XCMV's or XCMO's top plate
SK_RING = 0.45      # a sink's N+ to the ring's P+: pSD.d 0.18 past the ring's pSD
CFB_GAP = 1.0       # Cfb's plate to XCFB2's, Metal5 (Mn.e 0.24 between wide plates)
SW_OFF = 1.0        # the lv switch row left of the plates' out strip


def finger(row, net, k=0):
    """The k-th Metal1 strip of net in a row: (x0, x1)."""
    return [(d0, d1) for n, d0, d1 in row.diffs if n == net][k]


def pad_via1(cell, x, y):
    """Via1 on a Metal1 strip running in x: end caps along it (V1.c1), 0.01 across (V1.c)."""
    h = VIA / 2
    rect(cell, VIA1, x - h, y - h, x + h, y + h)
    rect(cell, M1, x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)
    rect(cell, M2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def cfb(cell, xs, yc, w=CFB_W, l=CFB_L):
    """The MIM right of its top plate's Metal5 island at (xs, yc): one Vmim at the MIM's left edge
    and a TopMetal1 strip of the least width from it to a TopVia1 on the island. Returns the Metal5
    bottom plate's box.

    Magic puts TopMetal1-to-Metal5 fringe on the plate's rim wherever TopMetal1 comes near it; the
    drawn sizes are trimmed with it."""
    h = TV1_A / 2
    isl = h + TV1_M5
    x0 = snap(xs + isl + ISLAND + MIM_C)
    y0 = snap(yc - l / 2)
    rect(cell, MIM, x0, y0, x0 + w, y0 + l)
    plate = rect(cell, M5, x0 - MIM_C, y0 - MIM_C, x0 + w + MIM_C, y0 + l + MIM_C)
    vx = x0 + MIM_D + h
    rect(cell, VMIM, vx - h, yc - h, vx + h, yc + h)
    rect(cell, TV1, xs - h, yc - h, xs + h, yc + h)
    rect(cell, M5, xs - isl, yc - isl, xs + isl, yc + isl)
    # TopMetal1 covers Magic's contact region (Vmim grown by 0.36) or its edges add fringe
    rect(cell, TM1, xs - h - TV1_D, yc - TM1_A / 2, vx + h + TV1_D, yc + TM1_A / 2)
    return plate


def balance(cell, x, y, side, xt):
    """A balance MIM on mid's drain at (x, y), away from the rows' gap on side (1 up, -1 down):
    mid stacked up to a corner of the Metal5 plate, one Vmim, and TopMetal1 from it past the plate
    and across to a TopVia1 and a stack down at xt, on the replica's source strip."""
    h = TV1_A / 2
    pad_via1(cell, x, y)
    stack(cell, x, y, 2, 5)
    e = CB / 2 + MIM_C
    x1, y0 = x + PAD / 2, y - side * PAD / 2
    mx, my = x1 - e, y0 + side * e
    rect(cell, M5, x1 - 2 * e, y0, x1, y0 + side * 2 * e)
    rect(cell, MIM, mx - CB / 2, my - CB / 2, mx + CB / 2, my + CB / 2)
    rect(cell, VMIM, mx - h, my - h, mx + h, my + h)
    yt = y0 + side * (2 * e + CB_GAP + h + TV1_M5)
    rect(cell, TM1, mx - TM1_A / 2, my - side * (h + TV1_D), mx + TM1_A / 2, yt + side * TM1_A / 2)
    t0, t1 = sorted((mx, xt))
    rect(cell, TM1, t0 - TM1_A / 2, yt - TM1_A / 2, t1 + TM1_A / 2, yt + TM1_A / 2)
    rect(cell, TV1, xt - h, yt - h, xt + h, yt + h)
    rect(cell, M5, xt - h - TV1_M5, yt - h - TV1_M5, xt + h + TV1_M5, yt + h + TV1_M5)
    stack(cell, xt, yt, 1, 5)


def draw():
    lib = gdstk.Library("fbnet")
    c = lib.new_cell("fbnet")
    hv = dict(hv=True)

    # pseudo-resistor rows, gates aligned: XMRS and XMR below (out well), XML above (vcm well)
    y_lo = 0.0
    low = mos(c, "p", 0.0, y_lo, RS_W,
              [["in", ("rstb", RS_L), "out"], ["out", ("gr", ML_L), "mid"]], ML_L, gate_side="s", **hv)
    x_ml = [g for g in low.gates if g[0] == "gr"][0][1] - (CNT_ACT + CNT + CNT_GATE)
    y_ml = y_lo + ML_W + 2 * NW_P + NW_GAP
    xml = mos(c, "p", x_ml, y_ml, ML_W, [["in", "gl", "mid"]], ML_L, gate_side="n", **hv)

    # replicas: XRL above XML, XRR below XMR, mirrored; three fingers of RP_W / RP_NG
    fw = RP_W / RP_NG
    y_rl = y_ml + ML_W + BAR
    rep = [n for i in range(RP_NG + 1) for n in (("vcm", "gl")[i % 2], "gl")][:-1]
    xrl = mos(c, "p", 0.0, y_rl, fw, [rep], RP_L, gate_side="s", **hv)
    y_rr = y_lo - BAR - fw
    xrr = mos(c, "p", 0.0, y_rr, fw, [[n.replace("vcm", "out").replace("gl", "gr") for n in rep]],
              RP_L, gate_side="n", **hv)

    # well ties under the source buses
    y_vt = y_rl + fw + 0.6
    tap(c, "n", 0.0, y_vt, xrl.x1, y_vt + TIE)
    y_ot = y_rr - 0.6 - TIE
    tap(c, "n", 0.0, y_ot, xrr.x1, y_ot + TIE)
    for n, d0, d1 in xrl.diffs:
        if n == "vcm":
            rect(c, M1, d0, y_rl + fw - 0.1, d1, y_vt + 0.1)
        else:
            rect(c, M1, d0, y_rl - HEAD[1], d1, y_rl + 0.1)
    for n, d0, d1 in xrr.diffs:
        if n == "out":
            rect(c, M1, d0, y_ot + TIE - 0.1, d1, y_rr + 0.1)
        else:
            rect(c, M1, d0, y_rr + fw - 0.1, d1, y_rr + fw + HEAD[1])

    # gates: XML to XRL (gl), XMR to XRR (gr)
    xg = (x_ml + xml.x1) / 2
    rect(c, M1, xg - 0.15, y_ml + ML_W + HEAD[0], xg + 0.15, y_rl - HEAD[0])
    rect(c, M1, xg - 0.15, y_rr + fw + HEAD[0], xg + 0.15, y_lo - HEAD[0])

    # wells: vcm (XRL, XML), out (XRR, XMRS, XMR)
    rect(c, NWELL, -NW_P, y_rl - NW_P, xrl.x1 + NW_P, y_vt + TIE + NW_P)
    rect(c, NWELL, x_ml - NW_P, y_ml - NW_P, xml.x1 + NW_P, y_rl)
    rect(c, NWELL, -NW_P, y_ot - NW_P, xrr.x1 + NW_P, y_rr + fw + NW_P)
    rect(c, NWELL, -NW_P, y_rr + fw, low.x1 + NW_P, y_lo + RS_W + NW_P)

    # sinks in the PWell pocket right of the rows, past both rows' wells, gates (vnpr) facing
    x_sk = max(low.x1, xml.x1) + NW_P + NW_N
    y_sl = y_rl - NW_P - NW_N - SK_W
    xsl = mos(c, "n", x_sk, y_sl, SK_W, [["gl", "vnpr", "vss"]], SK_L, gate_side="s", **hv)
    y_sr = y_rr + fw + NW_P + NW_N
    xsr = mos(c, "n", x_sk, y_sr, SK_W, [["gr", "vnpr", "vss"]], SK_L, gate_side="n", **hv)
    d0, d1 = finger(xsl, "gl")
    rect(c, M1, d0, y_sl + SK_W - 0.1, d1, y_rl - HEAD[0])
    d0, d1 = finger(xsr, "gr")
    rect(c, M1, d0, y_rr + fw + HEAD[0], d1, y_sr + 0.1)
    xv = (xsl.gates[0][1] + xsl.gates[0][2]) / 2
    rect(c, M1, xv - 0.15, y_sr + SK_W + HEAD[0], xv + 0.15, y_sl - HEAD[0])

    # gain 50: XSL2 over XSL and XSR2 under XSR, each with its source switch beyond it, right of
    # the replicas' wells; gates away from the sinks, so each drain strip joins its replica's bar
    x_p = xrl.x1 + NW_P + NW_N
    y_p1 = y_rl - HEAD[0] + 0.45
    y_p2 = y_p1 + SK_W + 1.0
    xsl2 = mos(c, "n", x_p, y_p1, SK_W, [["xl", "vnpr", "gl"]], SK_L, gate_side="n", **hv)
    xgl = mos(c, "n", x_p, y_p2, SK_W, [["xl", "g", "vss"]], SK_L, gate_side="n", **hv)
    y_q1 = y_rr + fw + HEAD[0] - 0.45 - SK_W
    y_q2 = y_q1 - SK_W - 1.0
    xsr2 = mos(c, "n", x_p, y_q1, SK_W, [["xr", "vnpr", "gr"]], SK_L, gate_side="s", **hv)
    xgr = mos(c, "n", x_p, y_q2, SK_W, [["xr", "g", "vss"]], SK_L, gate_side="s", **hv)
    for sink, y, side in ((xsl2, y_p1, 1), (xsr2, y_q1, -1)):
        d0, d1 = finger(sink, sink.diffs[-1][0])
        y_bar = y_rl - HEAD[1] if side > 0 else y_rr + fw + HEAD[1]
        rect(c, M1, d0, y_bar, d1, y + SK_W / 2)
    # the switches' sources to the sinks, Metal2 from strip to strip
    for a, b, ya, yb in ((xsl2, xgl, y_p1, y_p2), (xsr2, xgr, y_q1, y_q2)):
        d0, d1 = a.diffs[0][1:]
        xc = (d0 + d1) / 2
        # each strip 0.25 on past its active, away from its gates, for M1.d's area
        for row, y in ((a, ya), (b, yb)):
            for n, e0, e1 in row.diffs:
                if n not in (row.diffs[0][0], "vss"):
                    continue
                lo, hi = (y - 0.25, y + SK_W / 2) if row.side == "n" else (y + SK_W / 2, y + SK_W + 0.25)
                rect(c, M1, e0, lo, e1, hi)
        pad_via1(c, xc, ya + SK_W / 2)
        pad_via1(c, xc, yb + SK_W / 2)
        wire(c, 2, xc, ya + SK_W / 2, xc, yb + SK_W / 2)
    # vnpr: Metal2 from XSR2's bar through the sinks' link to XSL2's bar
    yb_l, yb_r = xsl2.bars[0][3], xsr2.bars[0][3]
    for y in (yb_l, yb_r, (y_sr + SK_W + y_sl) / 2):
        via(c, 1, xv, y, pads=(False, True))
    wire(c, 2, xv, yb_r, xv, yb_l)

    # each replica's gate bar on to its last drain, past the bar, and to its sinks' drains
    for row, sinks, net, y0, y1 in ((xrl, (xsl, xsl2), "gl", y_rl - HEAD[1], y_rl - HEAD[0]),
                                    (xrr, (xsr, xsr2), "gr", y_rr + fw + HEAD[0], y_rr + fw + HEAD[1])):
        rect(c, M1, row.bars[0][2] - 0.3, y0, max([row.diffs[-1][2]] + [finger(k, net)[1] for k in sinks]), y1)

    # substrate ring around the devices: the replicas' wells or the sinks, whichever reach further
    rx0, ry0 = -NW_P - NW_N - TIE, y_ot - NW_P - NW_N - TIE
    rx1 = max(xrl.x1 + NW_P + NW_N, xsl.x1 + SK_RING, xgl.x1 + SK_RING) + TIE
    ry1 = y_vt + TIE + NW_P + NW_N + TIE
    ring(c, "p", rx0, ry0, rx1, ry1, TIE)
    for row, y in ((xsl, y_sl), (xsr, y_sr)):
        d0, d1 = finger(row, "vss")
        rect(c, M1, d0, y + 0.02, rx1 - 0.1, y + SK_W - 0.02)
    # the switches' vss on Metal2 to the ring
    for row, y in ((xgl, y_p2), (xgr, y_q2)):
        d0, d1 = finger(row, "vss")
        pad_via1(c, (d0 + d1) / 2, y + SK_W / 2)
        wire(c, 2, (d0 + d1) / 2, y + SK_W / 2, rx1 - TIE / 2, y + SK_W / 2)
        via(c, 1, rx1 - TIE / 2, y + SK_W / 2, pads=(False, True))
    rect(c, TGO, rx0 - 0.3, ry0 - 0.3, rx1 + 0.3, ry1 + 0.3)
    # g: Metal3 from XGR's bar up past XGL's to the top, then left over the ring
    x_gs = (xgl.bars[0][1] + xgl.bars[0][2]) / 2
    y_g3 = y_vt + TIE + 0.6
    for row in (xgl, xgr):
        via(c, 1, x_gs, row.bars[0][3], pads=(False, True))
        via(c, 2, x_gs, row.bars[0][3])
    wire(c, 3, x_gs, xgr.bars[0][3], x_gs, y_g3)

    # mid across the well gap, at the rows' right ends
    d0, d1 = finger(low, "mid")
    rect(c, M1, d0, y_lo + 0.1, d1, y_ml + 0.2)

    # mid balance, mirrored about the gap's centre line as the rows are: mid on the bottom plates
    # over its drains, XCMV's top plate to XRL's vcm strip nearest mid, XCMO's to XRR's out strip
    xm, yg = (d0 + d1) / 2, (y_lo + RS_W + y_ml) / 2
    for side, row, net in ((1, xrl, "vcm"), (-1, xrr, "out")):
        xt = min(((d0 + d1) / 2 for n, d0, d1 in row.diffs if n == net), key=lambda x: abs(x - xm))
        balance(c, xm, yg + side * (y_ml + ML_W / 2 - yg), side, xt)

    # in: XMRS's drain up the left edge to XML's source
    ix0, ix1 = finger(low, "in")
    rect(c, M1, ix0, y_lo + 0.1, ix1, y_ml + ML_W - 0.02)
    rect(c, M1, ix0, y_ml + 0.02, finger(xml, "in")[1], y_ml + ML_W - 0.02)
    xi, yi = (ix0 + ix1) / 2, y_ml + ML_W / 2
    pad_via1(c, xi, yi)

    # out: XMRS's source to XMR's source, down on Metal2 to the out bus
    a0, _ = finger(low, "out", 0)
    _, b1 = finger(low, "out", 1)
    rect(c, M1, a0, y_lo + 0.02, b1, y_lo + RS_W - 0.02)
    xo = (a0 + b1) / 2
    pad_via1(c, xo, y_lo + RS_W / 2)
    wire(c, 2, xo, y_lo + RS_W / 2, xo, y_ot + TIE / 2)
    pad_via1(c, xo, y_ot + TIE / 2)

    # Cfb and XCFB2 left of the ring, one above the other, their top plates' islands (out, s) in
    # a column ISLAND left of the plates; in on the bottom plates, out and s kept off in's side.
    # Top plates on the driven side: the model's 55 mohm on in left the amplifier with no Newton
    # operating point at the hot corners
    isl = TV1_A / 2 + TV1_M5
    ys = yi + CFB_UP
    xs = rx0 - ISLAND_X - max(CFB_W, CFB2_W) - 2 * MIM_C - ISLAND - isl
    plate = cfb(c, xs, ys)
    ys2 = plate[3] + CFB_GAP + MIM_C + CFB2_L / 2
    plate2 = cfb(c, xs, ys2, CFB2_W, CFB2_L)
    # in: Metal2 over the ring to Cfb's plate, up to Metal5 in its rim; the plates joined there
    xp = min(plate[2], plate2[2]) - MIM_C / 2
    wire(c, 2, xi, yi, xi, ys)
    wire(c, 2, xi, ys, xp, ys)
    stack(c, xp, ys, 2, 5)
    rect(c, M5, xp - MIM_C / 2, plate[3] - 0.1, xp + MIM_C / 2, plate2[1] + 0.1)

    # the lv switches left of the island column, gates below: out, s and vcm strips go up, out and
    # s to their islands on Metal5, vcm on Metal2 over the ring to XRL's tie
    seg = [["out", "g", "s", "gb", "vcm"]]
    length = mos(gdstk.Cell("probe"), "n", 0.0, 0.0, SW_W, seg, SW_L).x1
    y_o, y_s = plate[3] - 0.6, plate2[1] + 0.8
    y_w = y_o - 0.9
    sw = mos(c, "n", xs - 0.5 - SW_OFF - length, y_w, SW_W, seg, SW_L, gate_side="s")
    # out: Cfb's island down the column and across to the out bus
    rect(c, M5, xs - 0.5, y_ot - 0.3, xs + 0.5, y_o + 0.3)
    rect(c, M5, xs - 0.5, y_ot - 0.3, xo - 1.0, y_ot + TIE + 0.3)
    stack(c, xo - 1.5, y_ot + TIE / 2, 1, 5)
    for net, y, top in (("out", y_o, 5), ("s", y_s, 5), ("vcm", y_o, 2)):
        d0, d1 = finger(sw, net)
        xc = (d0 + d1) / 2
        rect(c, M1, d0, y_w + SW_W - 0.1, d1, y)
        stack(c, xc, y, 1, top)
        if net == "out":
            rect(c, M5, xc - 0.3, y - 0.3, xs, y + 0.3)
        elif net == "s":
            rect(c, M5, xc - 0.3, y - 0.3, xs + 0.5, y + 0.3)
            rect(c, M5, xs - 0.5, y - 0.3, xs + 0.5, ys2)
        else:
            y_vc = y_vt + TIE / 2
            wire(c, 2, xc, y, xc, y_vc)
            wire(c, 2, xc, y_vc, 0.5, y_vc)
            via(c, 1, 0.5, y_vc, pads=(False, True))
    # g: from its bar down and left on Metal2, up on Metal3 and across to the switches' Metal3
    bg = [b for b in sw.bars if b[0] == "g"][0]
    xb = (bg[1] + bg[2]) / 2
    x_g3 = sw.x0 - 1.0
    via(c, 1, xb, bg[3], pads=(False, True))
    wire(c, 2, xb, bg[3], xb, y_w - 1.0)
    wire(c, 2, xb, y_w - 1.0, x_g3, y_w - 1.0)
    stack(c, x_g3, y_w - 1.0, 2, 3)
    wire(c, 3, x_g3, y_w - 1.0, x_g3, y_g3)
    wire(c, 3, x_g3, y_g3, x_gs, y_g3)

    # rstb out to the left at its gate head
    rb = [b for b in low.bars if b[0] == "rstb"][0]
    rect(c, M1, rx0 + TIE + 0.4, rb[3] - 0.13, rb[2], rb[3] + 0.13)

    # ports
    label(c, 1, ix0, yi - 1.2, ix1, yi - 0.6, "in")
    label(c, 1, 3.0, y_ot + 0.05, 4.0, y_ot + TIE - 0.05, "out")
    label(c, 1, 1.0, y_vt + 0.05, 2.0, y_vt + TIE - 0.05, "vcm")
    label(c, 1, rx0 + 0.05, 0.0, rx0 + TIE - 0.05, 1.0, "vss")
    yv = (y_sr + SK_W + y_sl) / 2
    label(c, 1, xv - 0.1, yv - 0.25, xv + 0.1, yv + 0.25, "vnpr")
    label(c, 1, rx0 + TIE + 0.45, rb[3] - 0.1, rx0 + TIE + 0.9, rb[3] + 0.1, "rstb")
    for net in ("g", "gb"):
        b = [b for b in sw.bars if b[0] == net][0]
        label(c, 1, b[1] + 0.05, b[3] - 0.1, b[2] - 0.05, b[3] + 0.1, net)
    return lib

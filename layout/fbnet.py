"""fbnet drawn: Cfb, the current-set pseudo-resistor with its replicas and sinks, the reset."""
import gdstk

from layout.devices import (CNT, CNT_ACT, CNT_GATE, M1, M2, M5, MIM, NWELL, PAD, TGO, TM1, TV1, VIA,
                            VIA1, VMIM, label, mos, rect, ring, snap, stack, tap, wire)

# sizes of ip/fbnet.spice
ML_W, ML_L = 0.3, 26.8                  # XML, XMR
RP_W, RP_L, RP_NG = 33.0, 10.0, 3       # XRL, XRR
SK_W, SK_L = 0.3, 10.0                  # XSL, XSR
RS_W, RS_L = 0.3, 1.0                   # XMRS
# drawn MIM: with XMRS's in junction and Magic's plate fringe, 20.0 fF in-out at tt
CFB_W, CFB_L = 3.565, 3.565
CB = 1.15                               # XCMV, XCMO: the least MIM (MIM.a 1.14, MIM.f 1.30 um2)

TV1_A, TV1_M5, TV1_D, TM1_A = 0.42, 0.1, 0.42, 1.64   # TV1.a, TV1.c, TV1.d, TM1.a
MIM_C, MIM_D = 0.6, 0.36                # MIM.c: Metal5 around the MIM; MIM.d: MIM around Vmim

NW_P = 0.62         # NW.c1: NWell around P+ in ThickGateOx; NW.e1 around its N+ tie
NW_GAP = 2.0        # NW.b1 1.8: PWell between the vcm and out wells
NW_N = 0.62         # NW.d1 / NW.f1: NWell to N+ or a substrate tie in ThickGateOx
TIE = 0.42          # tie and ring width
BAR = 1.5           # row to replica: room for both poly heads and their Metal1
ISLAND = 6.0        # in's Metal5 island to the out plate, edge to edge: less fringe on in
ISLAND_X = 1.0      # in's stack outside the ring
CFB_UP = 4.0        # Cfb and in's stack above XML's row, clear of the out well
HEAD = 0.16, 0.42   # Metal1 of mos()'s gate heads, from the active's edge
CB_GAP = 0.3        # mid's plate to the TopVia1 island of XCMV's or XCMO's top plate
SK_RING = 0.45      # a sink's N+ to the ring's P+: pSD.d 0.18 past the ring's pSD


def finger(row, net, k=0):
    """The k-th Metal1 strip of net in a row: (x0, x1)."""
    return [(d0, d1) for n, d0, d1 in row.diffs if n == net][k]


def pad_via1(cell, x, y):
    """Via1 on a Metal1 strip running in x: end caps along it (V1.c1), 0.01 across (V1.c)."""
    h = VIA / 2
    rect(cell, VIA1, x - h, y - h, x + h, y + h)
    rect(cell, M1, x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)
    rect(cell, M2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def cfb(cell, xs, ys):
    """The MIM left of in's Metal5 island at (xs, ys): one Vmim at its right edge and a TopMetal1
    strip of the least width from it to a TopVia1 on the island. Returns the Metal5 plate's box.

    Magic puts TopMetal1-to-Metal5 fringe on the plate's rim wherever TopMetal1 comes near it: the
    kit's full top plate adds 0.14 fF, one cut at the edge with this strip 0.17 fF to 6 um out."""
    h = TV1_A / 2
    isl = h + TV1_M5
    x1 = snap(xs - isl - ISLAND - MIM_C)
    x0, y0 = x1 - CFB_W, snap(ys - CFB_L / 2)
    rect(cell, MIM, x0, y0, x1, y0 + CFB_L)
    plate = rect(cell, M5, x0 - MIM_C, y0 - MIM_C, x1 + MIM_C, y0 + CFB_L + MIM_C)
    vx = x1 - MIM_D - h
    rect(cell, VMIM, vx - h, ys - h, vx + h, ys + h)
    rect(cell, TV1, xs - h, ys - h, xs + h, ys + h)
    rect(cell, M5, xs - isl, ys - isl, xs + isl, ys + isl)
    # TopMetal1 covers Magic's contact region (Vmim grown by 0.36) or its edges add fringe
    rect(cell, TM1, vx - h - TV1_D, ys - TM1_A / 2, xs + h + TV1_D, ys + TM1_A / 2)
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

    # each replica's gate bar on to its last drain, past the bar, and to its sink's drain
    for row, sink, net, y0, y1 in ((xrl, xsl, "gl", y_rl - HEAD[1], y_rl - HEAD[0]),
                                   (xrr, xsr, "gr", y_rr + fw + HEAD[0], y_rr + fw + HEAD[1])):
        rect(c, M1, row.bars[0][2] - 0.3, y0, max(row.diffs[-1][2], finger(sink, net)[1]), y1)

    # substrate ring around the devices: the replicas' wells or the sinks, whichever reach further
    rx0, ry0 = -NW_P - NW_N - TIE, y_ot - NW_P - NW_N - TIE
    rx1 = max(xrl.x1 + NW_P + NW_N, xsl.x1 + SK_RING) + TIE
    ry1 = y_vt + TIE + NW_P + NW_N + TIE
    ring(c, "p", rx0, ry0, rx1, ry1, TIE)
    for row, y in ((xsl, y_sl), (xsr, y_sr)):
        d0, d1 = finger(row, "vss")
        rect(c, M1, d0, y + 0.02, rx1 - 0.1, y + SK_W - 0.02)
    rect(c, TGO, rx0 - 0.3, ry0 - 0.3, rx1 + 0.3, ry1 + 0.3)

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

    # Cfb left of the ring; its top plate's strip ends on in's island
    xs, ys = rx0 - ISLAND_X, yi + CFB_UP
    plate = cfb(c, xs, ys)
    # in: Metal2 over the ring to the island, up to Metal5
    wire(c, 2, xi, yi, xi, ys)
    wire(c, 2, xi, ys, xs, ys)
    stack(c, xs, ys, 2, 5)
    # out: the bottom plate down its far edge and across to the out bus
    rect(c, M5, plate[0], y_ot - 0.3, plate[0] + 1.0, plate[1] + 0.1)
    rect(c, M5, plate[0], y_ot - 0.3, xo - 1.0, y_ot + TIE + 0.3)
    stack(c, xo - 1.5, y_ot + TIE / 2, 1, 5)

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
    return lib

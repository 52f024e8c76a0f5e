#!/usr/bin/env python3
"""Measure SG13G2's latch-up tie distance and wide-metal spacing on a GDS's top cell, flattened.

Usage: python3 layout/rules.py FILE.gds [FILE.gds ...]
"""
import os
import sys
import xml.etree.ElementTree as ET

import gdstk
import numpy as np

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GRID = 1e-3                 # um, the kit's database unit
EPS = 1e-4                  # um, keeps "wider than" strict on the 1 nm grid

# LU.b: any portion of N+Activ in PWell within this of a pSD-PWell tie
LU_B = 20.0

# (rule, layer, space, wider than, parallel run more than), all um, as the kit words them:
# "min. space of lines if at least one line is wider than W and the parallel run is more than L"
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [(f"M{n}.{r}", f"Metal{n}", s, w, run)
     for n in range(2, 6)
     for r, s, w, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))] + [
    # a recommended rule in the kit's deck; IND regions do not count as wide
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

NEEDED = ["Activ.drawing", "GatPoly.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
          "PWell.block", "Cont.drawing", "IND.drawing",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
          "Metal5.drawing", "TopMetal2.drawing"]


class Unusable(Exception):
    """The file, its top cell or a layer that a check needs can't be read: the check can't run."""


def layer_map(path=LYP):
    """Name ('Metal1.drawing') -> (layer, datatype), from the kit's KLayout layer properties."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise Unusable(f"the kit's layer map {path} can't be read: {e}")
    names = {}
    for p in root.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name and src and "/" in src:
            layer, dtype = src.split("@")[0].split("/")
            names[name] = (int(layer), int(dtype))
    missing = [n for n in NEEDED if n not in names]
    if missing:
        raise Unusable(f"the kit's layer map names no {', '.join(missing)}")
    return names


def top_cell(path):
    try:
        lib = gdstk.read_gds(path, unit=1e-6)
    except OSError as e:
        raise Unusable(f"not a readable GDS ({e})")
    tops = lib.top_level()
    stem = os.path.splitext(os.path.basename(path))[0]
    if len(tops) > 1:
        tops = [c for c in tops if c.name == stem]
    if len(tops) != 1:
        raise Unusable("no top cell" if not lib.top_level() else
                       f"{len(lib.top_level())} top cells and none named {stem}")
    return tops[0]


def layers(cell, names):
    """Flattened polygons of each needed layer; a datatype the map does not name is refused."""
    polys = cell.get_polygons()
    known = {}
    for layer, dtype in names.values():
        known.setdefault(layer, set()).add(dtype)
    wanted = {names[n][0] for n in NEEDED}
    strange = sorted({(p.layer, p.datatype) for p in polys
                      if p.layer in wanted and p.datatype not in known[p.layer]})
    if strange:
        raise Unusable("shapes on a needed layer with a datatype the kit does not name: "
                       + ", ".join(f"{l}/{d}" for l, d in strange))
    out = {}
    for n in NEEDED:
        ld = names[n]
        out[n.split(".")[0] if n.endswith(".drawing") else n] = [
            p for p in polys if (p.layer, p.datatype) == ld]
    return out


def bool_(a, b, op):
    return gdstk.boolean(a, b, op, precision=GRID / 10)


def place(points):
    lo, hi = np.min(points, axis=0), np.max(points, axis=0)
    return tuple(float(v) for v in np.round((lo + hi) / 2, 3))


def lu_b(lay):
    """Parts of N+ diffusion in PWell farther than LU_B from every contacted substrate tie.

    In SG13G2 Activ is N+ unless pSD covers it (nSD:block takes the implant away); PWell is
    wherever NWell and PWell:block are not. A tie is P+ Activ in PWell off the gate poly,
    with a contact on it."""
    outside = lay["NWell"] + lay["PWell.block"]
    nplus = bool_(bool_(lay["Activ"], lay["pSD"] + lay["nSD.block"], "not"), outside, "not")
    pplus = bool_(bool_(lay["Activ"], lay["pSD"], "and"), outside + lay["GatPoly"], "not")
    ties = [t for t in pplus if bool_(t, lay["Cont"], "and")]
    reach = gdstk.offset(ties, LU_B, join="round", tolerance=1000, precision=GRID / 10,
                         use_union=True) if ties else []
    far = bool_(nplus, reach, "not")
    return [("LU.b", place(p.points), f"N+ diffusion farther than {LU_B:g} um from a substrate tie")
            for p in far if p.area() > GRID ** 2]


def edges(polys, layer):
    """Boundary edges of the merged shapes as (axis, coordinate, lo, hi, normal sign).

    axis 0: an edge along y at x = coordinate, its outward normal +-x; axis 1: along x.
    The merged polygons carry holes on zero-width cuts, whose two sides cancel here."""
    raw = {}
    for p in bool_(polys, [], "or"):
        pts = np.round(p.points / GRID).astype(np.int64)
        if p.area() == 0:
            continue
        x, y = pts[:, 0], pts[:, 1]
        ccw = np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y) > 0
        for (x0, y0), (x1, y1) in zip(pts, np.roll(pts, -1, axis=0)):
            if x0 == x1 and y0 == y1:
                continue
            if x0 != x1 and y0 != y1:
                raise Unusable(f"{layer} has an edge off the axes near ({x0 * GRID:.3f}, "
                               f"{y0 * GRID:.3f}); the spacing check measures Manhattan shapes")
            if x0 == x1:    # along y: outward +x when going up on a ccw boundary
                sign = (1 if y1 > y0 else -1) * (1 if ccw else -1)
                raw.setdefault((0, x0), []).append((min(y0, y1), max(y0, y1), sign))
            else:           # along x: outward +y when going left on a ccw boundary
                sign = (1 if x1 < x0 else -1) * (1 if ccw else -1)
                raw.setdefault((1, y0), []).append((min(x0, x1), max(x0, x1), sign))
    out = []
    for (axis, c), segs in raw.items():
        cuts = sorted({v for lo, hi, _ in segs for v in (lo, hi)})
        run = None
        for a, b in zip(cuts, cuts[1:]):
            net = sum(s for lo, hi, s in segs if lo <= a and b <= hi)
            if run and run[1] == a and run[2] == net:
                run[1] = b
                continue
            if run and run[2]:
                out.append((axis, c, run[0], run[1], run[2]))
            run = [a, b, net]
        if run and run[2]:
            out.append((axis, c, run[0], run[1], run[2]))
    return np.array(out, dtype=np.int64).reshape(-1, 5)


def spacing(lay):
    found = []
    for rule, layer, space, wider, run in SPACING:
        metal = lay[layer]
        if not metal:
            continue
        shapes = bool_(metal, lay["IND"], "not") if rule == "TM2.bR" else metal
        half = wider / 2 + EPS
        core = gdstk.offset(shapes, -half, precision=EPS, use_union=True)
        wide = gdstk.offset(core, half, precision=EPS, use_union=True) if core else []
        if not wide:
            continue
        m, w = edges(metal, layer), edges(wide, layer)
        s, r = round(space / GRID), round(run / GRID)
        for e in w:
            axis, c, lo, hi, n = e
            f = m[(m[:, 0] == axis) & (m[:, 4] == -n)]
            gap = (f[:, 1] - c) * n
            overlap = np.minimum(f[:, 3], hi) - np.maximum(f[:, 2], lo)
            for g in f[(gap > 0) & (gap < s) & (overlap > r)]:
                a, b = sorted((c, g[1]))
                lo2, hi2 = max(lo, g[2]), min(hi, g[3])
                box = [(a, lo2), (b, hi2)] if axis == 0 else [(lo2, a), (hi2, b)]
                found.append((rule, place(np.array(box) * GRID),
                              f"{(b - a) * GRID:.3f} um space beside a line wider than "
                              f"{wider:g} um over {(hi2 - lo2) * GRID:.3f} um (min {space:g})"))
    return sorted(set(found))


def check(path, names):
    cell = top_cell(path)
    lay = layers(cell, names)
    return cell.name, lu_b(lay) + spacing(lay)


def main(argv):
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__.strip())
        return 0 if argv else 2
    rules = "LU.b, " + ", ".join(r[0] for r in SPACING)
    worst = 0
    try:
        names = layer_map()
    except Unusable as e:
        print(f"rules: {e}")
        return 2
    for path in argv:
        try:
            top, found = check(path, names)
        except Unusable as e:
            print(f"{path}: can't check: {e}")
            worst = 2
            continue
        for rule, (x, y), what in found:
            print(f"{rule}\t({x:.3f}, {y:.3f})\t{what}")
        verdict = f"{len(found)} violations" if found else "clean"
        print(f"{path}: {top}: {verdict} ({rules})")
        worst = max(worst, 1 if found else 0)
    return worst


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

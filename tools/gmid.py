#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos, generated in ngspice.

For each device and length the deck sweeps |Vgs| at a fixed |Vds| (and at
|Vds| +- dVds for gds), source and bulk at 0 V.  From the drain current:

    gm     = dId/dVgs                      (central difference)
    gm/ID  = gm / Id
    ID/W   = Id / W                        (A/um)
    gm/gds = gm / ((Id(Vds+dV) - Id(Vds-dV)) / (2 dV))
    Vdsat  = the model's own vdss

Decks, logs and tables go into --out (default build/gmid), never into the
source tree.  Usage:

    python3 tools/gmid.py --corner tt --lengths 0.13,0.5,1,2 --out build/gmid
    python3 tools/gmid.py --at 10,15,20      # also print rows at these gm/ID
"""
import argparse
import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools.corners import kit_dir, prepare  # noqa: E402

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
COLUMNS = ("vgs", "id", "id_w", "gm_id", "gm_gds", "vdsat")


class GmidError(RuntimeError):
    """ngspice failed or wrote something that is not a table."""


def deck(dev, length, corner, temp, w, vds, dvds, vmax, step, prefix):
    """Plain ngspice deck: three |Vgs| sweeps at Vds - dV, Vds, Vds + dV."""
    sub = DEVICES[dev]
    s = -1.0 if dev == "pmos" else 1.0      # PMOS: drive gate and drain negative
    inst = f"@n.xm1.n{sub}[vdss]"
    lines = [
        f"* gm/ID sweep {sub} L={length}u corner={corner} T={temp}",
        f".lib {os.path.join(kit_dir(), 'models', 'cornerMOSlv.lib')} mos_{corner}",
        f".temp {temp}",
        ".options reltol=1e-5 abstol=1e-15",
        f"XM1 d g 0 0 {sub} w={w}u l={length}u ng=1",
        f"Vd d 0 {s * vds}",
        "Vg g 0 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save i(vd) {inst}",
    ]
    for tag, v in (("lo", vds - dvds), ("hi", vds + dvds), ("mid", vds)):
        lines += [
            f"alter vd dc={s * v}",
            f"dc vg 0 {s * vmax} {s * step}",
            f"wrdata {prefix}_{tag}.txt i(vd)" + (f" {inst}" if tag == "mid" else ""),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path, ncols):
    """Numeric whitespace table written by wrdata (header line, then rows)."""
    if not os.path.isfile(path):
        raise GmidError(f"missing ngspice output {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f):
            parts = line.split()
            if not parts or (n == 0 and not _isnum(parts[0])):
                continue
            if len(parts) != ncols or not all(_isnum(p) for p in parts):
                raise GmidError(f"{path}:{n + 1}: not a row of {ncols} numbers: {line.strip()!r}")
            rows.append([float(p) for p in parts])
    a = np.array(rows)
    if a.shape[0] < 5 or not np.all(np.isfinite(a)):
        raise GmidError(f"{path}: too few rows or non-finite values")
    return a


def _isnum(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def derive(vgs, id_mid, id_lo, id_hi, dvds, w, vdsat):
    """Table columns from |Vgs| and |Id| at Vds, Vds - dV, Vds + dV."""
    vgs, id_mid = np.abs(vgs), np.abs(id_mid)
    if np.any(np.diff(vgs) <= 0):
        raise GmidError("Vgs sweep not monotonic")
    gm = np.gradient(id_mid, vgs)
    gds = (np.abs(id_hi) - np.abs(id_lo)) / (2.0 * dvds)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_gds = np.where(gds > 0, gm / gds, np.nan)
    return {"vgs": vgs, "id": id_mid, "id_w": id_mid / w, "gm_id": gm / id_mid,
            "gm_gds": gm_gds, "vdsat": np.abs(vdsat)}


def run(dev, length, args):
    prefix = os.path.join(args.out, f"{dev}_{args.corner}_T{args.temp:g}_L{length:g}")
    with open(prefix + ".cir", "w") as f:
        f.write(deck(dev, length, args.corner, args.temp, args.w, args.vds, args.dvds,
                     args.vmax, args.step, os.path.basename(prefix)))
    for tag in ("lo", "mid", "hi"):
        if os.path.exists(f"{prefix}_{tag}.txt"):
            os.remove(f"{prefix}_{tag}.txt")
    with open(prefix + ".log", "w") as log:
        subprocess.run(["ngspice", "-b", os.path.basename(prefix) + ".cir"], cwd=args.out,
                       stdout=log, stderr=subprocess.STDOUT, check=False)
    mid = read_table(prefix + "_mid.txt", 3)
    lo = read_table(prefix + "_lo.txt", 2)
    hi = read_table(prefix + "_hi.txt", 2)
    if not (len(lo) == len(mid) == len(hi)):
        raise GmidError(f"{prefix}: sweeps of unequal length")
    # skip the first points: |Id| there is leakage, not channel current
    t = derive(mid[:, 0], mid[:, 1], lo[:, 1], hi[:, 1], args.dvds, args.w, mid[:, 2])
    keep = t["vgs"] >= 0.1
    t = {k: v[keep] for k, v in t.items()}
    np.savetxt(prefix + ".tsv", np.column_stack([t[c] for c in COLUMNS]),
               header="\t".join(COLUMNS) + f"   (|Vds|={args.vds} V, W={args.w} um, A, A/um, V)",
               fmt="%.5g", delimiter="\t")
    return t


def at_gmid(t, target):
    """Row where gm/ID falls to target (above threshold side of the gm/ID peak)."""
    i0 = int(np.nanargmax(t["gm_id"]))
    g = t["gm_id"][i0:]
    if not (g.min() <= target <= g.max()):
        return None
    k = int(np.argmin(np.abs(g - target))) + i0
    return {c: float(t[c][k]) for c in COLUMNS}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="tt", help="mos corner: tt ss ff sf fs")
    p.add_argument("--temp", type=float, default=27.0)
    p.add_argument("--lengths", default="0.13,0.3,0.5,1,2", help="um, comma separated")
    p.add_argument("--devices", default="nmos,pmos")
    p.add_argument("--vds", type=float, default=0.3, help="|Vds| of the table, V")
    p.add_argument("--dvds", type=float, default=0.01)
    p.add_argument("--w", type=float, default=5.0, help="um")
    p.add_argument("--vmax", type=float, default=1.2)
    p.add_argument("--step", type=float, default=0.005)
    p.add_argument("--at", default="", help="print rows at these gm/ID, 1/V")
    p.add_argument("--out", default=os.path.join("build", "gmid"))
    args = p.parse_args(argv)
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice not on PATH")
    prepare(args.out)          # the kit's .spiceinit, one thread, PDK=ihp-sg13g2
    targets = [float(x) for x in args.at.split(",") if x]
    for dev in args.devices.split(","):
        for length in (float(x) for x in args.lengths.split(",")):
            t = run(dev, length, args)
            for g in targets:
                r = at_gmid(t, g)
                if r:
                    print(f"{dev} L={length:g}u {args.corner} gm/ID={r['gm_id']:5.1f}  "
                          f"ID/W={r['id_w'] * 1e6:8.4f} uA/um  gm/gds={r['gm_gds']:6.1f}  "
                          f"Vdsat={r['vdsat'] * 1e3:4.0f} mV  |Vgs|={r['vgs']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

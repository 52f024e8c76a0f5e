#!/usr/bin/env python3
"""The node inn at the five locked corners: the currents that decide its DC level.

One ngspice operating point per corner (schematic devices of the kit, one device per probe):
  ig_pair    gate current of one input PMOS of the OTA (ip/ota.spice's M2 geometry) at its bias:
             gate 0.44 V, source 0.95 V, drain 0.15 V, well on the source; flows into inn
  ig_pair_op the same device at its operating point in cfamp at tt (source 0.867 V, drain 0.25 V)
  ij_inn     an hv NMOS sink 0.3u/10u (the first revision's servo sink) fully off, drain on inn
             at 0.44 V: its junction and channel floor, the least current it sinks from inn
  ipr_lv_0   plain thin-oxide pseudo-resistor unit (lv PMOS 0.15u/10u, gate on its source),
             Vsd = 10 mV: how far a plain pseudo-resistor spreads over the corners
  ipr_lv_ov  gate-overlap tunnelling of that unit at Vsg = 0.1 V, ends at 0.44 V (the current
             that makes thin-oxide pseudo-resistors unusable at fA)
  ipr_hv_0   the same for the thick-oxide unit of fbnet (hv PMOS 0.3u/13.4u), Vsg = 0
  ipr_hv_15  the hv unit at Vsg = 0.15 V (fbnet's replica bias at tt), Vsd = 10 mV
  inoff_lv   lv NMOS 0.15u/10u off current (Vgs = 0, Vds = 0.44 V): why the pA sinks are hv
Usage: python3 tools/inn_study.py [--out build/inn]   (magnitudes, printed in fA)
Directions: the pair's gate current flows out of the gate into inn; the sink's junction current
flows from inn to vss; the overlap current of a thin-oxide pseudo-resistor flows from its channel
into its gate.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.corners import CORNERS, fell_back, header  # noqa: E402

PROBES = {
    "ig_pair": ("vs1 s1 0 0.95\nvg1 g1 0 0.44\nvd1 d1 0 0.15\n"
                "xm1 d1 g1 s1 s1 sg13_lv_pmos w=12u l=0.5u ng=2", "-i(vg1)"),
    "ig_pair_op": ("vs8 s8 0 0.867\nvg8 g8 0 0.44\nvd8 d8 0 0.25\n"
                   "xm8 d8 g8 s8 s8 sg13_lv_pmos w=12u l=0.5u ng=2", "-i(vg8)"),
    "ij_inn": ("vd2 d2 0 0.44\nxm2 d2 0 0 0 sg13_hv_nmos w=0.3u l=10u", "i(vd2)"),
    "ipr_lv_0": ("vs3 s3 0 0.45\nvd3 d3 0 0.44\nxm3 d3 s3 s3 s3 sg13_lv_pmos w=0.15u l=10u",
                 "-i(vd3)"),
    "ipr_lv_ov": ("vs4 s4 0 0.44\nvg4 g4 0 0.34\nxm4 s4 g4 s4 s4 sg13_lv_pmos w=0.15u l=10u",
                  "-i(vg4)"),
    "ipr_hv_0": ("vs5 s5 0 0.45\nvd5 d5 0 0.44\nxm5 d5 s5 s5 s5 sg13_hv_pmos w=0.3u l=13.4u",
                 "-i(vd5)"),
    "ipr_hv_15": ("vs6 s6 0 0.45\nvg6 g6 0 0.30\nvd6 d6 0 0.44\n"
                  "xm6 d6 g6 s6 s6 sg13_hv_pmos w=0.3u l=13.4u", "-i(vd6)"),
    "inoff_lv": ("vd7 d7 0 0.44\nxm7 d7 0 0 0 sg13_lv_nmos w=0.15u l=10u", "i(vd7)"),
}

LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def deck(corner, out):
    body = "\n".join(p[0] for p in PROBES.values())
    prints = "\n".join(f"let {k} = {p[1]}\necho {k} = $&{k}" for k, p in PROBES.items())
    return (f"* inn study, corner {corner}\n{header(corner, out, include_ip=False)}{body}\n"
            f".control\nop\n{prints}\n.endc\n.end\n")


def parse(log):
    """{probe: amperes} from the echoed lines; every probe present and numeric."""
    vals = {}
    for line in log.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in PROBES:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                raise StudyError(f"not a number: {line.strip()!r}") from None
    missing = [k for k in PROBES if k not in vals]
    if missing:
        raise StudyError("no value for " + ", ".join(missing))
    if fell_back(log) or re.search(r"^error", log, re.I | re.M):
        raise StudyError("ngspice error or transient-op fallback in the study's log")
    return vals


def run(corner, out):
    d = os.path.join(out, corner)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "inn.sp"), "w") as f:
        f.write(deck(corner, d))
    r = subprocess.run(["ngspice", "-b", "inn.sp"], cwd=d, capture_output=True, text=True)
    return parse(r.stdout + r.stderr)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "inn"))
    a = ap.parse_args(argv)
    rows = {c: run(c, a.out) for c in CORNERS}
    print("inn study (schematic devices, ngspice, tools/inn_study.py), currents in fA")
    print(f"{'probe':10s}" + "".join(f"{c:>11s}" for c in rows))
    for k in PROBES:
        print(f"{k:10s}" + "".join(f"{abs(rows[c][k]) * 1e15:11.4g}" for c in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

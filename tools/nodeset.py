#!/usr/bin/env python3
"""Write benches/nodeset.inc and benches/nodeset_open.inc: the operating point of cfamp at tt as
.nodeset lines, the starting guess of every bench's operating point.

Why: inn is held at DC only by fA-level devices (fbnet's pseudo-resistor) and by the servo, so
the DC loop through the OTA (A0 ~ 4e4) and the servo sees a nearly singular Jacobian; from
ngspice's default guess, gmin and source stepping fail and the run falls back to a transient
operating point (which the benches refuse). From a guess near the solution Newton converges at
once. The guess is found in three runs at tt, with the bench sources of benches/:
  1. cfamp without fbnet (the servo alone closes the DC loop; converges by source stepping);
  2. fbnet, bias and pbias alone, with inn and out held at step 1's levels: fbnet's nodes;
  3. the whole cfamp from the merged guess: must converge without a fallback; its node
     voltages are written out.
The files are generated: do not edit them by hand; rerun `make nodeset` after a circuit change.
Usage: python3 tools/nodeset.py [--corner tt] [--out build/nodeset]
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.corners import fell_back, header  # noqa: E402

SOURCES = """\
vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k
vin0 vin0 0    0.44
rin  vin0 vin  10k
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg
cl   out  0    1p
"""
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-15\n"
IC = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")


class NodesetError(RuntimeError):
    pass


def ip_text(drop=None):
    """ip/cfamp.spice with absolute includes, optionally without the instance line `drop`."""
    lines = []
    with open(os.path.join(ROOT, "ip", "cfamp.spice")) as f:
        for line in f:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m:
                line = f".include {os.path.join(ROOT, 'ip', m.group(1))}\n"
            elif drop and line.split()[:1] == [drop]:
                line = "* (left out for this step) " + line
            lines.append(line)
    return "".join(lines)


def parse_ic(text):
    """{node: volts} from ngspice's wrnodev output; every line numeric."""
    nodes = {}
    for line in text.splitlines():
        if not line.startswith(".ic"):
            continue
        m = IC.match(line.strip())
        if not m:
            raise NodesetError(f"unreadable line: {line.strip()!r}")
        try:
            nodes[m.group(1)] = float(m.group(2))
        except ValueError:
            raise NodesetError(f"not a number: {line.strip()!r}") from None
    if not nodes:
        raise NodesetError("no node voltages written")
    return nodes


def operating_point(out, name, title, netlist):
    """Solve one deck's operating point in `out`; its node voltages, or an error on a fallback."""
    with open(os.path.join(out, name + ".sp"), "w") as f:
        f.write(f"{title}\n{netlist}{OPTIONS}.control\nop\nwrnodev {name}.ic\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=out, capture_output=True,
                       text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(out, name + ".log"), "w") as f:
        f.write(log)
    if fell_back(log) or not os.path.isfile(os.path.join(out, name + ".ic")):
        raise NodesetError(f"{title}: no operating point (transient-op fallback or no solution)")
    with open(os.path.join(out, name + ".ic")) as f:
        return parse_ic(f.read())


def solve(corner, out):
    head = header(corner, out, include_ip=False)
    with open(os.path.join(out, "noffb.spice"), "w") as f:
        f.write(ip_text(drop="xfb"))
    for name in ("step1", "step2", "step3"):
        if os.path.exists(os.path.join(out, name + ".ic")):
            os.remove(os.path.join(out, name + ".ic"))
    guess = operating_point(out, "step1", "step 1: the servo alone closes the DC loop",
                            f"{head}.include noffb.spice\n{SOURCES}"
                            "xdut vdd 0 vin vcm iref out cfamp\n"
                            ".nodeset v(xdut.x1.inn)=0.44 v(out)=0.44\n")
    fb = operating_point(out, "step2", "step 2: fbnet with inn and out held",
                         f"{head}.include noffb.spice\nvdd vdd 0 {{vdd}}\nvcm vcm 0 0.44\n"
                         f"vi inn 0 {guess['xdut.x1.inn']}\nvo out 0 {guess['out']}\n"
                         "iref 0 iref 2u\nxbias vdd 0 iref vbp vcp vbn vcn vrn vrp inb bias\n"
                         "xpbias vdd 0 inb vnpr pbias\nxfb inn out vcm 0 vnpr fbnet\n")
    guess.update({"xdut.x1." + k: v for k, v in fb.items() if k.startswith("xfb.")})
    sets = "".join(f".nodeset v({k})={v:.6g}\n" for k, v in guess.items())
    return operating_point(out, "step3", "step 3: the whole amplifier from the merged guess",
                           f"{head}.include {os.path.join(ROOT, 'ip', 'cfamp.spice')}\n"
                           f"{SOURCES}xdut vdd 0 vin vcm iref out cfamp\n{sets}")


def write(nodes, corner, path, open_top):
    """Nodes of the amplifier only (under xdut, and out), named for cfamp or cfamp_open."""
    lines = [f"* generated by tools/nodeset.py from the operating point at {corner}: do not edit",
             "* starting guess of the benches' operating point (see the generator's docstring)"]
    for k, v in sorted(nodes.items()):
        if k.startswith("xdut.x1."):
            name = ("xdut." + k[len("xdut.x1."):]) if open_top else k
        elif k == "out":
            name = k
        elif k in ("xdut.gn", "xdut.gp"):
            name = k[len("xdut."):] if open_top else k
        else:
            continue
        lines.append(f".nodeset v({name})={v:.6g}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "nodeset"))
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    nodes = solve(a.corner, a.out)
    write(nodes, a.corner, os.path.join(ROOT, "benches", "nodeset.inc"), open_top=False)
    write(nodes, a.corner, os.path.join(ROOT, "benches", "nodeset_open.inc"), open_top=True)
    print(f"nodeset at {a.corner}: out = {nodes['out']:.4f} V, inn = {nodes['xdut.x1.inn']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

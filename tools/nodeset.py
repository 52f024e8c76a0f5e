#!/usr/bin/env python3
"""Write benches/nodeset*.inc (cfamp, cfamp_open, the cascode bench's copy, acquire, gain 50): the operating point of cfamp
as .nodeset lines, the starting guess of every bench's operating point, one set a supply voltage.

Generated: do not edit the files by hand; rerun `make nodeset` after a circuit change.
Usage: python3 tools/nodeset.py [--corners tt,ss_cold,ss_cold@1.32] [--out build/nodeset]
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import corners  # noqa: E402
from tools.corners import CORNERS, fell_back, header  # noqa: E402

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
vct  ct0  0    0
rrst ct0  rst  10k
racq ct0  acq  10k
rgs  ct0  gain 10k
"""
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-15\n"
IC = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")


class NodesetError(RuntimeError):
    pass


def ip_text(drop=()):
    """ip/cfamp.spice with absolute includes, without the instance lines named in `drop`."""
    lines = []
    with open(os.path.join(ROOT, "ip", "cfamp.spice")) as f:
        for line in f:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m:
                line = f".include {os.path.join(ROOT, 'ip', m.group(1))}\n"
            elif line.split()[:1] and line.split()[0] in drop:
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


# blocks of cfamp_open left out in each step, and nodes held by bench sources
BIAS_ONLY = ("xcore", "xcin", "xfb")
BLOCKS_ONLY = ("xcore", "xcin")
CORE_ONLY = ("xpbias", "xctl", "xcin", "xfb")
HOLD = "vhi xdut.x1.inn 0 0.44\nvho out 0 0.44\n"
HELD = ("xdut.x1.inn", "out")
TIED = ("xdut.gn", "xdut.gp")
# fbnet's inner nodes, at vcm by symmetry
AT_VCM = ("xdut.x1.xfb.mid",)
DUT = "xdut vdd 0 vin vcm iref rst acq gain out {cell}\n"
# the cascode bench's copy with its output cascodes' gates on fixed bias
FIXED = os.path.join(ROOT, "benches", "cfamp_fixed.spice")


def sets(nodes, held=()):
    """.nodeset lines of the amplifier's nodes, less those that a bench source holds."""
    return "".join(f".nodeset v({k})={v:.9g}\n" for k, v in nodes.items()
                   if (k.startswith("xdut.") or k == "out") and k not in held)


# the acquire input driven high (the fast high-pass) in place of tied low
ACQUIRE = ("racq ct0  acq  10k\n", "vaq  aq0  0    {vdd}\nracq aq0  acq  10k\n")


def solve(corner, out, cell="cfamp", acquire=False):
    """The whole amplifier's operating point at one corner, from block-level guesses:
    0. bias, pbias and ctl alone (the core's cascode gates, left open, tied down);
    1. with fbnet, from step 0, its replica gates a diode's drop below vcm, inn and out held
       at vcm;
    2. bias and the core with its well divider alone, inn and out held;
    3. the whole but Cin, inn and out held, from the merged guess;
    4. the whole, free, from step 3: must converge with no fallback.
    Cin is left out of all but the last step: its hundred 55 mohm series resistors, against the
    pA nodes, defeat gmin stepping, and it carries no DC.
    cell: cfamp, or cfamp_fixed for the cascode bench's copy; acquire: the acquire input high."""
    os.makedirs(out, exist_ok=True)
    dut = DUT.format(cell=cell)
    sources = SOURCES.replace(*ACQUIRE) if acquire else SOURCES
    head = header(corner, out, include_ip=False)
    for name, drop in (("biasonly", BIAS_ONLY), ("blocks", BLOCKS_ONLY), ("coreonly", CORE_ONLY),
                       ("nocin", ("xcin",)), ("full", ())):
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(ip_text(drop) + (f".include {FIXED}\n" if cell == "cfamp_fixed" else ""))
    for name in ("step0", "step1", "step2", "step3", "step4"):
        if os.path.exists(os.path.join(out, name + ".ic")):
            os.remove(os.path.join(out, name + ".ic"))
    tie = "rgn xdut.gn 0 1g\nrgp xdut.gp 0 1g\n"
    guess = operating_point(out, "step0", "step 0: bias, pbias, ctl",
                            f"{head}.include biasonly.spice\n{sources}{dut}{HOLD}{tie}")
    near_vcm = {**{k: 0.44 for k in AT_VCM}, "xdut.x1.xfb.gl": 0.24, "xdut.x1.xfb.gr": 0.24}
    step1 = f"{head}.include blocks.spice\n{sources}{dut}{HOLD}{tie}"
    try:
        guess = operating_point(out, "step1", "step 1: bias, pbias, ctl, fbnet",
                                f"{step1}{sets({**guess, **near_vcm}, HELD)}")
    except NodesetError:
        # acquire at ss_cold: the replica sinks pull gl and gr to ~10 mV, and the diode-drop
        # guess stopped Newton once ctl had the supervisor; those two left to Newton
        guess = operating_point(out, "step1", "step 1: bias, pbias, ctl, fbnet (replica gates free)",
                                f"{step1}{sets({**guess, **{k: 0.44 for k in AT_VCM}}, HELD)}")
    # step 1 wins but for the cascode gates, which it ties down; step 2 leaves pbias out, and
    # its inb floats
    guess = {**operating_point(out, "step2", "step 2: bias and core",
                               f"{head}.include coreonly.spice\n{sources}{dut}{HOLD}"),
             **{k: v for k, v in guess.items() if k not in TIED}}
    guess = {k: v for k, v in guess.items() if k.startswith("xdut.") or k == "out"}
    nodes = {**guess, **operating_point(out, "step3", "step 3: the whole but Cin, inn and out held",
                                        f"{head}.include nocin.spice\n{sources}{dut}{HOLD}"
                                        f"{sets(guess, HELD)}")}
    # fbnet's mid carries fA, below abstol: Newton takes any level there as converged, so it is
    # put back at vcm, where it sits by symmetry; inn and out start at vcm
    nodes.update({k: 0.44 for k in AT_VCM + HELD})
    return operating_point(out, "step4", "step 4: the whole amplifier from the merged guess",
                           f"{head}.include full.spice\n{sources}{dut}{sets(nodes)}")


# drawn cells: their extracted netlist is flat, its nets named by the schematic path with "_"
DRAWN = ("xcore", "xfb")


def extracted(name):
    """The name of a node of a drawn cell in its extracted netlist (xcore.xota.tail ->
    xcore.xota_tail), or None where the node is not a drawn cell's inner net."""
    parts = name.split(".")
    for i, p in enumerate(parts):
        if p in DRAWN and len(parts) > i + 2:
            return ".".join(parts[:i + 1] + ["_".join(parts[i + 1:])])
    return None


# the gain input's inverter outputs: the gain-50 sets (nodeset_g50.inc, nodeset_open_g50.inc)
# leave them out, since with gain 100's levels on them the operating point at gain 50 fell back to
# a transient one at every corner; the nodes that they switch (s, xl, xr) keep gain 100's levels,
# from which gain 50's solve starts well. The gain-100 sets keep them: without them 2 of 20
# mismatch samples at tt fell back.
BY_GAIN = ("xdut.x1.g", "xdut.x1.gb")
# the pA bias nodes (pbias's vnpr, fbnet's replica gates and their gain-50 sinks' sources, ctl's
# vns) are
# left to Newton: they move 55-80 mV from 27 to 0 C, and with 27 C's levels on them the benches
# at tt and 0 C fell back to a transient operating point; without them -20 to 85 C converge
PA_NODES = ("xdut.x1.vnpr", "xdut.x1.xfb.gl", "xdut.x1.xfb.gr", "xdut.x1.xfb.xl", "xdut.x1.xfb.xr",
            "xdut.x1.xctl.vns")


def named(nodes, open_top, inst="xdut", out="out", gain=True):
    """The amplifier's nodes (under xdut, and out), named for cfamp or cfamp_open, or for a
    cfamp_fixed instance `inst` with its output on `out`; a drawn cell's inner nets twice, as in its
    schematic and as in its extracted netlist (the name that the netlist lacks is ignored by
    ngspice with a warning). The nodes of PA_NODES are left out; gain False: those of BY_GAIN
    too."""
    for k, v in sorted(nodes.items()):
        if k in BY_GAIN and not gain or k in PA_NODES:
            continue
        if k == "out":
            yield out, v
            continue
        if not k.startswith("xdut."):
            continue
        rest = k[len("xdut."):]
        if open_top:
            name = "xdut." + rest[len("x1."):] if rest.startswith("x1.") else rest
        else:
            name = f"{inst}.{rest}"
        yield name, v
        if extracted(name) and not name.endswith(".1"):
            yield extracted(name), v


def write(guesses, path, open_top, **top):
    """One .nodeset set a supply voltage, chosen in the deck by .if on vdd: {corner: nodes};
    the corner's supply picks its set, tt's is the default. `top`: as for named()."""
    supplies = {c: CORNERS[c]["vdd"] for c in guesses}
    lines = ["* generated by tools/nodeset.py: do not edit",
             "* starting guess of the benches' operating point, one set a supply voltage"]
    order = sorted((c for c in guesses if c != "tt"), key=lambda c: supplies[c])
    for i, c in enumerate(order):
        lo = abs(supplies[c] - CORNERS["tt"]["vdd"]) / 2
        cond = (f"vdd < {supplies[c] + lo:.3g}" if supplies[c] < CORNERS["tt"]["vdd"]
                else f"vdd > {supplies[c] - lo:.3g}")
        lines.append(f"{'.if' if i == 0 else '.elseif'} ({cond})")
        lines += [f".nodeset v({k})={v:.6g}" for k, v in named(guesses[c], open_top, **top)]
    if order:
        lines.append(".else")
    lines += [f".nodeset v({k})={v:.6g}" for k, v in named(guesses["tt"], open_top, **top)]
    if order:
        lines.append(".endif")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def corner(name):
    """A corner of the limits, or CORNER@VDD (tools/corners.py)."""
    try:
        return corners.corner(name)
    except KeyError as e:
        raise NodesetError(e.args[0]) from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[1])
    # the high-supply set is solved slow and cold: from it fast and cold converges too, while
    # slow and cold at 1.32 V (a crossing) does not converge from fast and cold's set
    ap.add_argument("--corners", default="tt,ss_cold,ss_cold@1.32",
                    help="one corner a supply voltage, CORNER@VDD for a corner at another supply; "
                         "tt is needed (default: tt,ss_cold,ss_cold@1.32)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "nodeset"))
    a = ap.parse_args(argv)
    corners = [corner(c) for c in a.corners.split(",")]
    if "tt" not in corners:
        ap.error("tt is needed")
    guesses, fixed, acq = {}, {}, {}
    for c in corners:
        guesses[c] = solve(c, os.path.join(a.out, c))
        acq[c] = solve(c, os.path.join(a.out, c + "_acq"), acquire=True)
        fixed[c] = solve(c, os.path.join(a.out, c + "_fixed"), cell="cfamp_fixed")
        for what, g in (("", guesses[c]), (" (fixed cascode gates)", fixed[c])):
            print(f"nodeset at {c}{what}: out = {g['out']:.4f} V, "
                  f"inn = {g['xdut.x1.inn']:.4f} V")
    write(guesses, os.path.join(ROOT, "benches", "nodeset.inc"), open_top=False)
    write(guesses, os.path.join(ROOT, "benches", "nodeset_open.inc"), open_top=True)
    # gain 50 (gsel 1): the same, but for the gain input's inverter outputs
    write(guesses, os.path.join(ROOT, "benches", "nodeset_g50.inc"), open_top=False, gain=False)
    write(guesses, os.path.join(ROOT, "benches", "nodeset_open_g50.inc"), open_top=True, gain=False)
    # acquire high: pbias's vnpr and fbnet's replica gates sit higher (closedloop with acq = 1)
    write(acq, os.path.join(ROOT, "benches", "nodeset_acq.inc"), open_top=False)
    # the cascode bench's copy with its cascode gates on fixed bias
    write(fixed, os.path.join(ROOT, "benches", "nodeset_fixed.inc"), open_top=False,
          inst="xfix", out="outf")
    return 0


if __name__ == "__main__":
    sys.exit(main())

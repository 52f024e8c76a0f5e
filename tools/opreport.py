#!/usr/bin/env python3
"""Operating-point report of the whole cfamp at one corner.

For each MOS device: its current, gm/ID, Vgs, Vds, Vdsat, the saturation margin Vds - Vdsat
(PSP's vsat, sign-normalised so that it is positive in saturation for both types), its
region, and the nodes that decide headroom (inn, out, xn, xp, gn, gp).

The device names come from walking the IP's netlist (ip/cfamp.spice and its includes); one
ngspice run in the output folder solves the operating point and prints each device's parameters.
With --headroom it prints instead three tables. The input pair's headroom at the five corners and
fast-cold at 1.08 V: the well's forward bias (tail - wl), wl - xn, and the tail's and the pair's
saturation margins, with the well divider as drawn and with the well held 50 mV nearer the tail
by a bench source. The bottom of the output stack at the hot corners with the core's output held
100 mV below out_dc (M4, M6 and the vrn replica), against the line Vdsat(M4) + MARGIN_SINK +
Vdsat(M6) + MARGIN_CASN <= out. And boost_p's pair offset at 3 sigma, from the kit's mismatch
parameters, put on its vrp-side device: M8's margin with xp raised by it, and M10's with xp
lowered by it and the core's output held 100 mV above out_dc.
Usage: python3 tools/opreport.py [--corner tt] [--out build/op]
       python3 tools/opreport.py --headroom [--out build/op]
"""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.corners import CORNERS, corner, fell_back, header, kit_dir  # noqa: E402

PARAMS = ("ids", "gm", "vgs", "vds", "vdss", "vsat")
# Nodes reported, as hierarchical names below the bench's instance xdut.
NODES = {
    "inn": "xdut.x1.inn",
    "out": "out",
    "xn": "xdut.x1.xcore.xn",
    "xp": "xdut.x1.xcore.xp",
    "gn": "xdut.gn",
    "gp": "xdut.gp",
    "vnpr": "xdut.x1.vnpr",
    "tail": "xdut.x1.xcore.xota.tail",
    "wl": "xdut.x1.xcore.xota.wl",
}
# the pair's tail and its two devices
TAIL = "n.xdut.x1.xcore.xota.xm0.nsg13_lv_pmos"
PAIR = ("n.xdut.x1.xcore.xota.xm1.nsg13_hv_pmos", "n.xdut.x1.xcore.xota.xm2.nsg13_hv_pmos")
HEADROOM_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_cold@1.08")
LOW = 0.050                     # V, the forward bias less than the divider's
MARGIN_MIN = 0.030              # V, tail and pair above Vds,sat at ss_cold and ss_hot (R22)
# bottom of the output stack (R28): sink, boosted cascode and the vrn replica at the hot corners
SINK = "n.xdut.x1.xcore.xota.xm4.nsg13_lv_nmos"
CASN = "n.xdut.x1.xcore.xota.xm6.nsg13_lv_nmos"
REPLICA = ("n.xdut.x1.xbias.xmrs.nsg13_lv_nmos", "n.xdut.x1.xbias.xmrc.nsg13_lv_nmos")
BOTTOM_CORNERS = ("ss_hot", "ff_hot")
SWING = 0.100                   # V, the output's excursion about out_dc (swing bench)
MARGIN_SINK = 0.030             # V, the sink above its Vds,sat at the swing's low end
MARGIN_CASN = 0.0               # V, M6 at the edge of saturation there: its booster holds the gain
# boost_p's pair (R29): its offset moves xp off vrp, towards M8's triode or M10's
BP_PAIR = ("n.xdut.x1.xcore.xbp.xm1.nsg13_lv_nmos", "n.xdut.x1.xcore.xbp.xm2.nsg13_lv_nmos")
TOP = ("n.xdut.x1.xcore.xota.xm8.nsg13_lv_pmos", "n.xdut.x1.xcore.xota.xm10.nsg13_lv_pmos")
SIGMAS = 3.0
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"

BENCH = """\
* bench sources as in benches/: vcm through 1 k, vin through 10 k, iref 2 uA with 100 Meg, 1 pF load
vdd vdd 0 {vdd}
vcm0 vcm0 0 0.44
rcm vcm0 vcm 1k
vin0 vin0 0 0.44
rin vin0 vin 10k
iref 0 iref 2u
rref iref 0 100meg
cload out 0 1p
vct ct0 0 0
rrst ct0 rst 10k
racq ct0 acq 10k
rgn ct0 gain 10k
xdut vdd 0 vin vcm iref rst acq gain out {cell}
.include {nodeset}
.options method=gear reltol=1e-4 abstol=1e-15
"""

# cfamp with the core's output (here the bench's out) held a DC shift away from the feedback side,
# as the swing bench holds it: fbnet and inn stay at their level
SHIFTED = """\
.subckt cfamp_shift vdd vss vin vcm iref reset acquire gain oa
x1 vdd vss vin vcm iref reset acquire gain fb oa gn gn gp gp cfamp_open
vsh fb oa dc {shift}
.ends cfamp_shift
* fbnet's side at vcm: without it ss_cold fell back to a transient operating point once ctl
* watched out
.nodeset v(xdut.fb)=0.44
"""

PRINT_LINE = re.compile(r"^@(n\.\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")
NODE_LINE = re.compile(r"^v\(([^)]+)\)\s*=\s*(\S+)\s*$")


class ReportError(RuntimeError):
    pass


KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_RES = ("rhigh", "rppd", "rsil")


def subckts(text):
    """{name: [instance lines]} of every .subckt in a netlist text (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    blocks, cur = {}, None
    for line in text.splitlines():
        t = line.split("*", 1)[0].strip() if not line.lstrip().startswith("*") else ""
        if not t:
            continue
        low = t.lower()
        if low.startswith(".subckt"):
            cur = low.split()[1]
            blocks[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low[0] == "x":
            blocks[cur].append(low)
    return blocks


def device_names(text, top="cfamp", path="xdut"):
    """ngspice names (n.PATH.xm1.nsg13_lv_pmos) of every kit MOS below instance PATH of TOP,
    walking the hierarchy of the netlist text, in order."""
    blocks = subckts(text)
    if top not in blocks:
        raise ReportError(f"no .subckt {top} in the netlist")
    names = []

    def walk(cell, prefix):
        for inst in blocks[cell]:
            words = [w for w in inst.split() if "=" not in w]
            name, model = words[0], words[-1]
            if model in KIT_MOS:
                names.append(f"n.{prefix}.{name}.n{model}")
            elif model in blocks:
                walk(model, f"{prefix}.{name}")
            elif not model.startswith("cap_") and model not in KIT_RES:
                raise ReportError(f"{cell}: {name} instantiates unknown {model}")

    walk(top, path)
    if not names:
        raise ReportError("no MOS device found in the netlist")
    return names


def netlist_text():
    """ip/cfamp.spice with its .include files inlined (one level, as the IP is written)."""
    ip = os.path.join(ROOT, "ip")
    out = []
    with open(os.path.join(ip, "cfamp.spice")) as f:
        top = f.read()
    for line in top.splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            with open(os.path.join(ip, m.group(1))) as g:
                for sub in g.read().splitlines():
                    n = re.match(r"\s*\.include\s+(\S+)", sub, re.I)
                    if n:
                        with open(os.path.join(ip, n.group(1))) as h:
                            out.append(h.read())
                    else:
                        out.append(sub)
        else:
            out.append(line)
    return "\n".join(out)


def parse_values(log, names):
    """{device: {param: value}} and {node: volts} from the second run's log; every
    requested value must be there and be a number."""
    dev = {n: {} for n in names}
    nodes = {}
    for line in log.splitlines():
        m = PRINT_LINE.match(line.strip())
        if m and m.group(1) in dev:
            dev[m.group(1)][m.group(2)] = float(m.group(3))
            continue
        m = NODE_LINE.match(line.strip())
        if m:
            nodes[m.group(1)] = float(m.group(2))
    for n, p in dev.items():
        missing = [k for k in PARAMS if k not in p]
        if missing:
            raise ReportError(f"{n}: no value for {', '.join(missing)}")
    for label, node in NODES.items():
        if node.lower() not in nodes:
            raise ReportError(f"node {label} ({node}) not printed")
    return dev, {label: nodes[node.lower()] for label, node in NODES.items()}


def region(p):
    """Saturation and inversion level from gm/ID (weak above 20 /V, strong below 10 /V)."""
    ids = abs(p["ids"])
    if ids < 1e-12:
        return "off"
    gmid = p["gm"] / ids
    inv = "weak" if gmid > 20 else "moderate" if gmid >= 10 else "strong"
    return ("sat " if p["vsat"] > 0 else "TRIODE ") + inv


def table(dev, nodes):
    lines = [f"{'device':44s} {'ids/uA':>9s} {'gm/ID':>6s} {'vgs':>6s} {'vds':>6s} "
             f"{'vdsat':>6s} {'margin':>7s}  region"]
    for name, p in dev.items():
        ids = abs(p["ids"])
        gmid = p["gm"] / ids if ids > 0 else 0.0
        short = name[2:].rsplit(".", 1)[0]          # n.x1.xcore.xm1.nsg13_lv_pmos -> x1.xcore.xm1
        lines.append(f"{short:44s} {ids*1e6:9.4f} {gmid:6.1f} {p['vgs']:6.3f} {p['vds']:6.3f} "
                     f"{p['vdss']:6.3f} {p['vsat']:7.3f}  {region(p)}")
    lines.append("")
    lines.append("  ".join(f"{k} = {v:.4f}" for k, v in nodes.items()))
    return "\n".join(lines)


def headroom(dev, nodes):
    """The pair's headroom: forward bias of its well, the well above xn, the tail's margin and the
    smaller of the two pair devices' margins (PSP's vsat), in volts."""
    for name in (TAIL,) + PAIR:
        if name not in dev:
            raise ReportError(f"no device {name} in the report")
    return {"fwd": nodes["tail"] - nodes["wl"], "wl_xn": nodes["wl"] - nodes["xn"],
            "tail": dev[TAIL]["vsat"], "pair": min(dev[n]["vsat"] for n in PAIR)}


def bottom(dev, nodes):
    """The output stack's bottom with the core's output held low (nodes["out"]): M4's and M6's
    Vds,sat and margins, the vrn replica's margins, and the slack of the line
    out - (Vdsat(M4) + MARGIN_SINK + Vdsat(M6) + MARGIN_CASN), in volts."""
    for name in (SINK, CASN) + REPLICA:
        if name not in dev:
            raise ReportError(f"no device {name} in the report")
    v4, v6 = abs(dev[SINK]["vdss"]), abs(dev[CASN]["vdss"])
    return {"out": nodes["out"], "xn": nodes["xn"], "vdsat4": v4, "m4": dev[SINK]["vsat"],
            "vdsat6": v6, "m6": dev[CASN]["vsat"], "rs": dev[REPLICA[0]]["vsat"],
            "rc": dev[REPLICA[1]]["vsat"],
            "slack": nodes["out"] - (v4 + MARGIN_SINK + v6 + MARGIN_CASN)}


def bottom_table(rows):
    """rows: [(corner, bottom())]; a negative slack is marked."""
    mv = lambda v: f"{v * 1e3:7.1f}"
    lines = [f"{'corner':10s} {'out':>7s} {'xn':>7s} {'Vdsat4':>7s} {'M4':>7s} {'Vdsat6':>7s} "
             f"{'M6':>7s} {'XMRS':>7s} {'XMRC':>7s} {'slack':>7s}   (mV; M4, M6, XMRS, XMRC: margins)"]
    short = []
    for c, b in rows:
        flag = ""
        if b["slack"] < 0:
            flag = "  SHORT"
            short.append(c)
        lines.append(f"{c:10s} {mv(b['out'])} {mv(b['xn'])} {mv(b['vdsat4'])} {mv(b['m4'])} "
                     f"{mv(b['vdsat6'])} {mv(b['m6'])} {mv(b['rs'])} {mv(b['rc'])} {mv(b['slack'])}{flag}")
    return "\n".join(lines), short


def mismatch_params(text):
    """{name: value} of the .param lines of the kit's MOS mismatch file."""
    found = {m.group(1).lower(): float(m.group(2)) for m in
             re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
    need = [f"sg13g2_lv_nmos_{k}_mm" for k in ("delvto", "factuo", "dw", "dl")]
    missing = [k for k in need if k not in found]
    if missing:
        raise ReportError(f"{MISMATCH_LIB}: no {', '.join(missing)}")
    return found


def pair_sigma(w, l, gm_id, params, kind="nmos"):
    """Standard deviation of a pair's input offset, volts, from the kit's per-device mismatch:
    threshold delvto_mm / sqrt(W L) and current factor (factuo_mm / sqrt(W L), dw / W, dl / L)
    over gm/ID, summed in power, times sqrt(2) for the two devices. W and L in metres. The
    threshold's own change with dl (the reverse short-channel effect at minimum L) is left out."""
    if w <= 0 or l <= 0 or gm_id <= 0:
        raise ReportError(f"pair W {w}, L {l}, gm/ID {gm_id}: not positive")
    p = lambda k: params[f"sg13g2_lv_{kind}_{k}_mm"]
    root = math.sqrt(w * l * 1e12)
    beta = math.hypot(math.hypot(p("factuo") / root, p("dw") / w), p("dl") / l)
    return math.sqrt(2.0) * math.hypot(p("delvto") / root, beta / gm_id)


def pair_size(text, cell="boost_p", device="xm1"):
    """(W, L) in metres of one device of a subckt in the netlist text."""
    blocks = subckts(text)
    inst = next((i for i in blocks.get(cell, []) if i.split()[0] == device), None)
    if inst is None:
        raise ReportError(f"no {device} in .subckt {cell}")
    size = dict(w.split("=", 1) for w in inst.split() if "=" in w)
    try:
        if not all(size[k].endswith("u") for k in ("w", "l")):
            raise ValueError
        return tuple(float(size[k][:-1]) * 1e-6 for k in ("w", "l"))
    except (KeyError, ValueError):
        raise ReportError(f"{cell} {device}: no W and L in microns: {inst}") from None


def offset_table(rows):
    """rows: [(corner, 3-sigma offset, M2 margin, M8 margin with xp up, M10 margin with xp down
    and out high)]; a margin under zero is marked."""
    mv = lambda v: f"{v * 1e3:7.1f}"
    lines = [f"{'corner':10s} {'3sigma':>7s} {'M2':>7s} {'M8':>7s} {'M10':>7s}   "
             f"(mV; M2: boost_p's output device; M8 with xp up, M10 with xp down and out + "
             f"{SWING * 1e3:.0f} mV)"]
    short = []
    for c, s, m2, m8, m10 in rows:
        flag = ""
        if min(m2, m8, m10) < 0:
            flag = "  SHORT"
            short.append(c)
        lines.append(f"{c:10s} {mv(s)} {mv(m2)} {mv(m8)} {mv(m10)}{flag}")
    return "\n".join(lines), short


def solve(name, corner_name, out, names, extra="", cell="cfamp", before=""):
    """Devices and nodes at one corner, from one ngspice run in out/name: the bench's cell, extra
    lines in the deck and control lines before the operating point."""
    os.makedirs(out, exist_ok=True)
    head = header(corner_name, out)
    bench = BENCH.replace("{nodeset}", os.path.join(ROOT, "benches", "nodeset.inc"))
    bench = bench.replace("{cell}", cell)
    prints = "\n".join(f"print @{n}[{p}]" for n in names for p in PARAMS)
    nodes = "\n".join(f"print v({n})" for n in NODES.values())
    log = run((name + ".sp", f"op report\n{head}{bench}{extra}.control\n{before}op\n{prints}\n"
                             f"{nodes}\n.endc\n.end\n"), out)
    if fell_back(log):
        raise ReportError(f"{corner_name}: the operating point fell back to a transient one")
    return parse_values(log, names)


def headroom_table(rows):
    """rows: [(corner, nominal headroom, headroom with the well 50 mV low)]; the margins at
    ss_cold and ss_hot under MARGIN_MIN are marked."""
    mv = lambda v: f"{v * 1e3:7.1f}"
    lines = [f"{'corner':14s} {'fwd':>7s} {'wl-xn':>7s} {'tail':>7s} {'pair':>7s}   "
             f"{'fwd':>7s} {'tail':>7s} {'pair':>7s}   (mV; right: forward bias {LOW * 1e3:.0f} mV low)"]
    short = []
    for c, a, b in rows:
        flag = ""
        if c in ("ss_cold", "ss_hot"):
            low = [k for k in ("tail", "pair") for h in (a, b) if h[k] < MARGIN_MIN]
            if low:
                flag = "  SHORT: " + ", ".join(sorted(set(low)))
                short.append(c)
        lines.append(f"{c:14s} {mv(a['fwd'])} {mv(a['wl_xn'])} {mv(a['tail'])} {mv(a['pair'])}   "
                     f"{mv(b['fwd'])} {mv(b['tail'])} {mv(b['pair'])}{flag}")
    return "\n".join(lines), short


def run(deck, out):
    path = os.path.join(out, deck[0])
    with open(path, "w") as f:
        f.write(deck[1])
    r = subprocess.run(["ngspice", "-b", deck[0]], cwd=out, capture_output=True, text=True)
    log = r.stdout + r.stderr
    if r.returncode != 0 or "rror" in log and "Error:" in log:
        raise ReportError(f"ngspice failed on {deck[0]}:\n{log[-2000:]}")
    return log


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "op"))
    ap.add_argument("--headroom", action="store_true", help="the pair's headroom at the corners")
    a = ap.parse_args(argv)
    if a.headroom:
        names = device_names(netlist_text())
        rows = []
        for c in HEADROOM_CORNERS:
            corner(c)
            out = os.path.join(a.out, "headroom", c.replace("@", "_"))
            dev, nodes = solve("nominal", c, out, names)
            h = headroom(dev, nodes)
            hold = (f"* the well {LOW * 1e3:.0f} mV nearer the tail than the divider holds it\n"
                    f"vwl xdut.x1.xcore.xota.tail xdut.x1.xcore.xota.wl {h['fwd'] - LOW:.6f}\n")
            rows.append((c, h, headroom(*solve("low", c, out, names, hold))))
        text, short = headroom_table(rows)
        print("cfamp input pair headroom (schematic)")
        print(text)
        bad = 0
        if short:
            print(f"margin under {MARGIN_MIN * 1e3:.0f} mV at {', '.join(short)}")
            bad = 1
        brow = []
        for c in BOTTOM_CORNERS:
            out = os.path.join(a.out, "headroom", c)
            brow.append((c, bottom(*solve("bottom", c, out, names, SHIFTED.replace("{shift}", f"{SWING}"),
                                          "cfamp_shift"))))
        text, short = bottom_table(brow)
        print(f"\nbottom of the output stack, the core's output {SWING * 1e3:.0f} mV below out_dc "
              f"(schematic); line: Vdsat(M4) + {MARGIN_SINK * 1e3:.0f} mV + Vdsat(M6) + "
              f"{MARGIN_CASN * 1e3:.0f} mV <= out")
        print(text)
        if short:
            print(f"the bottom line is short at {', '.join(short)}")
            bad = 1
        text_ip = netlist_text()
        w, l = pair_size(text_ip)
        with open(os.path.join(kit_dir(), "models", MISMATCH_LIB)) as f:
            params = mismatch_params(f.read())
        orow = []
        for c in HEADROOM_CORNERS[:5]:
            out = os.path.join(a.out, "headroom", c)
            dev, _ = solve("boost_p", c, out, names)
            m1 = dev[BP_PAIR[0]]
            s = SIGMAS * pair_sigma(w, l, m1["gm"] / abs(m1["ids"]), params)
            shift = lambda v: f"alter @{BP_PAIR[0]}[delvto] = {v:.6f}\n"
            # M1 (gate on vrp) needing more Vgs lowers xp, needing less raises it
            up, _ = solve("xp_up", c, out, names, before=shift(-s))
            down, _ = solve("xp_down", c, out, names, SHIFTED.replace("{shift}", f"{-SWING}"),
                            "cfamp_shift", shift(s))
            orow.append((c, s, dev[BP_PAIR[1]]["vsat"], up[TOP[0]]["vsat"], down[TOP[1]]["vsat"]))
        text, short = offset_table(orow)
        print(f"\nboost_p's pair {w * 1e6:g}u/{l * 1e6:g}u: offset at {SIGMAS:g} sigma from the kit's "
              f"mismatch parameters ({MISMATCH_LIB}) (schematic)")
        print(text)
        if short:
            print(f"a margin under zero at {', '.join(short)}")
            bad = 1
        return bad
    dev, nodev = solve("op", a.corner, os.path.join(a.out, a.corner), device_names(netlist_text()))
    print(f"cfamp operating point, corner {a.corner} (schematic)")
    print(table(dev, nodev))
    return 0


if __name__ == "__main__":
    sys.exit(main())

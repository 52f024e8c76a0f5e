#!/usr/bin/env python3
"""Command bench `model` of signoff/cfamp.toml.

    python3 model/bench.py      # under signoff: SIGNOFF_DIR, _HEADER, _NETLIST and _TEMP set
"""
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from figures import ERROR, INN_WINDOW, OUT_RANGE, Refused, columns, value  # noqa: E402
from tools.corners import fell_back, prepare  # noqa: E402
from tools.nodeset import NodesetError, parse_ic, sets  # noqa: E402
from tools.spice import subckt  # noqa: E402
import cfamp  # noqa: E402

DECKS = os.path.join(ROOT, "model", "decks")
TOP = os.path.join(ROOT, "ip", "cfamp.spice")
NODESET = os.path.join(ROOT, "benches", "nodeset.inc")
TIMEOUT_S = 1800

# op values the amplifier deck prints, in the order of op.inc
OP = ("out_dc", "inn_dc", "vcm_dc", "vin_dc", "vnpr_dc", "rstb_dc")
CAPS = ("mim_cin", "mim_cfb", "cin_ff", "cfb_ff", "c_fb_out_ff", "c_fb_in_ff", "g_fb")

C_BENCH = 1e-12            # F, the benches' load on out
TAIL_UNITS = 16            # ota's XM0: 16 of its 17 bias PMOS units feed the pair
STEP_V = 0.200             # V, output step of the settle row


class BenchError(Exception):
    """A simulation failed or gave no usable figure; the message says which and why."""


def wire(name, text):
    """Value in farads of the top's estimated wire load `name` (e.g. cw_inn 8f)."""
    m = re.search(rf"(?im)^\s*{name}\s+\S+\s+\S+\s+([0-9.]+)([fp])\s*$", text)
    if not m:
        raise BenchError(f"ip/cfamp.spice: no wire load line '{name}'")
    return float(m.group(1)) * {"f": 1e-15, "p": 1e-12}[m.group(2)]


def subckt_lines(text, name):
    """Instance lines of subcircuit `name` in a netlist text, as word lists."""
    try:
        return subckt(text, name)[1]
    except ValueError:
        raise BenchError(f"SIGNOFF_NETLIST: no subcircuit {name}") from None


def mims(netlist):
    """Instance names of Cin's MIM units and of Cfb's MIM (the one between in and out), as the
    netlist (schematic or extracted) names them."""
    def cmim(w):
        return len(w) > 3 and w[3].lower() == "cap_cmim"

    cin = [w[0].lower() for w in subckt_lines(netlist, "cin") if cmim(w)]
    cfb = [w[0].lower() for w in subckt_lines(netlist, "fbnet")
           if cmim(w) and {w[1].lower(), w[2].lower()} == {"in", "out"}]
    if not cin:
        raise BenchError("SIGNOFF_NETLIST: no cap_cmim in cin")
    if len(cfb) != 1:
        raise BenchError(f"SIGNOFF_NETLIST: {len(cfb)} cap_cmim between fbnet's in and out, not one")
    return cin, cfb[0]


def mim_lines(cin_path, cfb_path, cin, cfb):
    """Control lines that print the sum of Cin's MIM capacitances and Cfb's, as mim_cin, mim_cfb."""
    lines = ["let mim_cin = 0"]
    lines += [f"let mim_cin = mim_cin + @c.{cin_path}.{u}.c1[capacitance]" for u in cin]
    lines += [f"let mim_cfb = @c.{cfb_path}.{cfb}.c1[capacitance]", "print mim_cin mim_cfb"]
    return "\n".join(lines) + "\n"


def top_text():
    """ip/cfamp.spice with its .include lines dropped: the cells come from SIGNOFF_NETLIST."""
    with open(TOP) as f:
        text = f.read()
    return "".join(line for line in text.splitlines(keepends=True)
                   if not re.match(r"\s*\.include\b", line, re.I))


def check_log(text, deck):
    """Raise BenchError unless the log of `deck` is clean: no ngspice error, no fallback."""
    if not text.strip():
        raise BenchError(f"{deck}: empty log")
    back = fell_back(text)
    if back:
        raise BenchError(f"{deck}: the operating point fell back to a transient one: {back}")
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError(f"{deck}: ngspice: {line.strip()[:160]}")
    if f"model deck: {deck}" not in text:
        raise BenchError(f"{deck}: the deck did not reach its control block")


def numbers(text, deck, names):
    """{name: value} of lines `name = number` in a clean log."""
    try:
        return {n: value(text, n) for n in names}
    except Refused as e:
        raise BenchError(f"{deck}: {e}") from None


def table(path, names):
    """Columns of a wrdata file of a deck, by figures.columns."""
    try:
        return columns(path, names)
    except Refused as e:
        raise BenchError(str(e)) from None


def run(deck, out):
    """Copy model/decks/DECK.sp into out, run ngspice -b on it, return its checked log."""
    shutil.copyfile(os.path.join(DECKS, deck + ".sp"), os.path.join(out, deck + ".sp"))
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        r = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=out, env=env,
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice ran past {TIMEOUT_S} s") from None
    text = r.stdout + r.stderr
    with open(os.path.join(out, deck + ".log"), "w") as f:
        f.write(text)
    if r.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited {r.returncode}: {text.strip()[-300:]}")
    check_log(text, deck)
    return text


def block_runs(out, temp_c):
    """The three decks; the model's parameters."""
    with open(os.path.join(out, "top.spice"), "w") as f:
        f.write(top_text())
    with open(os.path.join(out, "kit.inc"), "w") as f:
        f.write(f".include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n"
                f".include top.spice\n")
    # a copy: the run keeps the guess it started from
    shutil.copyfile(NODESET, os.path.join(out, "start.inc"))
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        cin_units, cfb_unit = mims(f.read())
    with open(os.path.join(out, "mims_amp.inc"), "w") as f:
        f.write(mim_lines("xdut.x1.xcin", "xdut.x1.xfb", cin_units, cfb_unit))
    with open(os.path.join(out, "mims_caps.inc"), "w") as f:
        f.write(mim_lines("xcr", "xfr", cin_units, cfb_unit))

    # inn and out held at vcm, then free from there: tools/nodeset.py's last two steps, under
    # this run's own models and draws (from the benches' guess alone, a mismatch sample fell
    # back to a transient op)
    run("hold", out)
    try:
        with open(os.path.join(out, "hold.ic")) as f:
            held = parse_ic(f.read())
    except (OSError, NodesetError) as e:
        raise BenchError(f"hold: no node voltages: {e}") from None
    with open(os.path.join(out, "held.inc"), "w") as f:
        f.write(sets(held))
    op = numbers(run("amp", out), "amp", OP + ("gain_1k", "mim_cin", "mim_cfb"))
    if abs(op["inn_dc"] - op["vcm_dc"]) > INN_WINDOW:
        raise BenchError(f"amp: inn_dc - vcm_dc = {1e3 * (op['inn_dc'] - op['vcm_dc']):.1f} mV: "
                         "the loop does not hold inn")
    if not OUT_RANGE[0] <= op["out_dc"] <= OUT_RANGE[1]:
        raise BenchError(f"amp: out_dc = {op['out_dc']:.4f} V, outside {OUT_RANGE} V")
    with open(os.path.join(out, "op.inc"), "w") as f:
        f.write("".join(f".param {n}={op[n]:.9g}\n" for n in OP))

    caps = numbers(run("caps", out), "caps", CAPS)
    top = top_text()
    c_load = C_BENCH + wire("cw_out", top) + 1e-15 * caps["c_fb_out_ff"]
    with open(os.path.join(out, "op.inc"), "a") as f:
        f.write(f".param c_load={c_load:.9g}\n")

    core = numbers(run("core", out), "core",
                   ("out_core", "i_inn", "i_unit", "c_core_in_ff", "out_ac", "c_oi_ff",
                    "inn_ac"))
    if core["out_ac"] > 1e-3:
        raise BenchError(f"core: out moved {core['out_ac']:.3g} of inn in the capacitance run, "
                         "not held at AC ground")
    if core["inn_ac"] > 1e-3:
        raise BenchError(f"core: inn moved {core['inn_ac']:.3g} of out in the feedthrough run, "
                         "not held at AC ground")
    a_f_hz, a_re, a_im = table(os.path.join(out, "a_f.dat"), ("frequency", "a_re", "a_im"))
    vn_f_hz, vn = table(os.path.join(out, "vn_f.dat"), ("frequency", "inoise_spectrum"))

    # fbnet's in-side run holds Cfb too; the core's share is the hv pair's Cgg with its well
    c_fb_junctions = caps["c_fb_in_ff"] - caps["cfb_ff"]
    cp_ff = core["c_core_in_ff"] + c_fb_junctions + 1e15 * wire("cw_inn", top)
    # the reference instances draw their own mismatch: the amplifier's own Cin and Cfb are the
    # references' transcapacitances moved by the difference of the MIM values
    params = {
        "cin_ff": caps["cin_ff"] + 1e15 * (op["mim_cin"] - caps["mim_cin"]),
        "cfb_ff": caps["cfb_ff"] + 1e15 * (op["mim_cfb"] - caps["mim_cfb"]),
        "cin_ref_ff": caps["cin_ff"],
        "cfb_ref_ff": caps["cfb_ff"],
        "cp_ff": cp_ff,
        "c_oi_ff": core["c_oi_ff"],
        "c_load_pf": 1e12 * c_load,
        "g_fb_ps": 1e12 * caps["g_fb"],
        "i_tail_ua": 1e6 * TAIL_UNITS * abs(core["i_unit"]),
        "temp_c": temp_c,
        "step_v": STEP_V,
        "a_f_hz": a_f_hz,
        "a_re": a_re,
        "a_im": a_im,
        "vn_f_hz": vn_f_hz,
        "vn_v_rthz": vn,
    }
    transistors = {"gain_1k_tr": op["gain_1k"], "out_dc": op["out_dc"],
                   "i_inn_pa": 1e12 * abs(core["i_inn"]),
                   "c_core_in_ff": core["c_core_in_ff"], "c_fb_in_ff": c_fb_junctions}
    return params, transistors


def main():
    try:
        for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
            if not os.environ.get(k):
                raise BenchError(f"{k} is not set (run under signoff)")
        out = os.path.abspath(os.environ["SIGNOFF_DIR"])
        prepare(out)
        params, tr = block_runs(out, float(os.environ["SIGNOFF_TEMP"]))
        path = os.path.join(out, "params.json")
        with open(path, "w") as f:
            json.dump(params, f, indent=1)
        m = cfamp.Model(cfamp.load(path))
        ideal = params["cin_ref_ff"] / params["cfb_ref_ff"]
        err_tr = 100.0 * abs(tr["gain_1k_tr"] / ideal - 1.0)
        res = m.results()
    except (BenchError, cfamp.ParamError, ValueError) as e:
        print(f"model bench: no figures: {e}")
        return 1
    figs = {
        "a0_db": res["a0_db"],
        "gain_err_pct": res["gain_err_pct"],
        "gain_err_tr_pct": err_tr,
        "gain_err_diff_pp": abs(res["gain_err_pct"] - err_tr),
        "t_settle_us": res["t_settle_us"],
        "vn_in_uv": res["vn_in_uv"],
        "beta": res["beta"],
        "noise_gain_in": res["noise_gain_in"],
        "cin_ff": params["cin_ff"],
        "cfb_ff": params["cfb_ff"],
        "cin_ref_ff": params["cin_ref_ff"],
        "cfb_ref_ff": params["cfb_ref_ff"],
        "cp_ff": params["cp_ff"],
        "c_oi_ff": params["c_oi_ff"],
        "c_load_pf": params["c_load_pf"],
        "f_p1_hz": res["f_p1_hz"],
        "gbw_hz": res["gbw_hz"],
        "fc_hz": res["fc_hz"],
        "pm_deg": res["pm_deg"],
        "f_hp_hz": res["f_hp_hz"],
        "i_inn_pa": tr["i_inn_pa"],
        "i_tail_ua": params["i_tail_ua"],
        "sr_v_us": res["sr_v_us"],
        "c_core_in_ff": tr["c_core_in_ff"],
        "c_fb_in_ff": tr["c_fb_in_ff"],
        "gain_1k_tr": tr["gain_1k_tr"],
        "out_dc": tr["out_dc"],
    }
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Post script of the cfamp benches: the figures of one ngspice run, or none.

signoff runs a bench's deck, then this script in the project's root with $SIGNOFF_DIR set; the
deck's output is $SIGNOFF_DIR/run.log. Each deck prints a line `cfamp bench: NAME`, its operating
point as `out_dc = `, `inn_dc = `, `vcm_dc = `, and its raw figures as `fig_NAME = value`. This
script prints the bench's figures as `NAME = value` only when the run is clean:

  - no ngspice error line and no failed measure;
  - no transient operating point: ngspice 45 falls back to one, silently, when Newton, gmin
    stepping and source stepping all fail ("Warning: source stepping failed", then
    "Note: Transient op started" and "Transient op finished successfully" or "Error: Transient
    op failed, ..."); the amplifier is then linearised at a level that nothing holds;
  - every expected line present once, and a finite number;
  - the virtual ground where it belongs, |inn_dc - vcm_dc| <= 20 mV, and the output inside its
    range, 0.25 V <= out_dc <= 0.85 V;
  - the bench's own checks (a held output level, both step plateaus, ...).

Otherwise it prints the reason and exits 1, and signoff takes the bench as failed.

    python3 benches/figures.py                       # in signoff: reads $SIGNOFF_DIR/run.log
    python3 benches/figures.py --log run.log         # by hand
"""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools.corners import fell_back  # noqa: E402
from tools.spice import subckt  # noqa: E402

INN_WINDOW = 0.020              # V, |inn_dc - vcm_dc|
OUT_RANGE = (0.25, 0.85)        # V, out_dc
DESIGNED_GAIN = {0: 100.0, 1: 50.0}     # Cin / Cfb as designed at each gsel (sine bench)
OUT_AMP_MV = 100.0              # sine bench: 200 mV p-p out at either gain
SWING = 0.100                   # V, output excursion of the swing and step benches
SWING_TOL = 0.005               # V, how close the swing bench must hold each level
RAIL_MIN = 0.25                 # V, least excursion of an overload from out_dc
WINDOWS = (0.150, 0.250)        # V, supervisor bench: the inner and outer windows about vcm
READY_TOL = 5.0                 # mV, how close out must be to out_dc at the end of each event
STEP_TOL = 0.2                  # share of the 200 mV step that the plateaus may miss
QUIET_MS = 100.0                # ms that out must stay settled before a run's segment ends
READY_MV = 5.0                  # mV, the settling band of the ready times

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# Lines after which a run is worthless. ngspice writes most errors at the start of a line, and
# some (a failed measure, an aborted analysis) inside one.
ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|doAnalyses:|"
    r"DC solution failed|no such vector|is not available|can't evaluate|undefined parameter|"
    r"unable to open|no such command|is not a valid .* line|failed!\s*$|^\s*\w+\s*=\s*failed\s*$|"
    r"^Warning from checkvalid|IC on non-existent node|too (few|many) parameters", re.I)
BENCH_LINE = re.compile(r"^\s*cfamp bench:\s*(\w+)\s*$", re.M)


class Refused(Exception):
    """The run gives no figure; the message says why."""


def openloop(f, op):
    return {"a0_db": f["a0_db"], "out_dc": op["out_dc"]}


def swing(f, op):
    for side, want in (("hi", op["out_dc"] + SWING), ("lo", op["out_dc"] - SWING)):
        got = f[f"out_{side}"]
        if abs(got - want) > SWING_TOL:
            raise Refused(f"the output was held at {got:.4f} V, not at {want:.4f} V (out_dc "
                          f"{'+' if side == 'hi' else '-'} {SWING * 1e3:.0f} mV)")
    gains = {k: f[k] for k in ("a_lo_db", "a_mid_db", "a_hi_db")}
    return {"a_min_db": min(gains.values()), **gains}


def closedloop(f, op):
    if f["cin_ff"] <= 0 or f["cfb_ff"] <= 0:
        raise Refused(f"reference capacitances not positive: cin {f['cin_ff']} fF, cfb {f['cfb_ff']} fF")
    ideal = f["cin_ff"] / f["cfb_ff"]
    out = {"gain_err_pct": 100.0 * abs(f["gain_1k"] / ideal - 1.0),
           "gain_1k": f["gain_1k"], "gain_ref": ideal, "cin_ff": f["cin_ff"], "cfb_ff": f["cfb_ff"]}
    if "f_hp_hz" in f:
        out["f_hp_hz"] = f["f_hp_hz"]
    out["peak_pct"] = f["peak_pct"]
    return out


def sine(f, op):
    if f["gsel"] not in DESIGNED_GAIN:
        raise Refused(f"gsel = {f['gsel']:g}: no such gain setting")
    design = DESIGNED_GAIN[f["gsel"]]
    want = OUT_AMP_MV / design
    if not 0.95 * want <= f["in_amp_mv"] <= 1.05 * want:
        raise Refused(f"the input amplitude was {f['in_amp_mv']:.4g} mV, not {want:g} mV")
    gain = f["out_amp_mv"] / f["in_amp_mv"]
    return {"gain_err_pct": 100.0 * abs(gain / design - 1.0), "gain": gain,
            "out_pp_mv": f["out_pp_mv"],
            "dc_shift_mv": max(abs(f["dc_shift_a_mv"]), abs(f["dc_shift_b_mv"]))}


def step(f, op):
    lo, hi = f["plateau_lo"], f["plateau_hi"]
    if abs((hi - lo) - 2 * SWING) > STEP_TOL * 2 * SWING:
        raise Refused(f"plateaus {lo:.4f} V and {hi:.4f} V: not a {2 * SWING * 1e3:.0f} mV step")
    if abs((hi + lo) / 2 - op["out_dc"]) > STEP_TOL * SWING:
        raise Refused(f"plateaus {lo:.4f} V and {hi:.4f} V are not centred on out_dc {op['out_dc']:.4f} V")
    return {"t_settle_us": max(f["ts_rise_us"], f["ts_fall_us"]), "ts_rise_us": f["ts_rise_us"],
            "ts_fall_us": f["ts_fall_us"], "plateau_lo": lo, "plateau_hi": hi, "trips": f["trips"]}


def noise(f, op):
    if f["gain_mid"] <= 0:
        raise Refused(f"mid-band gain {f['gain_mid']} is not positive")
    return {"vn_in_uv": f["vn_out_uv"] / f["gain_mid"], "vn_out_uv": f["vn_out_uv"],
            "gain_mid": f["gain_mid"]}


# noise shares: the integrated output noise of each device (ngspice's noise2 plot, printed to
# noise_parts.txt by the noise deck) summed in power by the part of the amplifier it belongs to
NOISE_PARTS = "noise_parts.txt"
SHARES = ("pair", "sinks_mirror", "core_other", "well", "fbnet", "bias", "cin", "other")
DEVICE_TOTAL = re.compile(r"^\s*onoise_total_[a-z]\.xdut\.x1\.(\S+)\.(nsg13_[lh]v_[np]mos|nr1|r1)\s*=\s*(\S+)\s*$",
                          re.I | re.M)
TOTAL = re.compile(r"^\s*onoise_total\s*=\s*(\S+)\s*$", re.M)
SHARE_TOL = 0.02                # the shares' sum against onoise_total, in power


def device(netlist, path):
    """(model, words) of the device at path (xcore.xota.xm3, or xcore.x12 in an extracted cell)
    below cfamp_open, resolved through the netlist's subcircuits; None where it is not found."""
    cell, words = "cfamp_open", None
    for name in path.lower().split("."):
        try:
            _, lines = subckt(netlist, cell)
        except ValueError:
            return None
        words = next((w for w in lines if w[0].lower() == name), None)
        if words is None:
            return None
        cell = [x for x in words if "=" not in x][-1].lower()
    return cell, words


def share_of(netlist, path, model):
    """The part that the device at path belongs to: pair, folding sinks and top mirror, the rest of
    the core (tail, cascodes, boosters), the well divider, fbnet, the bias blocks, Cin, other."""
    block = path.split(".")[0].lower()
    if block != "xcore":
        return {"xfb": "fbnet", "xbias": "bias", "xpbias": "bias", "xctl": "bias",
                "xcin": "cin"}.get(block, "other")
    if model == "nr1":
        return "well"
    if "hv_pmos" in model:
        return "pair"
    found = device(netlist, path)
    if found is None:
        raise Refused(f"noise part {path}: no such device in the netlist")
    kind, words = found
    gate = words[2].lower()
    length = next((x.split("=")[1] for x in words if x.lower().startswith("l=")), "")
    if kind == "sg13_lv_nmos" and gate == "vbn" and length == "8u":
        return "sinks_mirror"
    if kind == "sg13_lv_pmos" and gate.endswith("d9"):
        return "sinks_mirror"
    return "core_other"


def noise_shares(parts, netlist, gain):
    """Input-referred rms of each part, in uV: the devices' integrated output noise summed in
    power by part, over the mid-band gain; refused unless the parts add up to onoise_total."""
    total = TOTAL.findall(parts)
    if len(total) != 1 or not NUMBER.fullmatch(total[0]):
        raise Refused(f"{NOISE_PARTS}: no single onoise_total")
    power = dict.fromkeys(SHARES, 0.0)
    for path, model, v in DEVICE_TOTAL.findall(parts):
        if not NUMBER.fullmatch(v) or not math.isfinite(float(v)):
            raise Refused(f"{NOISE_PARTS}: {path}: {v!r} is not a number")
        power[share_of(netlist, path, model.lower())] += float(v) ** 2
    whole = float(total[0]) ** 2
    if whole <= 0 or abs(sum(power.values()) / whole - 1.0) > SHARE_TOL:
        raise Refused(f"{NOISE_PARTS}: the parts add up to {math.sqrt(sum(power.values())):.4g} V, "
                      f"not onoise_total {math.sqrt(whole):.4g} V")
    return {f"vn_{k}_uv": 1e6 * math.sqrt(p) / gain for k, p in power.items()}


def read_text(path):
    try:
        with open(path, errors="replace") as f:
            return f.read()
    except OSError as e:
        raise Refused(f"cannot read {path}: {e.strerror}") from None


def phase_margin(ph0, phc, which="the loop"):
    """PM = 180 + phase of T at the crossover, the continuous phase counted from its value at the
    sweep's low end, which must be near 0 (mod 360): a negative-feedback loop's T is positive."""
    turns = round(ph0 / 360.0)
    if abs(ph0 - 360.0 * turns) > 90.0:
        raise Refused(f"{which}: T's phase at the low end of the sweep is {ph0:.1f} deg: "
                      "the loop feeds back positively there")
    return 180.0 + phc - 360.0 * turns


def loop(f, op):
    return {"pm_deg": phase_margin(f["ph0_deg"], f["phc_deg"]), "fc_hz": f["fc_hz"]}


def boostloop(f, op):
    out = {}
    for x in "np":
        out[f"pm_{x}_deg"] = phase_margin(f[f"ph0_{x}_deg"], f[f"phc_{x}_deg"], f"the boost_{x} loop")
        out[f"fc_{x}_hz"] = f[f"fc_{x}_hz"]
    return out


def settled(t_ready_ms, t_seg_ms, what):
    """Refused unless out stayed settled for the last QUIET_MS of its segment: a ready time later
    than that is not shown by the run."""
    if t_ready_ms > t_seg_ms - QUIET_MS:
        raise Refused(f"{what}: out was {READY_MV:g} mV off at {t_ready_ms:.1f} ms, less than "
                      f"{QUIET_MS:g} ms before the end of its {t_seg_ms:g} ms")
    return t_ready_ms


def powerup(f, op):
    return {"t_ready_ms": settled(f["t_ready_ms"], f["tend_ms"], "power-up"),
            "final_err_mv": 1e3 * abs(f["out_final"] - op["out_dc"]),
            "step_rst_mv": f["step_rst_mv"], "step_acq_mv": f["step_acq_mv"],
            "out_final": f["out_final"], "t_release_ms": f["t_release_ms"], "trips": f["trips"]}


def steps(f, op):
    """Worse of the step and the step back; each must have driven out at least 0.8 of its
    step's gain-100 excursion, or of the linear swing, away from out_dc (the output's low limit
    is ~150 mV below out_dc at ss_hot)."""
    want = 0.8 * min(100.0 * f["vstep_mv"], 1e3 * SWING)
    for k in (1, 2):
        if f[f"dev_{k}_mv"] < want:
            raise Refused(f"step {k} of {f['vstep_mv']:g} mV moved out only {f[f'dev_{k}_mv']:.1f} mV, "
                          f"not {want:.0f} mV")
    return {"t_ready_ms": max(settled(f[f"t_ready_{k}_ms"], f["tseg_ms"], f"step {k}") for k in (1, 2)),
            "final_err_mv": max(f["final_1_mv"], f["final_2_mv"]),
            "dev_mv": max(f["dev_1_mv"], f["dev_2_mv"]), "trips": f["trips"]}


def trips(f, op):
    return {"trips": f["trips"], "dev_mv": max(f["dev_hi_mv"], f["dev_lo_mv"]), "fsig": f["fsig"]}


def overload(f, op):
    """Worse of the two events; each must have reached its rail's side first."""
    if f["out_lo"] > op["out_dc"] - RAIL_MIN or f["out_hi"] < op["out_dc"] + RAIL_MIN:
        raise Refused(f"out went only to {f['out_lo']:.3f} V and {f['out_hi']:.3f} V: "
                      f"not an overload (out_dc {op['out_dc']:.3f} V)")
    return {"t_ready_ms": max(f["t_ready_lo_ms"], f["t_ready_hi_ms"]),
            "final_err_mv": 1e3 * max(abs(f["final_lo"] - op["out_dc"]),
                                      abs(f["final_hi"] - op["out_dc"])),
            "step_rst_mv": max(f["step_rst_lo_mv"], f["step_rst_hi_mv"], key=abs),
            "step_acq_mv": max(f["step_acq_lo_mv"], f["step_acq_hi_mv"], key=abs),
            "out_lo": f["out_lo"], "out_hi": f["out_hi"]}


def supervisor(f, op):
    """The reset's trip and release and the acquire after it (first step, past the outer window),
    acquire's trip (second step, past the inner window only); out back at out_dc after each."""
    inner, outer = (1e3 * w for w in WINDOWS)
    if f["out_hi1_mv"] < outer:
        raise Refused(f"the first step took out {f['out_hi1_mv']:.0f} mV from out_dc: not past "
                      f"the outer window ({outer:.0f} mV)")
    if not inner <= f["out_hi2_mv"] < outer:
        raise Refused(f"the second step took out {f['out_hi2_mv']:.0f} mV from out_dc: not between "
                      f"the inner ({inner:.0f} mV) and outer ({outer:.0f} mV) windows")
    if f["srst_max2"] >= 1.0:
        raise Refused("the reset acted on the step that crossed the inner window only")
    if abs(f["end_mv"]) > READY_TOL:
        raise Refused(f"out ended {f['end_mv']:.1f} mV from out_dc: not back after the second step")
    return {"t_rst_ms": f["t_rst_ms"], "t_rst_off_ms": f["t_rst_off_ms"],
            "t_acq_ms": f["t_acq_ms"], "t_acq_off_ms": f["t_acq_off_ms"],
            "t_ready_ms": max(f["t_ready1_ms"], f["t_ready2_ms"]),
            "t_ready1_ms": f["t_ready1_ms"], "t_ready2_ms": f["t_ready2_ms"],
            "out_hi1_mv": f["out_hi1_mv"], "out_hi2_mv": f["out_hi2_mv"], "end_mv": f["end_mv"]}


def cascode(f, op):
    """Both amplifiers' A0 and gain error; the bench copy with fixed cascode gates must hold its
    own virtual ground and output as the product does."""
    fix = {"out_dc": f["out_fix"], "inn_dc": f["inn_fix"], "vcm_dc": f["vcm_fix"]}
    held(fix, "the copy with fixed cascodes: ")
    out = {"a0_db": f["a0_db"], "a0_fixed_db": f["a0_fix_db"], "boost_db": f["a0_db"] - f["a0_fix_db"]}
    for name, tag in (("gain_err_pct", ""), ("gain_err_fixed_pct", "_fix")):
        cin, cfb = f[f"cin{tag}_ff"], f[f"cfb{tag}_ff"]
        if cin <= 0 or cfb <= 0:
            raise Refused(f"reference capacitances not positive: cin{tag} {cin} fF, cfb{tag} {cfb} fF")
        out[name] = 100.0 * abs(f[f"gain{tag}_1k"] * cfb / cin - 1.0)
    out["out_dc_fixed"] = f["out_fix"]
    return out


def supply(f, op):
    return {"idd_ua": f["idd_ua"], "ivcm_pa": f["ivcm_pa"]}


# bench -> (raw figures the deck prints as fig_NAME, what turns them into the bench's figures)
# Every raw figure must be there, except one in OPTIONAL whose own measure failed: its figure is
# then left out (the closed loop's high-pass corner below the sweep must not void the gain error,
# R8), and signoff fails that row as not measured.
BENCHES = {
    "openloop": (("a0_db",), openloop),
    "swing": (("a_mid_db", "a_hi_db", "a_lo_db", "out_hi", "out_lo"), swing),
    "closedloop": (("gain_1k", "cin_ff", "cfb_ff", "f_hp_hz", "peak_pct"), closedloop),
    "sine": (("gsel", "in_amp_mv", "out_amp_mv", "out_pp_mv", "dc_shift_a_mv", "dc_shift_b_mv"), sine),
    "step": (("plateau_lo", "plateau_hi", "ts_rise_us", "ts_fall_us", "trips"), step),
    "noise": (("vn_out_uv", "gain_mid"), noise),
    "loop": (("fc_hz", "ph0_deg", "phc_deg"), loop),
    "boostloop": (("fc_n_hz", "ph0_n_deg", "phc_n_deg", "fc_p_hz", "ph0_p_deg", "phc_p_deg"), boostloop),
    "supply": (("idd_ua", "ivcm_pa"), supply),
    "cascode": (("out_fix", "inn_fix", "vcm_fix", "a0_db", "a0_fix_db", "gain_1k", "cin_ff",
                 "cfb_ff", "gain_fix_1k", "cin_fix_ff", "cfb_fix_ff"), cascode),
    "powerup": (("out_final", "t_ready_ms", "step_rst_mv", "step_acq_mv", "t_release_ms", "tend_ms",
                 "trips"), powerup),
    "steps": (("vstep_mv", "tseg_ms", "dev_1_mv", "dev_2_mv", "t_ready_1_ms", "t_ready_2_ms",
               "final_1_mv", "final_2_mv", "trips"), steps),
    "trips": (("fsig", "dev_hi_mv", "dev_lo_mv", "trips"), trips),
    "overload": (("out_lo", "out_hi", "final_lo", "final_hi", "t_ready_lo_ms", "t_ready_hi_ms",
                  "step_rst_lo_mv", "step_acq_lo_mv", "step_rst_hi_mv", "step_acq_hi_mv"), overload),
    "supervisor": (("out_hi1_mv", "out_hi2_mv", "end_mv", "srst_max2", "t_rst_ms", "t_rst_off_ms",
                    "t_acq_off_ms", "t_acq_ms", "t_ready1_ms", "t_ready2_ms"), supervisor),
}
OPTIONAL = {"closedloop": ("f_hp_hz",)}
OP = ("out_dc", "inn_dc", "vcm_dc")


def held(op, who=""):
    """Refused unless the loop holds inn at vcm and out inside its range."""
    if abs(op["inn_dc"] - op["vcm_dc"]) > INN_WINDOW:
        raise Refused(f"{who}inn_dc - vcm_dc = {1e3 * (op['inn_dc'] - op['vcm_dc']):.1f} mV, "
                      f"outside +-{1e3 * INN_WINDOW:.0f} mV: the loop does not hold inn")
    if not OUT_RANGE[0] <= op["out_dc"] <= OUT_RANGE[1]:
        raise Refused(f"{who}out_dc = {op['out_dc']:.4f} V, outside {OUT_RANGE[0]}-{OUT_RANGE[1]} V")


def value(text, name):
    """The one value printed as `name = number`; refused when absent, repeated or not a number."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
    if not found:
        raise Refused(f"no line '{name} = ...'")
    if len(found) > 1:
        raise Refused(f"'{name}' printed {len(found)} times")
    if not NUMBER.fullmatch(found[0]) or not math.isfinite(float(found[0])):
        raise Refused(f"'{name} = {found[0]}' is not a number")
    return float(found[0])


def columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: a header
    of the vector names, then two or more rows of finite numbers."""
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise Refused(f"cannot read {path}: {e.strerror}") from None
    if not lines or lines[0] != list(names):
        raise Refused(f"{path}: header {lines[0] if lines else 'missing'}, not {list(names)}")
    if len(lines) < 3:
        raise Refused(f"{path}: {len(lines) - 1} data lines")
    cols = [[] for _ in names]
    for n, line in enumerate(lines[1:], 2):
        if len(line) != len(names):
            raise Refused(f"{path}:{n}: {len(line)} fields, not {len(names)}")
        for c, x in zip(cols, line):
            if not NUMBER.fullmatch(x) or not math.isfinite(float(x)):
                raise Refused(f"{path}:{n}: {x!r} is not a number")
            c.append(float(x))
    return cols


def failed_measure(line, name):
    """Whether the line is ngspice's report that the measure `name` failed."""
    return bool(re.match(rf"(?i)\s*(error: measure\s+{name}\s|\.?meas\w*\s+\w+\s+{name}\s.*failed!|"
                         rf"{name}\s*=\s*failed\s*$)", line))


def figures(text, bench=None, folder=None):
    """{name: value} of a clean run's log text; raises Refused otherwise. folder: the run's folder,
    for the noise bench's shares (its noise_parts.txt, cells.spice and run.sp)."""
    if not text.strip():
        raise Refused("the log is empty")
    named = BENCH_LINE.findall(text)
    if bench is None:
        if len(named) != 1:
            raise Refused("the log names no bench (a line 'cfamp bench: NAME')")
        bench = named[0]
    elif named and named != [bench]:
        raise Refused(f"the log is that of bench {', '.join(named)}, not {bench}")
    if bench not in BENCHES:
        raise Refused(f"unknown bench {bench!r}")
    fallback = fell_back(text)
    if fallback:
        raise Refused(f"the operating point fell back to a transient one: {fallback}")
    optional = OPTIONAL.get(bench, ())
    failed = set()
    for line in text.splitlines():
        own = next((n for n in optional if failed_measure(line, "fig_" + n)), None)
        if own:
            failed.add(own)
        elif ERROR.search(line):
            raise Refused(f"ngspice: {line.strip()[:160]}")
    op = {name: value(text, name) for name in OP}
    held(op)
    raw, derive = BENCHES[bench]
    found = derive({name: value(text, "fig_" + name) for name in raw if name not in failed}, op)
    if bench == "noise" and folder is not None:
        netlist = read_text(os.path.join(folder, "cells.spice")) + read_text(os.path.join(folder, "run.sp"))
        found.update(noise_shares(read_text(os.path.join(folder, NOISE_PARTS)), netlist,
                                  found["gain_mid"]))
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    ap.add_argument("--bench", choices=sorted(BENCHES), help="default: the log's 'cfamp bench:' line")
    a = ap.parse_args(argv)
    path = a.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        found = figures(read_text(path), a.bench, os.path.dirname(os.path.abspath(path)))
    except Refused as e:
        print(f"figures.py: no figures from {path}: {e}")
        return 1
    for name, v in found.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

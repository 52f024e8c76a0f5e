#!/usr/bin/env python3
"""Plots and the table of electrical characteristics of doc/datasheet.md.

    python3 doc/plots.py [--jobs 2] [--reuse] [corners temp vdd layout model]
"""
import argparse
import csv
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import tomllib
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import figures  # noqa: E402

GENERATOR = "doc/plots.py"
CONFIG = "signoff/cfamp.toml"
OUT = "build/datasheet"
IMG = "doc/img"
TABLE = "doc/characteristics.md"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
GAIN_CORNERS = ("tt", "ss_cold", "ff_hot")
GAIN_FROM_HZ = 0.1
TEMPS = (-20, 0, 27, 55, 85)
SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)
# row, label, unit: the main figures against temperature and supply
MAIN = (("a0", "A0", "dB"), ("gain_err", "gain error at 1 kHz", "%"), ("f_hp", "f_hp", "Hz"),
        ("settle", "1 % settling", "us"), ("noise", "input noise", "uV rms"))
MAIN_BENCHES = ("openloop", "closedloop", "step", "noise")
MODEL = (("model.gain_err_pct", "model"), ("model.gain_err_tr_pct", "transistors"))
MODEL_DIFF = "model.gain_err_diff_pp"
PARTS = ("corners", "temp", "vdd", "layout", "model")
DEFAULT_PARTS = ("corners", "temp", "vdd", "layout")


class DataError(Exception):
    """A run's output is missing or unreadable; no plot is made from it."""


# ---- reading ----------------------------------------------------------------------------

def read_values(path):
    """Rows of a run's spec/values.csv: [(row, where, value, unit, netlist)]."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}") from None
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DataError(f"{path}: not a values.csv (header {rows[0] if rows else 'missing'})")
    out = []
    for n, r in enumerate(rows[1:], 2):
        if len(r) != 5:
            raise DataError(f"{path}:{n}: {len(r)} fields, not 5")
        try:
            v = float(r[2])
        except ValueError:
            raise DataError(f"{path}:{n}: row {r[0]} at {r[1]}: {r[2]!r} is not a number") from None
        if not math.isfinite(v):
            raise DataError(f"{path}:{n}: row {r[0]} at {r[1]}: {r[2]}")
        out.append((r[0], r[1], v, r[3], r[4]))
    if not out:
        raise DataError(f"{path}: no values")
    return out


def where(text):
    """'tt temp=-20' -> ('tt', {'temp': -20.0}); 'tt sample 3' -> ('tt', {'sample': 3.0})."""
    parts = text.split()
    if not parts:
        raise DataError("an empty 'where'")
    at = {}
    rest = parts[1:]
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise DataError(f"unreadable 'where': {text!r}")
        at["sample"] = float(rest[1])
        rest = rest[2:]
    for p in rest:
        key, eq, val = p.partition("=")
        try:
            at[key] = float(val)
        except ValueError:
            raise DataError(f"unreadable 'where': {text!r}") from None
        if not eq:
            raise DataError(f"unreadable 'where': {text!r}")
    return parts[0], at


def run_figures(run, figure, key, points, corner="tt"):
    """A figure (BENCH.NAME) at each point of an --at sweep, read from each run's post output in
    run/spec/BENCH/CORNER_KEY_VALUE/post.log; NaN where that run gave no figure. signoff leaves a
    row out of values.csv when any of its runs failed, so a sweep with a failed point is read
    here, run by run."""
    bench, name = figure.split(".", 1)
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise DataError(f"no runs of {bench} in {run}")
    got = {}
    for d in os.listdir(folder):
        m = re.fullmatch(rf"{re.escape(corner)}_{re.escape(key)}_([-0-9.]+)", d)
        if not m:
            continue
        try:
            text = open(os.path.join(folder, d, "post.log")).read()
        except OSError:
            continue
        v = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
        got[float(m.group(1))] = float(v[0]) if len(v) == 1 else math.nan
    out = [next((v for k, v in got.items() if math.isclose(p, k)), math.nan) for p in points]
    if all(math.isnan(v) for v in out):
        raise DataError(f"{figure}: no value at any {key} in {folder}")
    return out


def spread(entries):
    """(least, its where), (greatest, its where) of [(where, value)]; the first of equals."""
    if not entries:
        raise DataError("no values")
    lo = min(entries, key=lambda e: e[1])
    hi = max(entries, key=lambda e: e[1])
    return (lo[1], lo[0]), (hi[1], hi[0])


def spec_rows(config=CONFIG):
    """[[spec]] rows of a configuration and the files it includes, in their order."""
    path = os.path.join(ROOT, config)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DataError(f"cannot read {config}: {e}") from None
    rows = []
    inc = data.get("include", [])
    for sub in ([inc] if isinstance(inc, str) else inc):
        rows += spec_rows(sub)
    return rows + data.get("spec", [])


def drawn_cells(config=CONFIG):
    """Cells that signoff simulates from their extracted layout."""
    with open(os.path.join(ROOT, config), "rb") as f:
        data = tomllib.load(f)
    return [c["name"] for c in data.get("cell", []) if c.get("layout")]


def bench_names(config=CONFIG):
    with open(os.path.join(ROOT, config), "rb") as f:
        data = tomllib.load(f)
    return [b["name"] for b in data.get("bench", [])]


def read_columns(path, names):
    """Columns of an ngspice wrdata file (one scale column, header of vector names)."""
    try:
        return figures.columns(path, names)
    except figures.Refused as e:
        raise DataError(str(e)) from None


def printed(path, name):
    """One figure that the bench's post script printed (its post.log)."""
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise DataError(f"cannot read {path}: {e.strerror}") from None
    try:
        return figures.value(text, name)
    except figures.Refused as e:
        raise DataError(f"{path}: {e}") from None


def unmeasured(run):
    """'bench point' of every deck run of a signoff sim that gave no figures (its post script
    refused the run, or did not run)."""
    spec = os.path.join(run, "spec")
    bad = []
    for bench in sorted(os.listdir(spec)):
        d = os.path.join(spec, bench)
        if not os.path.isdir(d):
            continue
        for point in sorted(os.listdir(d)):
            if not os.path.isfile(os.path.join(d, point, "run.sp")):
                continue
            try:
                with open(os.path.join(d, point, "post.log"), errors="replace") as f:
                    text = f.read()
            except OSError:
                text = "no figures"
            if "no figures" in text:
                bad.append(f"{bench} {point}")
    return bad


def sample_figures(run, figure, corner="tt"):
    """({sample: value}, [samples that gave no value]) of a figure (BENCH.NAME) in a mismatch
    run, read from each sample's output (run/spec/BENCH/CORNER_sample_N/command.log of a command
    bench, else post.log), since signoff leaves a row out of values.csv when any run failed."""
    bench, name = figure.split(".", 1)
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise DataError(f"no runs of {bench} in {run}")
    got, failed = {}, []
    for d in os.listdir(folder):
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", d)
        if not m:
            continue
        text = ""
        for log in ("command.log", "post.log"):
            try:
                text += open(os.path.join(folder, d, log)).read()
            except OSError:
                pass
        v = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
        if len(v) == 1:
            got[int(m.group(1))] = float(v[0])
        else:
            failed.append(int(m.group(1)))
    if not got:
        raise DataError(f"no sample of {figure} in {folder}")
    return got, sorted(failed)


# ---- the table ----------------------------------------------------------------------------

def number(v):
    return f"{v:.4g}"


def characteristics(values, rows, source, cells, failed=()):
    """Markdown: least, typical (tt) and greatest of every row that the runs measured."""
    lines = [f"*Generated by {GENERATOR} from {source}; do not edit.*", "",
             f"Extracted (Magic, capacitance): {', '.join(cells) or 'none'}; every other block "
             "from its schematic. Least and greatest over "
             "every corner, supply, parameter and mismatch sample that the row runs; typical: tt "
             "alone.", "",
             "| row | about | limit | least | typical | greatest | unit |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        got = [(w, v) for name, w, v, _, _ in values if name == r["name"]]
        if not got:
            continue
        (lo, lo_w), (hi, hi_w) = spread(got)
        typ = [v for w, v in got if w == "tt"]
        limit = " ".join(p for p in (f"min {r['min']:g}" if "min" in r else "",
                                     f"max {r['max']:g}" if "max" in r else "") if p)
        if r.get("stretch"):
            limit += " (stretch)"
        about = r.get("about", "").replace("|", "/")
        lines.append(f"| {r['name']} | {about} | {limit} | {number(lo)} ({lo_w}) | "
                     f"{number(typ[0]) if typ else '-'} | {number(hi)} ({hi_w}) | "
                     f"{r.get('unit', '')} |")
    absent = [r["name"] for r in rows if not any(n == r["name"] for n, *_ in values)]
    if absent:
        lines += ["", "No value (not run, or a run of the row gave no figure): "
                  + ", ".join(absent) + "."]
    if failed:
        lines += ["", "Runs that gave no figure: " + ", ".join(failed) + "."]
    return "\n".join(lines) + "\n"


# ---- plots -------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, name, source):
    path = os.path.join(ROOT, IMG, name)
    source = os.path.relpath(source, ROOT) if os.path.isabs(source) else source
    fig.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Source": source})
    pyplot().close(fig)
    print(f"wrote {IMG}/{name}")


def plot_gain(run):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in GAIN_CORNERS:
        f, g = read_columns(os.path.join(run, "spec", "closedloop", c, "closedloop_gain.txt"),
                            ("frequency", "g"))
        # from 0.1 Hz: the sweep's decades below it show only the high-pass's slope
        f, g = zip(*[(x, y) for x, y in zip(f, g) if x >= GAIN_FROM_HZ])
        ax.semilogx(f, [20 * math.log10(y) for y in g], label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|out / vin| (dB)")
    ax.set_ylim(0, 45)
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    ax.set_title("closed-loop gain (closedloop bench)", fontsize=10)
    fig.tight_layout()
    save(fig, "gain.png", f"{run}/spec/closedloop")


def plot_noise(run):
    d = os.path.join(run, "spec", "noise", "tt")
    f, onoise, _ = read_columns(os.path.join(d, "noise_spectrum.txt"),
                                ("frequency", "onoise_spectrum", "inoise_spectrum"))
    gain = printed(os.path.join(d, "post.log"), "gain_mid")
    total = printed(os.path.join(d, "post.log"), "vn_in_uv")
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.loglog(f, [1e9 * x / gain for x in onoise])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise / mid-band gain (nV/√Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(f"input-referred noise at tt: {total:.1f} uV rms, 10 Hz-10 MHz", fontsize=10)
    fig.tight_layout()
    save(fig, "noise.png", d)


def plot_step(run):
    d = os.path.join(run, "spec", "step", "tt")
    t, out = read_columns(os.path.join(d, "step_out.txt"), ("time", "v(out)"))
    settle = printed(os.path.join(d, "post.log"), "t_settle_us")
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot([1e6 * x for x in t], out)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("out (V)")
    ax.grid(True, lw=0.3)
    ax.set_title(f"200 mV output steps into 1 pF at tt: 1 % in {settle:.2f} us", fontsize=10)
    fig.tight_layout()
    save(fig, "step.png", d)


def plot_sweep(run, key, points, label, name):
    """The main figures against `key`; a point whose run gave no value is a gap, marked x on the
    axis and named in the title."""
    figure = {r["name"]: r["figure"] for r in spec_rows()}
    plt = pyplot()
    fig, axes = plt.subplots(1, len(MAIN), figsize=(11, 2.6))
    for ax, (row, title, unit) in zip(axes, MAIN):
        ys = run_figures(run, figure[row], key, points)
        gone = [p for p, y in zip(points, ys) if math.isnan(y)]
        ax.plot(points, ys, "o-")
        if gone:
            ax.plot(gone, [min(y for y in ys if not math.isnan(y))] * len(gone), "rx")
            title += "; no op at " + ", ".join(f"{p:g}" for p in gone)
            print(f"plots.py: {name}: {row}: no value at {key}=" + ",".join(f"{p:g}" for p in gone))
        ax.set_title(f"{title} ({unit})", fontsize=8)
        ax.set_xlabel(label, fontsize=9)
        ax.tick_params(labelsize=8)
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    save(fig, name, f"{run}/spec/*/tt_{key}_*/post.log")


def plot_mismatch(run):
    """Histograms of the model's and the transistors' gain error and of their difference over a
    mismatch run of the model bench; the samples that gave no figure are named on the plot."""
    sets = [(sample_figures(run, fig), label) for fig, label in MODEL]
    diff, failed = sample_figures(run, MODEL_DIFF)
    plt = pyplot()
    fig, (a, b) = plt.subplots(1, 2, figsize=(9, 3.2))
    for (vals, _), label in sets:
        a.hist(list(vals.values()), bins=20, histtype="step", label=f"{label} ({len(vals)})")
    a.set_xlabel("gain error at 1 kHz (%)")
    a.set_ylabel("samples")
    a.legend(fontsize=8)
    b.hist(list(diff.values()), bins=20, histtype="step")
    b.set_xlabel("model less transistors (pp)")
    if failed:
        b.set_title(f"no figure: samples {', '.join(map(str, failed))}", fontsize=8)
        print(f"plots.py: mismatch: no figure from samples {', '.join(map(str, failed))}")
    fig.tight_layout()
    save(fig, "mismatch.png", f"{run}/spec/model/*_sample_*/command.log")


def text_chunk(png, key, text):
    """The PNG with a tEXt chunk key=text before its IEND."""
    end = png.rfind(b"IEND") - 4
    if not png.startswith(b"\x89PNG") or end < 8:
        raise DataError("not a PNG")
    body = b"tEXt" + key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    return png[:end] + chunk + png[end:]


def plot_layout():
    klayout = shutil.which("klayout")
    if not klayout:
        raise DataError("klayout is missing")
    out = os.path.join(OUT, "layout")
    run([sys.executable, "layout/draw.py", "--out", out])
    for cell in ("core", "fbnet"):
        png = os.path.join(IMG, f"{cell}.png")
        run([klayout, "-zz", "-r", "layout/png.py", "-rd", f"gds={out}/{cell}.gds", "-rd", f"png={png}"])
        with open(os.path.join(ROOT, png), "rb") as f:
            data = f.read()
        with open(os.path.join(ROOT, png), "wb") as f:
            f.write(text_chunk(data, "Software", f"{GENERATOR} (layout/png.py, KLayout)"))


# ---- runs --------------------------------------------------------------------------------

def run(cmd, check=True):
    print("$ " + " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=ROOT)
    if check and r.returncode:
        raise DataError(f"{cmd[0]} exited with {r.returncode}")
    return r.returncode


def sim(name, benches, args, jobs, reuse):
    """signoff sim into build/datasheet/NAME; a missed row is no error here (the table shows
    it), a run without its values.csv is."""
    out = os.path.join(OUT, name)
    if not reuse:
        shutil.rmtree(os.path.join(ROOT, out), ignore_errors=True)
        run(["signoff", "sim", CONFIG, *benches, *args, "-j", str(jobs), "--out", out], check=False)
    if not os.path.isfile(os.path.join(ROOT, out, "spec", "values.csv")):
        raise DataError(f"{out}: no spec/values.csv: the run did not finish")
    return os.path.join(ROOT, out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("parts", nargs="*", metavar="PART",
                    help=f"of {' '.join(PARTS)}; default: {' '.join(DEFAULT_PARTS)}")
    ap.add_argument("--jobs", "-j", type=int, default=2)
    ap.add_argument("--reuse", action="store_true", help="plot the runs in build/datasheet again")
    a = ap.parse_args(argv)
    a.parts = a.parts or list(DEFAULT_PARTS)
    if set(a.parts) - set(PARTS):
        ap.error(f"unknown part {', '.join(sorted(set(a.parts) - set(PARTS)))}")
    os.makedirs(os.path.join(ROOT, IMG), exist_ok=True)
    try:
        if "corners" in a.parts:
            rows = spec_rows()
            benches = bench_names()
            d = sim("corners", benches, ["--corner", ",".join(CORNERS), "--samples", "0"],
                    a.jobs, a.reuse)
            # mismatch at tt alone, as the rows' samples are signed off
            mc = sorted({r["figure"].split(".")[0] for r in rows if r.get("samples")} & set(benches))
            m = sim("mismatch", mc, ["--corner", "tt"], a.jobs, a.reuse)
            sampled = {r["name"] for r in rows if r.get("samples")}
            values = ([v for v in read_values(os.path.join(d, "spec", "values.csv"))
                       if v[0] not in sampled]
                      + [v for v in read_values(os.path.join(m, "spec", "values.csv"))
                         if v[0] in sampled])
            source = (f"`signoff sim {CONFIG} {' '.join(benches)} --corner {','.join(CORNERS)} "
                      f"--samples 0` and `signoff sim {CONFIG} {' '.join(mc)} --corner tt` "
                      f"({OUT}/corners, {OUT}/mismatch)")
            failed = [f"corners: {x}" for x in unmeasured(d)] + [f"mismatch: {x}" for x in unmeasured(m)]
            for x in failed:
                print(f"plots.py: no figures from {x}")
            text = characteristics(values, rows, source, drawn_cells(), failed)
            with open(os.path.join(ROOT, TABLE), "w") as f:
                f.write(text)
            print(f"wrote {TABLE}")
            plot_gain(d)
            plot_noise(d)
            plot_step(d)
        for part, key, points, label, name in (
                ("temp", "temp", TEMPS, "temperature (C)", "temperature.png"),
                ("vdd", "vdd", SUPPLIES, "supply (V)", "supply.png")):
            if part in a.parts:
                d = sim(part, MAIN_BENCHES, ["--corner", "tt", "--samples", "0", "--at",
                                             f"{key}=" + ",".join(f"{p:g}" for p in points)],
                        a.jobs, a.reuse)
                plot_sweep(d, key, points, label, name)
        if "layout" in a.parts:
            plot_layout()
        if "model" in a.parts:
            d = sim("model", ["model"], ["--corner", "tt", "--samples", "200"], a.jobs, a.reuse)
            plot_mismatch(d)
    except DataError as e:
        print(f"plots.py: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

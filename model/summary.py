#!/usr/bin/env python3
"""Record of a sweep or mismatch run of one bench: one CSV row a run, and a summary with the
failures counted (runs that gave no figures, and runs over the bench's rows' limits), each row's
median and worst and where the worst was.

    python3 model/summary.py build/model-mc --csv build/model-mc/model.csv
    python3 model/summary.py build/noise-mc --bench noise --csv build/noise-mc/noise.csv
"""
import argparse
import csv
import glob
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from cfamp import worst  # noqa: E402

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILED = "model bench: no figures"
# the log that holds each bench's figures, one "name = value" a line: the model bench's command
# prints them, a deck's post script (benches/figures.py) does
LOGS = {"model": "command.log"}
POST_LOG = "post.log"


class SummaryError(Exception):
    pass


def limits(bench="model"):
    """{figure: [(row, min, max)]} of the rows on the bench, from the two configurations."""
    rows = {}
    for path in ("signoff/cfamp.limits.toml", "signoff/cfamp.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            for s in tomllib.load(f).get("spec", []):
                name, _, fig = s["figure"].partition(".")
                if name == bench:
                    rows.setdefault(fig, []).append((s["name"], s.get("min"), s.get("max")))
    if not rows:
        raise SummaryError(f"no row on the {bench} bench in signoff/")
    return rows


def read_run(path):
    """({figure: value}, None) of a run's log, or ({}, reason) when it failed."""
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError:
        return {}, f"no {os.path.basename(path)}"
    for line in text.splitlines():
        if line.startswith(FAILED):
            return {}, line[len(FAILED):].lstrip(": ").strip()
    figs = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                return {}, f"unreadable line {line.strip()!r}"
    if not figs:
        return {}, "no figures printed"
    return figs, None


def summarise(run_dir, rows, bench="model"):
    """({run: (figures, reason)}, summary lines) of every run of the bench in a signoff sim
    folder; a run folder without its log is a failed run."""
    log = LOGS.get(bench, POST_LOG)
    folders = sorted(d for d in glob.glob(os.path.join(run_dir, "spec", bench, "*")) if os.path.isdir(d))
    if not folders:
        raise SummaryError(f"{run_dir}: no run of the {bench} bench (spec/{bench}/*/)")
    runs = {os.path.basename(d): read_run(os.path.join(d, log)) for d in folders}
    lines, misses = [], 0
    failed = {w: why for w, (_, why) in runs.items() if why}
    for w, why in failed.items():
        lines.append(f"failed run {w}: {why}")
    for fig, specs in rows.items():
        vals = {w: f[fig] for w, (f, why) in runs.items() if not why and fig in f}
        if not vals:
            continue
        median = statistics.median(vals.values())
        for name, lo, hi in specs:
            out = {w: v for w, v in vals.items()
                   if (lo is not None and v < lo) or (hi is not None and v > hi)}
            misses += len(out)
            if hi is not None:
                w, v = worst(vals)
            else:
                w, v = worst({k: -x for k, x in vals.items()})
                v = -v
            bound = f"max {hi}" if hi is not None else f"min {lo}"
            lines.append(f"row {name} ({fig}, {bound}): median {median:.4g}, worst {v:.4g} at {w}; "
                         f"{len(out)} of {len(vals)} outside")
    lines.insert(0, f"{len(runs)} runs, {len(failed)} failed, {misses} over a limit")
    return runs, lines


def write_csv(path, runs):
    names = []
    for f, _ in runs.values():
        names += [n for n in f if n not in names]
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["run", "failed"] + names)
        for where, (f, why) in runs.items():
            w.writerow([where, why or ""] + [f"{f[n]:.6g}" if n in f else "" for n in names])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir", help="a signoff sim --out folder")
    ap.add_argument("--bench", default="model")
    ap.add_argument("--csv", required=True)
    a = ap.parse_args(argv)
    try:
        runs, lines = summarise(a.run_dir, limits(a.bench), a.bench)
    except (SummaryError, OSError) as e:
        print(f"summary.py: {e}")
        return 1
    write_csv(a.csv, runs)
    text = "\n".join(lines) + "\n"
    with open(os.path.splitext(a.csv)[0] + ".summary.txt", "w") as f:
        f.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

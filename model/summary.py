#!/usr/bin/env python3
"""Record of a sweep or mismatch run of the model bench: one CSV row a run, and a summary with
the failures counted (runs that gave no figures, and runs over the model rows' limits).

    python3 model/summary.py build/model-mc --csv build/model-mc/model.csv
"""
import argparse
import csv
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from cfamp import worst  # noqa: E402

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILED = "model bench: no figures"


class SummaryError(Exception):
    pass


def limits():
    """{figure: (row, min, max)} of the rows on the model bench, from the two configurations."""
    rows = {}
    for path in ("signoff/cfamp.limits.toml", "signoff/cfamp.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            for s in tomllib.load(f).get("spec", []):
                bench, _, fig = s["figure"].partition(".")
                if bench == "model":
                    rows.setdefault(fig, []).append((s["name"], s.get("min"), s.get("max")))
    if not rows:
        raise SummaryError("no row on the model bench in signoff/")
    return rows


def read_run(path):
    """({figure: value}, None) of a run's command.log, or ({}, reason) when it failed."""
    with open(path, errors="replace") as f:
        text = f.read()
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


def summarise(run_dir, rows):
    logs = sorted(glob.glob(os.path.join(run_dir, "spec", "model", "*", "command.log")))
    if not logs:
        raise SummaryError(f"{run_dir}: no run of the model bench (spec/model/*/command.log)")
    runs = {os.path.basename(os.path.dirname(p)): read_run(p) for p in logs}
    lines, misses = [], 0
    failed = {w: why for w, (_, why) in runs.items() if why}
    for w, why in failed.items():
        lines.append(f"failed run {w}: {why}")
    for fig, specs in rows.items():
        vals = {w: f[fig] for w, (f, why) in runs.items() if not why and fig in f}
        if not vals:
            continue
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
            lines.append(f"row {name} ({fig}, {bound}): worst {v:.4g} at {w}; "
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
    ap.add_argument("--csv", required=True)
    a = ap.parse_args(argv)
    try:
        runs, lines = summarise(a.run_dir, limits())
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

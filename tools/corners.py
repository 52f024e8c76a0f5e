"""Corners of the locked limits, and the kit header for the project's own ngspice runs.

The corners are read from signoff/cfamp.limits.toml (the locked copy), so the scripts in
tools/ simulate exactly the corners that sign-off judges. signoff writes its own header for
the benches; this one serves the starting guess, the gm/ID tables, the operating-point report
and the model bench's block runs.
"""
import os
import re
import shutil
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "cfamp.limits.toml")


def load_corners(path=LIMITS):
    with open(path, "rb") as f:
        data = tomllib.load(f)
    corners = {c["name"]: c for c in data.get("corner", [])}
    if not corners:
        raise ValueError(f"{path}: no [[corner]]")
    return corners


CORNERS = load_corners()


def corner(name):
    """A corner of the limits, or CORNER@VDD: that corner at another supply, added to CORNERS."""
    base, _, vdd = name.partition("@")
    if base not in CORNERS:
        raise KeyError(f"unknown corner {base!r}")
    if vdd:
        CORNERS[name] = dict(CORNERS[base], vdd=float(vdd))
    return name

# The transient operating point that ngspice 45 takes, silently, when Newton, gmin stepping and
# source stepping all fail ("Warning: source stepping failed", "Note: Transient op started",
# then "... finished successfully" or "Error: Transient op failed"): a level that nothing holds.
FALLBACK = re.compile(r"transient op (started|finished|failed)|source stepping failed", re.I)


def fell_back(log):
    """The first line of an ngspice log that shows the transient-op fallback, or None."""
    return next((line.strip() for line in log.splitlines() if FALLBACK.search(line)), None)

# process -> section names of the kit's corner libraries
_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
_PASSIVE = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
_DIO = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}


def kit_dir():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    d = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(d):
        raise FileNotFoundError(f"kit not found: {d} (set PDK_ROOT)")
    return d


def prepare(out):
    """Copy the kit's .spiceinit into the run folder, one thread per run."""
    os.makedirs(out, exist_ok=True)
    src = os.path.join(kit_dir(), ".spiceinit")
    dst = os.path.join(out, ".spiceinit")
    shutil.copyfile(src, dst)
    with open(dst, "a") as f:
        f.write("\nset num_threads=1\n")
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def header(corner, out=None, include_ip=True):
    """Model sections, temperature and supply of one corner, and (by default) the IP's netlist."""
    c = CORNERS[corner]
    if out:
        prepare(out)
    models = os.path.join(kit_dir(), "models")
    proc = c["process"]
    res = _PASSIVE[c.get("res", "typ")]
    cap = _PASSIVE[c.get("cap", "typ")]
    hbt = _PASSIVE[c.get("hbt", "typ")]
    return (
        f"* corner {corner}: {proc}, {c['vdd']} V, {c['temp']} C\n"
        f".lib {models}/cornerMOSlv.lib {_MOS[proc]}\n"
        f".lib {models}/cornerMOShv.lib {_MOS[proc]}\n"
        f".lib {models}/cornerRES.lib res_{res}\n"
        f".lib {models}/cornerCAP.lib cap_{cap}\n"
        f".lib {models}/cornerHBT.lib hbt_{hbt}\n"
        f".lib {models}/cornerDIO.lib {_DIO[proc]}\n"
        f".temp {c['temp']}\n"
        f".param vdd={c['vdd']}\n"
        + (f".include {os.path.join(ROOT, 'ip', 'cfamp.spice')}\n" if include_ip else "")
    )

"""Subcircuits of a SPICE netlist text."""
import re


def subckt(text, name):
    """(ports, instance lines as word lists) of .subckt `name`: continuations joined, comment
    and blank lines dropped; ValueError when the text has no such subcircuit."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\s*\.ends\b", text)
    if not m:
        raise ValueError(f"no .subckt {name}")
    lines = [ln.split() for ln in m.group(2).splitlines()
             if ln.strip() and not ln.lstrip().startswith("*")]
    return m.group(1).split(), lines

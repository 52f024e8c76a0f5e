"""The xschem symbol of the top cell against its netlist."""
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYM = os.path.join(ROOT, "ip", "cfamp.sym")
CASE = os.path.join(ROOT, "tests", "cases", "cfamp_sym.sch")


def subckt_ports():
    text = open(os.path.join(ROOT, "ip", "cfamp.spice")).read()
    m = re.search(r"(?im)^\.subckt\s+cfamp\s+(.*)$", text)
    assert m, "no .subckt cfamp in ip/cfamp.spice"
    return m.group(1).split()


def symbol_pins():
    return re.findall(r"(?m)^B 5 .*\{name=(\w+)", open(SYM).read())


def test_pins_are_the_ports():
    assert sorted(symbol_pins()) == sorted(subckt_ports())


def test_xschem_netlists_the_ports_in_order():
    # each pin is wired to a label named as the pin in capitals
    assert shutil.which("xschem"), "xschem is missing"
    with tempfile.TemporaryDirectory() as tmp:
        rc = os.path.join(tmp, "xschemrc")
        with open(rc, "w") as f:
            f.write(f"append XSCHEM_LIBRARY_PATH :{os.path.join(ROOT, 'ip')}\n")
        env = dict(os.environ, HOME=tmp)
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", rc, "-o", tmp, CASE],
                       cwd=tmp, env=env, capture_output=True, timeout=120, check=True)
        netlist = open(os.path.join(tmp, "cfamp_sym.spice")).read()
    line = re.search(r"(?im)^x1\s+(.*)\s+cfamp\s*$", netlist)
    assert line, "no instance line x1 ... cfamp in xschem's netlist"
    assert line.group(1).split() == [p.upper() for p in subckt_ports()]
    assert re.search(r"(?m)^\.include .*/ip/cfamp\.spice$", netlist)

"""The IP's netlist keeps two rules of the design reviews that no simulation shows.

Second review, case 4: the kit's PMOS has no well-to-substrate junction, so a well on inn (or on
fbnet's middle node) would leak into inn on silicon while every simulation passed; fbnet's wells
sit on vcm and out. Design review R10: Cin is 100 separate units (own mismatch draws), each the
size of Cfb.
"""
import re

from tools import opreport



def blocks():
    return opreport.subckts(opreport.netlist_text())


def pmos_wells(lines):
    """(instance, well net) of each PMOS line: kit order drain, gate, source, well."""
    out = []
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if words[-1].endswith("pmos"):
            out.append((words[0], words[4]))
    return out


def test_no_well_on_inn_or_on_the_pseudo_resistors_middle():
    b = blocks()
    wells = pmos_wells(b["fbnet"])
    assert wells, "fbnet has no PMOS"
    assert all(w not in ("in", "mid") for _, w in wells), wells
    # nor do the other blocks on inn (their port of that name)
    assert all(w != "inn" for _, w in pmos_wells(b["ota"]))


def models(lines):
    return {line.split()[0]: [w for w in line.split() if "=" not in w][-1] for line in lines}


def test_thick_oxide_pair_on_its_own_well_and_thin_oxide_boosted_cascodes():
    """The specification's regulated cascodes and both boosters are sg13_lv MOS only; the input
    pair is thick oxide (no gate current into inn) on a shared well of its own, wl."""
    b = blocks()
    ota = models(b["ota"])
    assert ota["xm1"] == ota["xm2"] == "sg13_hv_pmos"
    assert {w for i, w in pmos_wells(b["ota"]) if i in ("xm1", "xm2")} == {"wl"}
    assert all(ota[m].startswith("sg13_lv_") for m in ("xm5", "xm6", "xm9", "xm10"))
    for cell in ("boost_n", "boost_p"):
        mos = [m for m in models(b[cell]).values() if "mos" in m]
        assert mos and all(m.startswith("sg13_lv_") for m in mos), cell


def test_cin_is_a_hundred_units_of_cfbs_size():
    b = blocks()
    units = [line for line in b["cin"] if "cap_cmim" in line]
    cfb = [line for line in b["fbnet"] if line.lower().startswith("xcfb")]
    assert len(units) == 100 and len(cfb) == 2                 # Cfb and the gain-50 unit
    size = re.compile(r"w=([\d.]+)u\s+l=([\d.]+)u")
    sizes = {size.search(u).groups() for u in units}
    assert len(sizes) == 1
    area = lambda wl: float(wl[0]) * float(wl[1])
    unit = area(sizes.pop())
    # each Cfb MIM is drawn smaller than a Cin unit by its junctions and wiring (0.2-0.4 fF of
    # 20.0 fF extracted), so that a unit equals each one's whole capacitance from in
    for line in cfb:
        assert 1.0 < unit / area(size.search(line).groups()) < 1.03, line
    assert len({u.split()[0] for u in units}) == 100           # separate instances, no m=
    assert not any(re.search(r"\bm\s*=", u) for u in units)


def test_no_switch_on_in():
    """The gain-50 unit's switches sit on its far plate, s: only Cfb, the unit, the
    pseudo-resistor and the reset device touch in."""
    on_in = sorted(line.split()[0].lower() for line in blocks()["fbnet"]
                   if " in " in f" {line.split('*')[0]} " and not line.startswith("*"))
    assert on_in == ["xcfb", "xcfb2", "xml", "xmrs"], on_in

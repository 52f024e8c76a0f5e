"""tools/opreport.py: device names from the netlist, values from the log, regions."""
import os
import pytest
from tools import opreport

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_device_names_in_order_without_repeats():
    names = opreport.device_names(read("op_netlist.spice"))
    assert names == ["n.xdut.x1.xm1.nsg13_lv_nmos", "n.xdut.x1.xm2.nsg13_lv_pmos"]


def test_netlist_without_devices_or_top_fails():
    with pytest.raises(opreport.ReportError):
        opreport.device_names(".subckt cfamp a b\nXC1 a b cap_cmim w=5u l=5u\n.ends cfamp\n")
    with pytest.raises(opreport.ReportError):
        opreport.device_names(".subckt other a b\n.ends other\n")


def test_unknown_cell_fails():
    with pytest.raises(opreport.ReportError):
        opreport.device_names(".subckt cfamp a b\nx1 a b nosuchcell\n.ends cfamp\n")


def test_values_and_regions_known_answer():
    names = opreport.device_names(read("op_netlist.spice"))
    dev, nodes = opreport.parse_values(read("op_values.log"), names)
    n, p = dev[names[0]], dev[names[1]]
    assert n["gm"] / n["ids"] == pytest.approx(25.0)       # 75 uS / 3 uA: weak inversion
    assert opreport.region(n) == "sat weak"
    assert p["gm"] / p["ids"] == pytest.approx(8.0)        # 16 uS / 2 uA: strong inversion
    assert opreport.region(p) == "TRIODE strong"           # vsat < 0: below its Vdsat
    assert nodes["inn"] == pytest.approx(0.44) and nodes["xn"] == pytest.approx(0.15)
    text = opreport.table(dev, nodes)
    assert "xdut.x1.xm2" in text and "TRIODE" in text


def test_moderate_band_edges():
    base = {"vgs": 0.5, "vds": 0.3, "vdss": 0.1, "vsat": 0.2}
    assert opreport.region(dict(base, ids=1e-6, gm=10e-6)) == "sat moderate"
    assert opreport.region(dict(base, ids=1e-6, gm=19.5e-6)) == "sat moderate"
    assert opreport.region(dict(base, ids=1e-6, gm=20.5e-6)) == "sat weak"
    assert opreport.region(dict(base, ids=1e-15, gm=0.0)) == "off"


def test_missing_value_fails():
    names = opreport.device_names(read("op_netlist.spice"))
    log = read("op_values.log").replace("@n.xdut.x1.xm2.nsg13_lv_pmos[vsat] = -1.000000e-01\n", "")
    with pytest.raises(opreport.ReportError):
        opreport.parse_values(log, names)


def test_garbled_value_fails():
    names = opreport.device_names(read("op_netlist.spice"))
    log = read("op_values.log").replace("= 7.500000e-05", "= nan-ish")
    with pytest.raises((opreport.ReportError, ValueError)):
        opreport.parse_values(log, names)


def test_missing_node_fails():
    names = opreport.device_names(read("op_netlist.spice"))
    log = read("op_values.log").replace("v(xdut.gp) = 4.000000e-01\n", "")
    with pytest.raises(opreport.ReportError):
        opreport.parse_values(log, names)


def test_fallback_lines_found_and_normal_runs_pass():
    from tools.corners import fell_back
    assert fell_back("x\nWarning: source stepping failed\nNote: Transient op started\n") \
        == "Warning: source stepping failed"
    assert fell_back("Note: Transient op finished successfully") is not None
    assert fell_back("Warning: True gmin stepping failed\nNote: Source stepping completed\n") is None
    assert fell_back("") is None


def hr_dev(tail, m1, m2):
    return {opreport.TAIL: {"vsat": tail}, opreport.PAIR[0]: {"vsat": m1},
            opreport.PAIR[1]: {"vsat": m2}}


HR_NODES = {"tail": 0.90, "wl": 0.58, "xn": 0.25}


def test_headroom_known_answer_and_either_pair_device():
    h = opreport.headroom(hr_dev(0.040, 0.300, 0.200), HR_NODES)
    assert h["fwd"] == pytest.approx(0.32) and h["wl_xn"] == pytest.approx(0.33)
    assert h["tail"] == pytest.approx(0.040) and h["pair"] == pytest.approx(0.200)
    assert opreport.headroom(hr_dev(0.040, 0.200, 0.300), HR_NODES)["pair"] == pytest.approx(0.200)


def test_headroom_missing_device_fails():
    dev = hr_dev(0.04, 0.3, 0.2)
    del dev[opreport.PAIR[1]]
    with pytest.raises(opreport.ReportError):
        opreport.headroom(dev, HR_NODES)


def test_headroom_table_marks_short_margins_at_the_slow_corners_only():
    ok = opreport.headroom(hr_dev(0.040, 0.3, 0.2), HR_NODES)
    short = opreport.headroom(hr_dev(0.025, 0.3, 0.2), HR_NODES)
    text, flagged = opreport.headroom_table([("tt", short, short), ("ss_cold", ok, short),
                                             ("ss_hot", ok, ok)])
    assert flagged == ["ss_cold"]
    assert "SHORT: tail" in text and text.count("SHORT") == 1
    assert "  25.0" in text and " 320.0" in text                # mV, not V


def bottom_dev(v4, m4, v6, m6, rs=0.04, rc=-0.05):
    return {opreport.SINK: {"vdss": v4, "vsat": m4}, opreport.CASN: {"vdss": v6, "vsat": m6},
            opreport.REPLICA[0]: {"vsat": rs}, opreport.REPLICA[1]: {"vsat": rc}}


def test_bottom_line_known_answer():
    # out 0.340: 0.340 - (0.170 + MARGIN_SINK + 0.130 + MARGIN_CASN)
    b = opreport.bottom(bottom_dev(0.170, 0.050, 0.130, -0.010), {"out": 0.340, "xn": 0.220})
    assert b["slack"] == pytest.approx(0.340 - 0.300 - opreport.MARGIN_SINK - opreport.MARGIN_CASN)
    assert b["vdsat4"] == pytest.approx(0.170) and b["m6"] == pytest.approx(-0.010)
    # a Vds,sat printed with a minus sign counts by its size
    assert opreport.bottom(bottom_dev(-0.170, 0.05, 0.130, 0.0), {"out": 0.340, "xn": 0.2})["slack"] \
        == pytest.approx(b["slack"])


def test_bottom_table_marks_a_short_line_in_either_order():
    ok = opreport.bottom(bottom_dev(0.170, 0.05, 0.130, 0.0), {"out": 0.340, "xn": 0.22})
    bad = opreport.bottom(bottom_dev(0.200, 0.05, 0.130, 0.0), {"out": 0.340, "xn": 0.22})
    assert bad["slack"] < 0 < ok["slack"]
    for rows, flagged in (([("ss_hot", ok), ("ff_hot", bad)], ["ff_hot"]),
                          ([("ss_hot", bad), ("ff_hot", ok)], ["ss_hot"])):
        text, short = opreport.bottom_table(rows)
        assert short == flagged and text.count("SHORT") == 1
    assert " 340.0" in opreport.bottom_table([("ss_hot", ok)])[0]      # mV, not V


def test_bottom_missing_device_fails():
    dev = bottom_dev(0.17, 0.05, 0.13, 0.0)
    del dev[opreport.REPLICA[1]]
    with pytest.raises(opreport.ReportError):
        opreport.bottom(dev, {"out": 0.34, "xn": 0.22})


MISMATCH = """\
* test input written by the project: the kit's parameter names, round values
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""


def test_pair_sigma_known_answer():
    p = opreport.mismatch_params(MISMATCH)
    # W L = 1 um2: threshold 4 mV; current factor 0.5 %, 0.4 %, 0.2 % over gm/ID 20 -> 0.34 mV
    s = opreport.pair_sigma(1e-6, 1e-6, 20.0, p)
    beta = (0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2) ** 0.5 / 20.0
    assert s == pytest.approx(2 ** 0.5 * (0.004 ** 2 + beta ** 2) ** 0.5, rel=1e-9)
    assert 0.0056 < s < 0.0058
    # a quarter of the area doubles the threshold part
    assert opreport.pair_sigma(0.5e-6, 0.5e-6, 20.0, p) == pytest.approx(
        2 ** 0.5 * (0.008 ** 2 + ((0.01 ** 2 + 0.008 ** 2 + 0.004 ** 2) ** 0.5 / 20) ** 2) ** 0.5)


def test_pair_sigma_refuses_bad_input():
    p = opreport.mismatch_params(MISMATCH)
    with pytest.raises(opreport.ReportError):
        opreport.pair_sigma(1e-6, 1e-6, 0.0, p)
    with pytest.raises(opreport.ReportError):
        opreport.mismatch_params(MISMATCH.replace("delvto", "delvt0"))
    with pytest.raises(opreport.ReportError):
        opreport.mismatch_params(MISMATCH.replace("= 0.004", "= four"))


def test_pair_size_from_the_netlist():
    text = (".subckt boost_p vdd vss inp inm out vb\nXM1 d1 inp t vss sg13_lv_nmos w=1.2u l=0.13u\n"
            ".ends boost_p\n")
    w, l = opreport.pair_size(text)
    assert w == pytest.approx(1.2e-6) and l == pytest.approx(0.13e-6)
    with pytest.raises(opreport.ReportError):
        opreport.pair_size(text.replace("XM1", "XM9"))
    with pytest.raises(opreport.ReportError):
        opreport.pair_size(text.replace("l=0.13u", "l=0.13n"))
    with pytest.raises(opreport.ReportError):
        opreport.pair_size(text.replace("w=1.2u", "w=1.2"))


def test_offset_table_marks_any_margin_under_zero_in_either_order():
    rows = [("tt", 0.042, 0.045, 0.080, 0.200), ("ss_hot", 0.042, 0.040, 0.100, -0.005)]
    text, short = opreport.offset_table(rows)
    assert short == ["ss_hot"] and text.count("SHORT") == 1 and "  42.0" in text
    text, short = opreport.offset_table([("ss_hot", 0.042, -0.001, 0.1, 0.1), ("tt", 0.042, 0.04, 0.1, 0.1)])
    assert short == ["ss_hot"]

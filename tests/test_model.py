"""model/cfamp.py against hand-worked numbers; model/bench.py's log checks on small logs."""
import cmath
import json
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import cfamp  # noqa: E402
import summary  # noqa: E402


def params(a=lambda f: 1e4 + 0j, vn=0.0, **over):
    """Parameters of a gain-100 amplifier (Cin 2000 fF, Cfb 20 fF, no Cp: beta = 1/101), A(f)
    and a flat input noise tabulated at 100 points a decade from 1 Hz to 100 MHz, a high-pass
    far below 1 Hz."""
    f = [10 ** (k / 100) for k in range(801)]
    p = {"cin_ff": 2000.0, "cfb_ff": 20.0, "cin_ref_ff": 2000.0, "cfb_ref_ff": 20.0, "cp_ff": 0.0,
         "c_oi_ff": 0.0, "c_load_pf": 1.0, "g_fb_ps": 1e-6, "i_tail_ua": 1e3, "temp_c": 27.0,
         "step_v": 0.2, "a_f_hz": f, "a_re": [a(x).real for x in f],
         "a_im": [a(x).imag for x in f], "vn_f_hz": f, "vn_v_rthz": [vn] * len(f)}
    p.update(over)
    return p


def model(**kw):
    return cfamp.Model(params(**kw))


def one_pole(a0, fp):
    return lambda f: a0 / (1 + 1j * f / fp)


# --- gain error ----------------------------------------------------------------------------

def test_real_loop_gain_error_by_hand():
    # A0 = 80 dB flat, beta = 1/101: T = 99.0099, 1 - T/(1+T) = 1/100.0099 = 0.99990 %
    m = model()
    assert m.beta() == pytest.approx(1 / 101, rel=1e-12)
    assert m.gain_err_pct() == pytest.approx(0.99990, rel=1e-4)
    assert abs(m.gain(1e3)) == pytest.approx(100 * (1 - 0.0099990), rel=1e-6)
    assert m.gain(1e3).real < 0                          # inverting


def test_input_pair_capacitance_lowers_beta_by_hand():
    # gain 80 with the pair's Cp: Cin 1600, Cfb 20, Cp 400 fF: beta = 20 / 2020 = 1/101,
    # A0 80 dB: error 0.99990 %, |gain| 79.2001. Cp taken twice (beta 1/121) reads 1.1955 %.
    m = model(cin_ff=1600.0, cin_ref_ff=1600.0, cp_ff=400.0)
    assert m.beta() == pytest.approx(1 / 101, rel=1e-12)
    assert m.gain_err_pct() == pytest.approx(0.99990, rel=1e-4)
    assert abs(m.gain(1e3)) == pytest.approx(79.2001, rel=1e-6)
    assert m.gain(1e3).real < 0
    assert model(cin_ff=1600.0, cin_ref_ff=1600.0, cp_ff=800.0).gain_err_pct() == pytest.approx(
        1.19553, rel=1e-4)


def test_core_feedthrough_adds_to_cfb_by_hand():
    # 0.2 fF from out into inn through the core, beside Cfb 20 fF: Cin / 20.2 = 99.0099, beta
    # 20.2 / 2020 = 0.01, T = 100: |gain| 98.0296, 1.9704 % under the references' 100. With
    # its sign swapped: 101.0101, T = 98.02, |gain| 99.9900, 0.0100 %.
    m = model(c_oi_ff=0.2)
    assert m.beta() == pytest.approx(0.01, rel=1e-12)
    assert abs(m.gain(1e3)) == pytest.approx(98.0296, rel=1e-6)
    assert m.gain_err_pct() == pytest.approx(1.97040, rel=1e-4)
    assert model(c_oi_ff=-0.2).gain_err_pct() == pytest.approx(0.0100, rel=1e-3)


def test_complex_loop_past_its_pole_by_hand():
    # A0 = 31623 (90 dB), pole 100 Hz: at 1 kHz 1/T = 101 (1 + 10j) / 31623
    # = 0.0031939 + 0.031939j; |1 + 1/T| = 1.003702, error 0.3689 %.
    # With |T| = 31.15 taken as real the error would read 3.11 %.
    m = model(a=one_pole(31623.0, 100.0))
    assert m.gain_err_pct() == pytest.approx(0.3689, rel=2e-3)
    assert abs(m.t(1e3)) == pytest.approx(31.15, rel=1e-3)


def test_gain_error_against_the_reference_ratio():
    # the amplifier's own Cfb 0.5 % larger than the bench's reference: the gain falls 0.5 %
    m = model(a=lambda f: 1e12 + 0j, cfb_ff=20.1, cin_ref_ff=2000.0, cfb_ref_ff=20.0)
    assert m.gain_err_pct() == pytest.approx(100 * (1 - 20.0 / 20.1), rel=1e-6)


def test_high_pass_first_order_and_negligible_at_1k():
    # G 5.0265e-13 S over 20 fF: 4.000 Hz; s / (s + w): -3 dB and +45 deg there; at 1 kHz
    # |H| = 1 / sqrt(1 + 0.004^2) = 1 - 8.0e-6
    m = model(g_fb_ps=0.50265)
    assert m.f_hp() == pytest.approx(4.0, rel=1e-4)
    assert abs(m.h_hp(4.0)) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert math.degrees(cmath.phase(m.h_hp(4.0))) == pytest.approx(45.0, rel=1e-3)
    assert 1 - abs(m.h_hp(1e3)) == pytest.approx(8.0e-6, rel=1e-2)


# --- settling ------------------------------------------------------------------------------

def test_one_pole_settling_by_hand():
    # A0 1e4, pole 1 kHz: GBW 10 MHz, fc = 99.01 kHz, ln(100) / (2 pi fc) = 7.4026 us
    m = model(a=one_pole(1e4, 1e3))
    assert m.fc() == pytest.approx(99010, rel=1e-3)
    assert m.pm_deg() >= 90
    assert m.t_settle() * 1e6 == pytest.approx(7.4026, rel=2e-3)


def test_slew_then_linear_by_hand():
    # SR = 0.05 uA / 1 pF = 0.05 V/us; w_u = 6.2210e5 /s; 0.2 V step asks 0.124 V/us: slews to
    # SR / w_u = 80.37 mV left (2.3925 us), then ln(80.37 / 2) / w_u = 5.9372 us: 8.330 us
    m = model(a=one_pole(1e4, 1e3), i_tail_ua=0.05)
    assert m.sr() == pytest.approx(5e4, rel=1e-9)
    assert m.t_settle() * 1e6 == pytest.approx(8.330, rel=2e-3)


class TwoPole(cfamp.Model):
    """The loop w_u / (s (1 + s / w_nd)) with tan(PM) = 4: critically damped."""

    def fc(self):
        return 1e5

    def pm_deg(self):
        return math.degrees(math.atan(4.0))


def test_two_pole_settling_by_hand():
    # zeta = 1, w_n = 2 w_u: (1 + x) exp(-x) = 0.01 at x = 6.6384; t = 6.6384 / (2 w_u)
    m = TwoPole(params())
    wu = 2 * math.pi * 1e5
    assert m.t_linear(0.01) == pytest.approx(6.6384 / (2 * wu), rel=2e-3)
    assert m.t_linear(0.01) < math.log(100) / wu


# --- noise ---------------------------------------------------------------------------------

def test_white_voltage_noise_by_hand():
    # 10 nV/rtHz, Cin 1600, Cfb 20, Cp 400 fF: input-referred noise gain 2020 / 1600 = 1.2625,
    # 10 Hz-10 MHz: 10n x 1.2625 x sqrt(9999990) = 39.924 uV (Cp left out: 31.939 uV)
    m = model(a=lambda f: 1e12 + 0j, vn=10e-9, cin_ff=1600.0, cin_ref_ff=1600.0, cp_ff=400.0)
    assert m.vn_in() * 1e6 == pytest.approx(39.924, rel=1e-3)
    assert m.noise_gain_in() == pytest.approx(1.2625, rel=1e-12)
    assert abs(m.noise_gain(1e3)) == pytest.approx(101, rel=1e-6)


def test_pseudo_resistor_noise_by_hand():
    # 4kTG of 1 pS at 300.15 K, 1.6576e-32 A2/Hz, through 1 / |G + j w Cfb| (corner 7.958 Hz):
    # S / (2 pi Cfb G) (atan(2 pi 10 MHz Cfb / G) - atan(10 / 7.958)) = 8.8663e-8 V2, 297.76 uV
    # out; over |gain(1 kHz)| = 100 / sqrt(1 + 7.958e-3^2): 2.9777 uV in
    m = model(a=lambda f: 1e12 + 0j, g_fb_ps=1.0)
    assert m.vn_in() * 1e6 == pytest.approx(2.9777, rel=1e-3)
    hot = model(a=lambda f: 1e12 + 0j, g_fb_ps=1.0, temp_c=327.15)    # 600.3 K: twice the power
    assert hot.vn_in() / m.vn_in() == pytest.approx(math.sqrt(2), rel=1e-6)


def test_noise_table_must_cover_the_band():
    p = params()
    p["vn_f_hz"] = p["vn_f_hz"][:500]                     # ends at 100 kHz
    p["vn_v_rthz"] = p["vn_v_rthz"][:500]
    with pytest.raises(cfamp.ParamError, match="does not cover"):
        cfamp.Model(p).vn_in()


# --- worst picker --------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert cfamp.worst({"tt": 0.01, "ss_hot": 0.12}) == ("ss_hot", 0.12)
    assert cfamp.worst({"ss_hot": 0.12, "tt": 0.01}) == ("ss_hot", 0.12)
    assert cfamp.worst({"a": -0.5, "b": -0.2, "c": -0.9}) == ("b", -0.2)
    with pytest.raises(ValueError):
        cfamp.worst({})


# --- parameter file ------------------------------------------------------------------------

def write(tmp_path, p, text=None):
    path = tmp_path / "params.json"
    path.write_text(text if text is not None else json.dumps(p))
    return str(path)


def test_parameter_file_round_trip(tmp_path):
    m = cfamp.Model(cfamp.load(write(tmp_path, params())))
    assert m.gain_err_pct() == pytest.approx(0.99990, rel=1e-4)


def test_missing_parameter_fails(tmp_path):
    p = params()
    del p["cp_ff"]
    with pytest.raises(cfamp.ParamError, match="'cp_ff' is missing"):
        cfamp.load(write(tmp_path, p))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "cfamp.py"), write(tmp_path, p)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "cp_ff" in done.stdout and " = " not in done.stdout


@pytest.mark.parametrize("name, bad, says", [
    ("cfb_ff", "20 fF", "not a finite number"),
    ("cfb_ff", 0, "must be positive"),
    ("cp_ff", float("nan"), "not a finite number"),
    ("cp_ff", -1.0, "must not be negative"),
    ("c_oi_ff", None, "not a finite number"),
    ("c_oi_ff", -20.0, "cancels Cfb"),
    ("a_re", [1.0], "two or more"),
    ("a_im", [0.0] * 5, "rows"),
    ("a_f_hz", [1.0, 0.5] + [2.0] * 799, "rising"),
])
def test_garbled_parameter_fails(tmp_path, name, bad, says):
    p = params()
    p[name] = bad
    with pytest.raises(cfamp.ParamError, match=says):
        cfamp.load(write(tmp_path, p))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(cfamp.ParamError, match="not JSON"):
        cfamp.load(write(tmp_path, None, text='{"cin_ff": 2000, '))
    with pytest.raises(cfamp.ParamError, match="cannot read"):
        cfamp.load(str(tmp_path / "none.json"))


def test_inverted_gain_table_refused():
    with pytest.raises(cfamp.ParamError, match="not positive"):
        cfamp.Model(params(a=lambda f: -1e4 + 0j))


# --- the bench's log checks ----------------------------------------------------------------

def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_clean_log_gives_its_numbers():
    text = read("model_amp.log")
    bench.check_log(text, "amp")
    v = bench.numbers(text, "amp", ("out_dc", "vnpr_dc", "gain_1k"))
    assert v == {"out_dc": pytest.approx(0.4400952), "vnpr_dc": pytest.approx(0.3276084),
                 "gain_1k": pytest.approx(101.0879)}


def test_fallback_log_fails():
    with pytest.raises(bench.BenchError, match="fell back"):
        bench.check_log(read("model_amp_fallback.log"), "amp")


def test_ngspice_error_fails():
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.check_log(read("model_caps_error.log"), "caps")


def test_log_of_another_deck_or_missing_number_fails():
    with pytest.raises(bench.BenchError, match="control block"):
        bench.check_log(read("model_amp.log"), "caps")
    with pytest.raises(bench.BenchError, match="no line 'i_sink"):
        bench.numbers(read("model_amp.log"), "amp", ("i_sink",))
    with pytest.raises(bench.BenchError, match="empty"):
        bench.check_log("", "amp")


def test_tables():
    names = ("frequency", "a_re", "a_im")
    f, re_, im = bench.table(os.path.join(CASES, "model_a_f.dat"), names)
    assert (f[1], re_[1], im[1]) == pytest.approx((1.12201845, 40089.7128, -94.1986913))
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.table(os.path.join(CASES, "model_a_f_garbled.dat"), names)
    with pytest.raises(bench.BenchError, match="header"):
        bench.table(os.path.join(CASES, "model_a_f.dat"), ("frequency", "a_re"))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.table(os.path.join(CASES, "none.dat"), names)


def test_mims_of_an_extracted_netlist():
    # Cfb's MIM either way round, the gain-50 unit (on in and s) left out
    cin, cfb = bench.mims(read("model_netlist.spice"))
    assert cin == ["xc000", "xc001"] and cfb == "x5"
    cin, cfb = bench.mims(read("model_netlist.spice").replace("X5 out in", "X5 in out"))
    assert cfb == "x5"
    with pytest.raises(bench.BenchError, match="not one"):
        bench.mims(read("model_netlist.spice").replace("X5 out in", "X5 mid in"))
    with pytest.raises(bench.BenchError, match="not one"):
        bench.mims(read("model_netlist.spice").replace("X7 s in", "X7 out in"))


def test_wire_loads_of_the_top():
    top = bench.top_text()
    assert bench.wire("cw_inn", top) == pytest.approx(8e-15)
    assert bench.wire("cw_out", top) == pytest.approx(10e-15)
    assert ".include" not in top and ".subckt cfamp_open" in top
    with pytest.raises(bench.BenchError, match="cw_x"):
        bench.wire("cw_x", top)


def test_bench_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")],
                          capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stdout


# --- records of sweeps and mismatch runs ---------------------------------------------------

ROWS = {"gain_err_diff_pp": [("model", None, 0.3)], "a0_db": [("model_a0", 80, None)]}


def runs(tmp_path, logs):
    for where, text in logs.items():
        d = tmp_path / "spec" / "model" / where
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    return str(tmp_path)


def test_summary_counts_misses_and_failures_in_both_orders(tmp_path):
    ok = "a0_db = 92.1\ngain_err_diff_pp = 0.01\n"
    for order in (("a", "b"), ("b", "a")):
        logs = {order[0]: "a0_db = 78.5\ngain_err_diff_pp = 0.42\n", order[1]: ok,
                "c": "model bench: no figures: caps: the operating point fell back\n"}
        found, lines = summary.summarise(runs(tmp_path / "".join(order), logs), ROWS)
        assert lines[0] == "3 runs, 1 failed, 2 over a limit"
        assert f"worst 0.42 at {order[0]}; 1 of 2 outside" in "\n".join(lines)
        assert f"worst 78.5 at {order[0]}; 1 of 2 outside" in "\n".join(lines)
        assert "failed run c: caps: the operating point fell back" in lines


def test_summary_of_nothing_or_garbage_fails(tmp_path):
    with pytest.raises(summary.SummaryError, match="no run"):
        summary.summarise(str(tmp_path), ROWS)
    found, lines = summary.summarise(runs(tmp_path / "g", {"a": "a0_db = x\n"}), ROWS)
    assert lines[0] == "1 runs, 1 failed, 0 over a limit"


NOISE_ROWS = {"vn_in_uv": [("noise", None, 40), ("noise_stretch", None, 20)]}


def noise_runs(tmp_path, logs):
    """Run folders of the noise bench; None leaves a folder without its post.log."""
    for where, text in logs.items():
        d = tmp_path / "spec" / "noise" / where
        d.mkdir(parents=True)
        if text is not None:
            (d / "post.log").write_text(text)
    return str(tmp_path)


def test_noise_summary_median_worst_and_count_in_both_orders(tmp_path):
    for order in (("tt_sample_1", "tt_sample_2"), ("tt_sample_2", "tt_sample_1")):
        logs = {order[0]: "vn_in_uv = 52.9\ngain_mid = 101\n", order[1]: "vn_in_uv = 18.5\n",
                "tt_sample_3": "vn_in_uv = 19.0\n", "tt_sample_4": "vn_in_uv = 21.0\n"}
        found, lines = summary.summarise(noise_runs(tmp_path / order[0], logs), NOISE_ROWS, "noise")
        text = "\n".join(lines)
        assert lines[0] == "4 runs, 0 failed, 3 over a limit"
        # median of 18.5, 19.0, 21.0, 52.9
        assert f"row noise (vn_in_uv, max 40): median 20, worst 52.9 at {order[0]}; 1 of 4 outside" in text
        assert f"row noise_stretch (vn_in_uv, max 20): median 20, worst 52.9 at {order[0]}; 2 of 4 outside" \
            in text


def test_noise_summary_counts_missing_and_garbled_logs_as_failed(tmp_path):
    logs = {"tt_sample_1": None, "tt_sample_2": "vn_in_uv = nan-ish\n", "tt_sample_3": "vn_in_uv = 17\n"}
    found, lines = summary.summarise(noise_runs(tmp_path, logs), NOISE_ROWS, "noise")
    assert lines[0] == "3 runs, 2 failed, 0 over a limit"
    assert "failed run tt_sample_1: no post.log" in lines
    assert any(l.startswith("failed run tt_sample_2: unreadable line") for l in lines)
    with pytest.raises(summary.SummaryError, match="no run of the noise bench"):
        summary.summarise(str(tmp_path / "empty"), NOISE_ROWS, "noise")


def test_noise_rows_come_from_the_configurations():
    rows = summary.limits("noise")
    names = {r[0] for r in rows["vn_in_uv"]}
    assert {"noise", "noise_stretch", "noise_mc"} <= names
    with pytest.raises(summary.SummaryError):
        summary.limits("nosuchbench")

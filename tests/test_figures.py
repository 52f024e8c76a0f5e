"""benches/figures.py: known figures from clean logs, and no figure from a bad run."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import figures  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def with_line(text, name, value):
    """The log with the line `name = ...` printing value instead."""
    new, n = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    assert n == 1
    return new


def printed(stdout):
    """The figures that figures.py printed."""
    return re.findall(r"(?m)^\w+ = .*$", stdout)


def run(args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "figures.py"), *args],
                          capture_output=True, text=True)


# --- clean logs give exactly their figures -----------------------------------------------

def test_clean_log_known_value_through_the_command(tmp_path):
    (tmp_path / "run.log").write_text(read("figures_openloop.log"))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "figures.py")],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout
    out_dc = figures.value(read("figures_openloop.log"), "out_dc")
    assert done.stdout == f"a0_db = 92.345\nout_dc = {out_dc:.6g}\n"


def test_step_worse_edge_in_both_orders():
    text = read("figures_step.log")                   # rise 3.2 us, fall 4.5 us
    f = figures.figures(text)
    assert f["t_settle_us"] == pytest.approx(4.5)
    assert (f["ts_rise_us"], f["ts_fall_us"]) == (pytest.approx(3.2), pytest.approx(4.5))
    assert (f["plateau_lo"], f["plateau_hi"]) == (pytest.approx(0.3451), pytest.approx(0.5449))
    assert f["trips"] == 1
    swapped = with_line(with_line(text, "fig_ts_rise_us", "4.5"), "fig_ts_fall_us", "3.2")
    assert figures.figures(swapped)["t_settle_us"] == pytest.approx(4.5)


def test_step_one_sided_plateaus_refused():
    # R5: a pulse that takes its first level as DC steps between DC and DC - 200 mV
    text = with_line(with_line(read("figures_step.log"), "fig_plateau_hi", "0.445"),
                     "fig_plateau_lo", "0.245")
    with pytest.raises(figures.Refused, match="centred"):
        figures.figures(text)


def test_swing_least_gain_in_every_order():
    base = read("figures_openloop.log").replace("cfamp bench: openloop", "cfamp bench: swing")
    base = base.replace("fig_a0_db = 9.2345000000e+01\n",
                        "fig_a_mid_db = 0\nfig_out_hi = 0.552\nfig_a_hi_db = 0\n"
                        "fig_out_lo = 0.352\nfig_a_lo_db = 0\n")
    for order in ((70.0, 85.0, 90.0), (90.0, 70.0, 85.0), (85.0, 90.0, 70.0)):
        text = base
        for name, v in zip(("fig_a_lo_db", "fig_a_mid_db", "fig_a_hi_db"), order):
            text = with_line(text, name, v)
        f = figures.figures(text)
        assert f["a_min_db"] == 70.0 and f["a_mid_db"] == order[1]
    with pytest.raises(figures.Refused, match="held"):
        figures.figures(with_line(base, "fig_out_hi", "0.5"))     # held 52 mV short of +100


def test_closedloop_gain_error_magnitude_both_signs():
    base = read("figures_openloop.log").replace("cfamp bench: openloop", "cfamp bench: closedloop")
    base = base.replace("fig_a0_db = 9.2345000000e+01\n",
                        "fig_gain_1k = 98.0\nfig_cin_ff = 2000\nfig_cfb_ff = 20.2\nfig_f_hp_hz = 4.5\n"
                        "fig_peak_pct = 0.4\n")
    f = figures.figures(base)                          # reference 2000 / 20.2 = 99.0099
    assert f["gain_err_pct"] == pytest.approx(100 * (1 - 98.0 * 20.2 / 2000))    # 1.02 %
    assert f["cfb_ff"] == 20.2 and f["f_hp_hz"] == 4.5 and f["peak_pct"] == 0.4
    f = figures.figures(with_line(base, "fig_gain_1k", "100.0"))
    assert f["gain_err_pct"] == pytest.approx(1.0)   # 1 % above the reference: still 1 %


def test_closedloop_failed_high_pass_measure_leaves_the_gain_error():
    # R8: a corner below the sweep fails the f_hp measure alone, as ngspice 45 reports it
    base = read("figures_openloop.log").replace("cfamp bench: openloop", "cfamp bench: closedloop")
    base = base.replace("fig_a0_db = 9.2345000000e+01\n",
                        "fig_gain_1k = 99.0\nfig_cin_ff = 2000\nfig_cfb_ff = 20\nfig_peak_pct = 0.1\n"
                        "Error: measure  fig_f_hp_hz  when(WHEN) : out of interval\n"
                        " meas ac fig_f_hp_hz when g=70.0 rise=1 failed!\n")
    f = figures.figures(base)
    assert "f_hp_hz" not in f and f["gain_err_pct"] == pytest.approx(1.0)
    with pytest.raises(figures.Refused, match="no line 'fig_f_hp_hz"):      # absent, not failed
        figures.figures(re.sub(r"(?m)^.*fig_f_hp_hz.*\n", "", base))
    with pytest.raises(figures.Refused, match="ngspice"):                   # another measure failed
        figures.figures(base.replace("fig_f_hp_hz", "fig_gain_1k"))


def sine_log(gsel, in_mv, out_mv):
    base = read("figures_openloop.log").replace("cfamp bench: openloop", "cfamp bench: sine")
    return base.replace("fig_a0_db = 9.2345000000e+01\n",
                        f"fig_gsel = {gsel}\nfig_in_amp_mv = {in_mv}\nfig_out_amp_mv = {out_mv}\n"
                        "fig_out_pp_mv = 197.0\nfig_dc_shift_a_mv = 4.0\nfig_dc_shift_b_mv = -9.0\n")


def test_sine_gain_against_100():
    base = sine_log(0, 1.0, 98.5)
    f = figures.figures(base)
    assert f["gain"] == pytest.approx(98.5) and f["gain_err_pct"] == pytest.approx(1.5)
    assert f["dc_shift_mv"] == pytest.approx(9.0)          # the larger magnitude, either sign
    swapped = with_line(with_line(base, "fig_dc_shift_a_mv", "-9.0"), "fig_dc_shift_b_mv", "4.0")
    assert figures.figures(swapped)["dc_shift_mv"] == pytest.approx(9.0)
    with pytest.raises(figures.Refused, match="fig_dc_shift_b_mv"):
        figures.figures(re.sub(r"(?m)^fig_dc_shift_b_mv.*\n", "", base))
    with pytest.raises(figures.Refused, match="input amplitude"):
        figures.figures(with_line(base, "fig_in_amp_mv", "2.0"))


def test_sine_gain_against_50_at_gsel_1():
    f = figures.figures(sine_log(1, 2.0, 99.0))
    assert f["gain"] == pytest.approx(49.5) and f["gain_err_pct"] == pytest.approx(1.0)
    # gain 100 read against 50 is off by 100 %, not passed
    assert figures.figures(sine_log(1, 2.0, 200.0))["gain_err_pct"] == pytest.approx(100.0)
    with pytest.raises(figures.Refused, match="input amplitude"):    # the gain-100 drive
        figures.figures(sine_log(1, 1.0, 50.0))
    with pytest.raises(figures.Refused, match="no such gain setting"):
        figures.figures(sine_log(2, 1.0, 50.0))
    with pytest.raises(figures.Refused, match="fig_gsel"):
        figures.figures(re.sub(r"(?m)^fig_gsel.*\n", "", sine_log(1, 2.0, 99.0)))


def test_supply_current_and_vcm_pin():
    base = read("figures_openloop.log").replace("cfamp bench: openloop", "cfamp bench: supply")
    base = base.replace("fig_a0_db = 9.2345000000e+01\n", "fig_idd_ua = 33.4\nfig_ivcm_pa = 2.1\n")
    f = figures.figures(base)
    assert f == {"idd_ua": pytest.approx(33.4), "ivcm_pa": pytest.approx(2.1)}
    with pytest.raises(figures.Refused, match="fig_ivcm_pa"):
        figures.figures(re.sub(r"(?m)^fig_ivcm_pa.*\n", "", base))


def as_bench(name, lines):
    base = read("figures_openloop.log").replace("cfamp bench: openloop", f"cfamp bench: {name}")
    return base.replace("fig_a0_db = 9.2345000000e+01\n", "".join(f"fig_{k} = {v}\n" for k, v in lines))


def test_powerup_final_level_against_out_dc():
    lines = [("out_final", "0.4321"), ("t_ready_ms", "75.0"), ("step_rst_mv", "-1.5"),
             ("t_release_ms", "1.7"), ("step_acq_mv", "0.2"), ("tend_ms", "300"), ("trips", "2")]
    f = figures.figures(as_bench("powerup", lines))
    out_dc = figures.value(as_bench("powerup", lines), "out_dc")
    assert f["t_ready_ms"] == pytest.approx(75.0) and f["t_release_ms"] == pytest.approx(1.7)
    assert f["final_err_mv"] == pytest.approx(1e3 * abs(0.4321 - out_dc))
    assert f["trips"] == 2
    with pytest.raises(figures.Refused, match="fig_step_acq_mv"):
        figures.figures(as_bench("powerup", lines[:4] + lines[5:]))


def test_powerup_not_settled_before_its_end_refused():
    lines = [("out_final", "0.44"), ("t_ready_ms", "75.0"), ("step_rst_mv", "0"),
             ("t_release_ms", "1.7"), ("step_acq_mv", "0"), ("tend_ms", "150"), ("trips", "0")]
    assert figures.figures(as_bench("powerup", lines[:5] + [("tend_ms", "175.0")] + lines[6:]))
    with pytest.raises(figures.Refused, match="before the end"):       # 75 > 150 - 100
        figures.figures(as_bench("powerup", lines))


STEPS = dict(vstep_mv="2.0", tseg_ms="350", dev_1_mv="190.0", dev_2_mv="205.0",
             t_ready_1_ms="40.0", t_ready_2_ms="120.0", final_1_mv="0.5", final_2_mv="1.5",
             trips="2")


def test_steps_worse_of_both_signs_in_both_orders():
    f = figures.figures(as_bench("steps", STEPS.items()))
    assert (f["t_ready_ms"], f["final_err_mv"], f["dev_mv"], f["trips"]) == (
        pytest.approx(120.0), pytest.approx(1.5), pytest.approx(205.0), 2)
    swapped = {**STEPS, "t_ready_1_ms": "120.0", "t_ready_2_ms": "40.0",
               "final_1_mv": "1.5", "final_2_mv": "0.5"}
    g = figures.figures(as_bench("steps", swapped.items()))
    assert (g["t_ready_ms"], g["final_err_mv"]) == (pytest.approx(120.0), pytest.approx(1.5))


def test_steps_that_did_not_move_out_or_did_not_settle_refused():
    # 0.8 of 0.5 mV at gain 100 is 40 mV; 1.2 mV and 20 mV: 0.8 of the 100 mV linear swing
    with pytest.raises(figures.Refused, match="moved out only 39.0 mV, not 40 mV"):
        figures.figures(as_bench("steps", {**STEPS, "vstep_mv": "0.5", "dev_2_mv": "39.0"}.items()))
    assert figures.figures(as_bench("steps", {**STEPS, "vstep_mv": "0.5", "dev_1_mv": "41",
                                              "dev_2_mv": "49"}.items()))
    for vstep in ("1.2", "20"):
        assert figures.figures(as_bench("steps", {**STEPS, "vstep_mv": vstep, "dev_1_mv": "81",
                                                  "dev_2_mv": "390"}.items()))
        with pytest.raises(figures.Refused, match="step 1 .*not 80 mV"):
            figures.figures(as_bench("steps", {**STEPS, "vstep_mv": vstep, "dev_1_mv": "79",
                                               "dev_2_mv": "390"}.items()))
    with pytest.raises(figures.Refused, match="step 1.*before the end"):
        figures.figures(as_bench("steps", {**STEPS, "t_ready_1_ms": "251.0"}.items()))
    with pytest.raises(figures.Refused, match="fig_final_2_mv"):
        figures.figures(as_bench("steps", [(k, v) for k, v in STEPS.items() if k != "final_2_mv"]))
    with pytest.raises(figures.Refused, match="not a number"):
        figures.figures(as_bench("steps", {**STEPS, "trips": "nan"}.items()))


def test_trips_count_and_larger_excursion_in_both_orders():
    lines = dict(fsig="10", dev_hi_mv="96.0", dev_lo_mv="101.0", trips="0")
    f = figures.figures(as_bench("trips", lines.items()))
    assert (f["trips"], f["dev_mv"], f["fsig"]) == (0, pytest.approx(101.0), 10)
    g = figures.figures(as_bench("trips", {**lines, "dev_hi_mv": "101.0", "dev_lo_mv": "96.0",
                                           "trips": "3"}.items()))
    assert (g["trips"], g["dev_mv"]) == (3, pytest.approx(101.0))
    with pytest.raises(figures.Refused, match="fig_trips"):
        figures.figures(as_bench("trips", list(lines.items())[:3]))


def test_overload_worse_event_in_both_orders():
    lines = dict(out_lo="0.13", out_hi="1.11", final_lo="0.44", final_hi="0.45",
                 t_ready_lo_ms="12.0", t_ready_hi_ms="30.0", step_rst_lo_mv="-2.0",
                 step_acq_lo_mv="0.1", step_rst_hi_mv="3.0", step_acq_hi_mv="-0.4")
    f = figures.figures(as_bench("overload", lines.items()))
    assert (f["t_ready_ms"], f["step_rst_mv"], f["step_acq_mv"]) == (
        pytest.approx(30.0), pytest.approx(3.0), pytest.approx(-0.4))
    swapped = {**lines, "t_ready_lo_ms": "30.0", "t_ready_hi_ms": "12.0",
               "final_lo": "0.45", "final_hi": "0.44"}
    g = figures.figures(as_bench("overload", swapped.items()))
    assert g["t_ready_ms"] == pytest.approx(30.0)
    assert g["final_err_mv"] == pytest.approx(f["final_err_mv"])


def test_overload_that_misses_a_rail_refused():
    lines = dict(out_lo="0.40", out_hi="1.11", final_lo="0.44", final_hi="0.44",
                 t_ready_lo_ms="1", t_ready_hi_ms="1", step_rst_lo_mv="0", step_acq_lo_mv="0",
                 step_rst_hi_mv="0", step_acq_hi_mv="0")
    with pytest.raises(figures.Refused, match="not an overload"):
        figures.figures(as_bench("overload", lines.items()))


CASCODE = dict(out_fix="0.4410", inn_fix="0.4402", vcm_fix="0.44", a0_db="92.0", a0_fix_db="58.0",
               gain_1k="99.0", cin_ff="2000", cfb_ff="20", gain_fix_1k="88.0", cin_fix_ff="2000",
               cfb_fix_ff="20.2")


def test_cascode_what_the_boosters_buy():
    f = figures.figures(as_bench("cascode", CASCODE.items()))
    assert f["boost_db"] == pytest.approx(34.0)                      # boosted less fixed
    assert (f["a0_db"], f["a0_fixed_db"]) == (pytest.approx(92.0), pytest.approx(58.0))
    assert f["gain_err_pct"] == pytest.approx(1.0)                   # 99 against 2000 / 20
    assert f["gain_err_fixed_pct"] == pytest.approx(100 * (1 - 88.0 * 20.2 / 2000))   # 11.1 %
    worse = figures.figures(as_bench("cascode", {**CASCODE, "a0_db": "58.0", "a0_fix_db": "92.0"}.items()))
    assert worse["boost_db"] == pytest.approx(-34.0)                 # a sign the row must catch


def test_cascode_copy_off_its_virtual_ground_refused():
    with pytest.raises(figures.Refused, match="fixed cascodes: inn_dc - vcm_dc"):
        figures.figures(as_bench("cascode", {**CASCODE, "inn_fix": "0.47"}.items()))
    with pytest.raises(figures.Refused, match="fixed cascodes: out_dc"):
        figures.figures(as_bench("cascode", {**CASCODE, "out_fix": "0.12"}.items()))


@pytest.mark.parametrize("bad", ["5.8e+0l", "nan", ""])
def test_cascode_garbled_or_missing_fails(bad):
    with pytest.raises(figures.Refused, match="fig_a0_fix_db"):
        figures.figures(as_bench("cascode", {**CASCODE, "a0_fix_db": bad}.items()))
    lines = {k: v for k, v in CASCODE.items() if k != "cfb_fix_ff"}
    with pytest.raises(figures.Refused, match="no line 'fig_cfb_fix_ff"):
        figures.figures(as_bench("cascode", lines.items()))


def test_noise_divides_by_the_gain():
    base = read("figures_openloop.log").replace("cfamp bench: openloop", "cfamp bench: noise")
    base = base.replace("fig_a0_db = 9.2345000000e+01\n", "fig_vn_out_uv = 1500\nfig_gain_mid = 99.0\n")
    assert figures.figures(base)["vn_in_uv"] == pytest.approx(1500 / 99.0)


def test_boostloop_phase_margins_and_a_wrapped_phase():
    f = figures.figures(read("figures_boostloop.log"))
    assert f["pm_n_deg"] == pytest.approx(70.0)      # 180 - 110
    assert f["pm_p_deg"] == pytest.approx(85.0)      # phase counted from 359 = -1 deg: 180 + 265 - 360
    assert f["fc_n_hz"] == 4e6 and f["fc_p_hz"] == 5e6


def test_positive_feedback_loop_refused():
    text = with_line(read("figures_boostloop.log"), "fig_ph0_n_deg", "-179")
    with pytest.raises(figures.Refused, match="positively"):
        figures.figures(text)


# --- bad runs give nothing ---------------------------------------------------------------

def test_transient_op_fallback_fails():
    done = run(["--log", os.path.join(CASES, "figures_fallback.log")])
    assert done.returncode == 1
    assert "transient" in done.stdout and printed(done.stdout) == []


@pytest.mark.parametrize("bad", ["9.2345e+0l", "9.2345000000e+01,0.000000e+00", "nan", ""])
def test_garbled_number_fails(bad):
    text = with_line(read("figures_openloop.log"), "fig_a0_db", bad)
    with pytest.raises(figures.Refused):
        figures.figures(text)


def test_missing_line_fails():
    text = read("figures_openloop.log")
    for name in ("fig_a0_db", "inn_dc"):
        with pytest.raises(figures.Refused, match=f"no line '{name}"):
            figures.figures(re.sub(rf"(?m)^{name} = .*\n", "", text))
    with pytest.raises(figures.Refused, match="names no bench"):
        figures.figures(text.replace("cfamp bench: openloop\n", ""))


def test_repeated_line_fails():
    text = read("figures_openloop.log") + "fig_a0_db = 9.0e+01\n"
    with pytest.raises(figures.Refused, match="2 times"):
        figures.figures(text)


def test_error_and_failed_measure_fail():
    text = read("figures_openloop.log")
    for line in ("Error: measure  fc  when(WHEN) : out of interval",
                 " meas ac fc when tmag=1 fall=1 failed!",
                 "doAnalyses: TRAN:  Timestep too small; trouble with node \"out\""):
        with pytest.raises(figures.Refused, match="ngspice"):
            figures.figures(text.replace("Note: Simulation executed", line + "\nNote: Simulation executed"))


def test_operating_point_windows():
    text = read("figures_openloop.log")
    with pytest.raises(figures.Refused, match="inn_dc - vcm_dc"):
        figures.figures(with_line(text, "inn_dc", "0.4605"))         # 20.5 mV off
    figures.figures(with_line(text, "inn_dc", "0.4595"))             # 19.5 mV: accepted
    for out in ("0.249", "0.851"):
        with pytest.raises(figures.Refused, match="out_dc"):
            figures.figures(with_line(text, "out_dc", out))


def test_empty_and_missing_log_fail(tmp_path):
    empty = tmp_path / "run.log"
    empty.write_text("")
    for path in (empty, tmp_path / "absent.log"):
        done = run(["--log", str(path)])
        assert done.returncode == 1 and printed(done.stdout) == []


def test_other_bench_log_fails():
    with pytest.raises(figures.Refused, match="not step"):
        figures.figures(read("figures_openloop.log"), "step")


# --- planted case (R9): a deck that cannot converge prints no figure -----------------------

def test_nonconverging_deck_prints_no_figure(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = tmp_path / "nonconverge.sp"
    shutil.copy(os.path.join(CASES, "figures_nonconverge.sp"), deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = tmp_path / "run.log"
    with open(log, "w") as f:
        subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, stdout=f, stderr=subprocess.STDOUT,
                       env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=60)
    assert "fig_a0_db = " in log.read_text()          # the deck did print its lines
    done = run(["--log", str(log)])
    assert done.returncode == 1 and printed(done.stdout) == []



def noise_case():
    with open(os.path.join(CASES, "noise_parts.txt")) as f, \
            open(os.path.join(CASES, "noise_netlist.spice")) as g:
        return f.read(), g.read()


def test_noise_shares_known_answer():
    parts, netlist = noise_case()
    s = figures.noise_shares(parts, netlist, 100.0)
    # input-referred: each part's rms over the gain of 100, in uV
    assert s["vn_pair_uv"] == pytest.approx(3.0)               # the hv pair, not its flicker twice
    assert s["vn_sinks_mirror_uv"] == pytest.approx(5 ** 0.5)   # folding sink (vbn, 8u) and mirror (d9)
    assert s["vn_core_other_uv"] == pytest.approx(5 ** 0.5)     # cascode, and boost_p's tail on vbn at 2u
    assert s["vn_well_uv"] == pytest.approx(1.0)
    assert s["vn_fbnet_uv"] == pytest.approx(2.0) and s["vn_cin_uv"] == pytest.approx(1.0)
    assert s["vn_bias_uv"] == 0 and s["vn_other_uv"] == 0


def test_noise_shares_must_add_up_and_be_readable():
    parts, netlist = noise_case()
    with pytest.raises(figures.Refused, match="add up"):
        figures.noise_shares(parts.replace("xm3.nsg13_lv_nmos = 2.0", "xm3.nsg13_lv_nmos = 4.0"),
                             netlist, 100.0)
    with pytest.raises(figures.Refused):
        figures.noise_shares(parts.replace("xm7.nsg13_lv_pmos = 1.000000e-04", "xm7.nsg13_lv_pmos = 1.0e-O4"),
                             netlist, 100.0)
    with pytest.raises(figures.Refused, match="onoise_total"):
        figures.noise_shares(parts.replace("onoise_total = ", "onoise_totl = "), netlist, 100.0)
    with pytest.raises(figures.Refused, match="no such device"):
        figures.noise_shares(parts.replace("xota.xm6.", "xota.xm66."), netlist, 100.0)


def test_noise_bench_needs_its_parts_file(tmp_path):
    base = read("figures_openloop.log").replace("cfamp bench: openloop", "cfamp bench: noise")
    text = base.replace("fig_a0_db", "fig_vn_out_uv") + "fig_gain_mid = 100\n"
    with pytest.raises(figures.Refused, match="cannot read"):
        figures.figures(text, folder=str(tmp_path))


# --- supervisor bench --------------------------------------------------------------------

def test_supervisor_known_figures():
    f = figures.figures(read("figures_supervisor.log"))
    assert (f["t_rst_ms"], f["t_rst_off_ms"]) == (pytest.approx(0.94), pytest.approx(3.97))
    assert (f["t_acq_ms"], f["t_acq_off_ms"]) == (pytest.approx(1.5), pytest.approx(47.7))
    assert f["t_ready_ms"] == pytest.approx(23.1)                   # the acquire event, the later
    assert f["end_mv"] == pytest.approx(0.16)


def test_supervisor_later_ready_in_both_orders():
    text = read("figures_supervisor.log")
    swapped = with_line(with_line(text, "fig_t_ready1_ms", "23.1"), "fig_t_ready2_ms", "1.0")
    f = figures.figures(swapped)
    assert f["t_ready_ms"] == pytest.approx(23.1) and f["t_ready2_ms"] == pytest.approx(1.0)


def test_supervisor_steps_must_reach_their_windows():
    text = read("figures_supervisor.log")
    with pytest.raises(figures.Refused, match="not past the outer window"):
        figures.figures(with_line(text, "fig_out_hi1_mv", "240"))
    for hi2 in ("140", "260"):
        with pytest.raises(figures.Refused, match="not between"):
            figures.figures(with_line(text, "fig_out_hi2_mv", hi2))


def test_supervisor_reset_on_the_inner_step_refused():
    text = read("figures_supervisor.log")
    with pytest.raises(figures.Refused, match="reset acted"):
        figures.figures(with_line(text, "fig_srst_max2", "1.8"))
    figures.figures(with_line(text, "fig_srst_max2", "0.9"))        # below half the supply


def test_supervisor_out_not_back_refused_either_sign():
    text = read("figures_supervisor.log")
    for end in ("5.2", "-5.2"):
        with pytest.raises(figures.Refused, match="not back"):
            figures.figures(with_line(text, "fig_end_mv", end))
    figures.figures(with_line(text, "fig_end_mv", "-4.8"))


@pytest.mark.parametrize("bad", ["9.4e-0l", "nan", ""])
def test_supervisor_garbled_or_missing_fails(bad):
    text = read("figures_supervisor.log")
    with pytest.raises(figures.Refused, match="fig_t_rst_ms"):
        figures.figures(with_line(text, "fig_t_rst_ms", bad))
    with pytest.raises(figures.Refused, match="no line 'fig_t_acq_ms"):
        figures.figures(re.sub(r"(?m)^fig_t_acq_ms = .*\n", "", text))
    with pytest.raises(figures.Refused, match="ngspice"):
        figures.figures(text.replace("Note: Simulation executed",
                                     " meas tran ta1 when v(xdut.x1.xctl.sacq)=0.6 rise=1 failed!\n"
                                     "Note: Simulation executed"))

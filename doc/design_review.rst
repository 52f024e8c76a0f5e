Design review
=============

Findings of the design review of the plan (R1-R15), of the review of its revision of the DC
path of inn (R16-R20), of the review of revision two (R21-R25), of the review of revision three (R27-R29; R26 belongs to the drawn Cin, not built yet), of its datasheet (R30), of the second review of the plan
(cases 1-4) and of the review of the first cut (1-5), each with its fix or the reason for none
and the test or run that covers it. Figures: `signoff run signoff/cfamp.toml` of 2026-12-26 (revision two: `.ci/run` on a
clean clone; revision three, R27-R29: `signoff run signoff/cfamp.toml -j 6` in the work tree) at the five corners, core, fbnet, bias and pbias extracted, unless a row says otherwise. Revision
two removed the servo: the rows whose fix was the servo say what stands in its place. Open
cases stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 26 28 10

   * - case
     - finding
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - leakage into inn sets the output DC level
     - high
     - revision two: a thick-oxide input pair, no gate current into inn; the current-set pseudo-resistor alone holds out at vcm (the first revision's servo is removed)
     - out_dc in every bench's log; row out_dc_mc: 0.4389-0.4411 V over 20 samples
     - done
   * - R2
     - a plain pseudo-resistor spreads ~1e4 over the corners
     - high
     - fbnet's pseudo-resistor set by replicas and pbias's current, long enough that its floor at Vsg 0 stays under the bias at ff_hot
     - closedloop f_hp: 2.96-6.85 Hz over five corners (row f_hp_band)
     - done
   * - R3
     - the gain reference must include the pseudo-resistor's bridge capacitance
     - medium
     - closedloop divides by fbnet's whole in-out transcapacitance
     - closedloop cfb_ff; fbnet's extracted cfb_ff 20.00 fF (signoff/fbnet.toml)
     - done
   * - R4
     - the booster-loop bench must test the listed core
     - medium
     - boostloop breaks gn_b/gn and gp_b/gp of cfamp_open
     - boostloop at five corners, core extracted: pm_boost_n 71.4-75.1 deg
     - done
   * - R5
     - the step bench's operating point made the steps one-sided
     - medium
     - the PWL starts at its midpoint; both plateaus checked
     - step; tests/test_figures.py (one-sided plateaus refused)
     - done
   * - R6
     - leakage at the slow corners pushes out below the swing
     - high
     - no gate current (thick-oxide pair); wells on vcm and out in fbnet
     - out_dc within 0.6 mV of vcm over five corners; swing at ss_cold 94.9 dB
     - done
   * - R7
     - extracted capacitance across Cfb
     - medium
     - Cfb drawn at 3.56 um with its junction and wiring (its top plate on out since revision two)
     - signoff/fbnet.toml row cfb_ff: 20.00 fF extracted at tt
     - done
   * - R8
     - the f_hp measure fails at ss_cold
     - medium
     - f_hp measured under its own name, optional in figures.py
     - closedloop at ss_cold: 5.52 Hz; tests/test_figures.py
     - done
   * - R9
     - a failed operating point silently becomes a transient one
     - high
     - figures.py and the nodeset generator refuse the fallback
     - tests/test_figures.py (planted non-converging deck)
     - done
   * - R10
     - mismatch references come from other draws
     - medium
     - cin as 100 separate units
     - rows a0_mc, gain_err_mc (20 samples met)
     - done
   * - R11
     - a plain pseudo-resistor cannot meet f_hp
     - high
     - replica-set pseudo-resistor
     - closedloop f_hp at five corners
     - done
   * - R12
     - gain-error budget omitted the coupling across Cfb
     - medium
     - the gain reference is the extracted in-out capacitance
     - gain_err 0.26-0.45 % at five corners, core and fbnet extracted
     - done
   * - R13
     - headroom was checked cold only
     - medium
     - operating-point report at any corner; the input pair's headroom at five corners (R22)
     - `make op CORNER=...`, `make headroom` (tools/opreport.py)
     - done
   * - R14
     - the boosters cannot reach 10-30 MHz
     - low
     - crossover measured, not assumed
     - boostloop fc_n and fc_p printed at five corners
     - done
   * - R15
     - the first step of the work carries most of the effort
     - low
     - whole circuit at tt first, then corners, layout, model
     - -
     - done
   * - R16
     - acquire cannot settle in a millisecond
     - high
     - acquire by a proportional capacitor, a replica-set integral path and slew diodes into the servo; ready target 250 ms
     - powerup and overload benches: t_ready at most 16.2 ms at five corners (revision two)
     - closed: the servo is removed; acquire now raises the pseudo-resistor's current 11 times (f_hp_acq 21-75 Hz)
   * - R17
     - the hold on the servo's capacitor must be exact to microvolts
     - high
     - no switch on C_int; one switch on its summing node with a half-width dummy
     - -
     - closed: the servo and its capacitor are removed
   * - R18
     - resetting through the replica gates takes 35 ms
     - medium
     - reset by a separate hv PMOS across fbnet, well on out; the replica gates at 100 times their current in reset
     - overload at five corners: ready in 17-84 ms
     - done
   * - R19
     - a proportional servo pushes the pseudo-resistor off its centre
     - high
     - the servo is removed; fbnet's pseudo-resistor sits at its centre with out at vcm
     - out_dc - vcm within 0.6 mV at five corners; peak_pct at most 0.13 %
     - closed
   * - R20
     - an NMOS bypass leaks across the slow element
     - high
     - every switch across a slow element is an hv PMOS off by vdd; no junction on the integrator's input sees the swing
     - peak_pct and f_hp at ff_hot; pbias's acquire and reset switches are hv PMOS off by vdd
     - done
   * - second review 1
     - a fixed-gate pseudo-resistor rectifies the swing and shifts out_dc
     - high
     - gates on replicas of vcm and out; fbnet's mid node balanced between vcm and out
     - row dc_shift: 6.3-9.0 mV over five corners
     - done
   * - second review 2
     - no vcm port for the pseudo-resistor's replica
     - medium
     - replicas sourced from vcm and out in fbnet
     - row f_hp_vcm at vcm +-20 mV: 2.95-6.85 Hz
     - done
   * - second review 3
     - after power-up or overload out stays at a rail for seconds
     - high
     - reset and acquire inputs; a power-on reset in ctl (R25)
     - rows ready_powerup, final_powerup, ready_powerup_por, final_powerup_por, ready_overload, final_overload: ready within 16.2 ms, final within 0.72 mV at five corners
     - done
   * - second review 4
     - wells of the pseudo-resistor on inn leak unmodelled
     - medium
     - wells on vcm and out only
     - tests/test_netlist.py
     - done
   * - first cut 1
     - the servo's slow element is set by leakage
     - high
     - R_int set by pbias's current; the sink's gm still follows the leakage
     - -
     - closed: the servo is removed
   * - first cut 2
     - the high-pass peaks at the leaky corners
     - high
     - no servo: the high-pass is first order again
     - row peak_pct: at most 0.13 % over five corners
     - done
   * - first cut 3
     - a proportional servo leaves out 21-34 mV above vcm
     - high
     - no gate current into inn (thick-oxide pair)
     - out_dc within 0.6 mV of vcm over five corners; out_dc_mc
     - done
   * - first cut 4
     - a reset that only opens the pseudo-resistor leaves the servo wrong
     - high
     - no servo; reset through fbnet's reset device and the power-on reset
     - powerup step and final level at five corners
     - done
   * - first cut 5
     - a thick-oxide input pair has no headroom
     - medium
     - revision two: the pair's well forward-biased 0.26-0.34 V from a divider on its tail; pair 400u/0.5u, bias PMOS unit 8.8u/1u
     - `make headroom`: tail 39 mV and pair 637 mV above Vds,sat at ss_cold with the forward bias 50 mV low; noise 17.1-21.3 uV (doc/attempts/noise-4.md)
     - done
   * - R21
     - a well biased through nA floats and couples into inn
     - high
     - the pair's well wl held by a divider of 16 rhigh units from the tail (6 above wl, 10 below, ~0.9 uA, about 200 kohm): low impedance, no sink's flicker, forward bias following the pair's Vsg; no out route over the well (layout/core.py)
     - noise bench's shares: the well circuit 5.2-5.7 uV of 17.1-21.3 uV (over the 3 uV budget line; the row is met); `make headroom`: wl 142-353 mV above xn
     - done; the well's share is over its budget line
   * - R22
     - at 200u/0.5u the tail sits at its knee at ss_cold
     - high
     - pair 400u/0.5u, bias PMOS unit 8.8u/1u (tail Vdsat ~100 mV), forward bias 6/16 of the tail voltage; vcm stays 0.44 V
     - `make headroom` (part of `make test`): at ss_cold tail 66 mV, 39 mV with the forward bias 50 mV low; at ss_hot 171 and 139 mV; pair at least 259 mV; swing at ss_cold 94.9 dB; noise at ss_cold 17.9 uV
     - done
   * - R23
     - without the servo the solver has no starting point at the hot corners
     - high
     - tools/nodeset.py re-staged (bias, pbias, ctl; fbnet with inn and out held; core with its divider; the whole held; the whole free), per supply, acquire and gain 50, schematic and extracted names; Cfb's top plates turned onto out and s (its 55 mohm on inn defeated Newton at the hot corners)
     - every bench at five corners, the crossings and 20 mismatch samples with no fallback (signoff run); the model bench's 200 samples (make datasheet PARTS=model)
     - done
   * - R24
     - the project's copy of the limits still excused the noise row
     - high
     - signoff/cfamp.limits.toml copied from the lock again; noise gates
     - `signoff lock`: LOCK PASS; noise met at five corners
     - done
   * - R25
     - with reset left low, out stays at a rail after power-up
     - high
     - ctl's power-on reset: a capacitor from vdd held until pbias's vnpr sinks discharge it (~1-2 ms after iref is up), a snap device, ORed with the pin
     - rows ready_powerup_por, final_powerup_por (reset and acquire held low): ready within 14.1 ms, final within 0.52 mV at five corners
     - done
   * - R27
     - a single +-0.25 V window leaves an output 0.1-0.25 V out of range uncorrected; the pseudo-resistor alone takes 255-300 ms from 250 mV at ss_hot
     - high
     - ctl's supervisor with two windows about vcm (157 and 251 mV, taps of a rhigh string held at vcm): acquire after ~1.5 ms beyond the inner one, the internal reset after ~0.9 ms beyond the outer one, ORed with the pin and the power-on reset
     - rows sup_trip (0.92-1.09 ms), sup_trip_acq (1.43-1.64 ms), sup_ready (15.4-33.9 ms), planted fault supervisor_open (sup_ready); ready_ramp, ready_pre, ready_dip, ready_step_small, ready_step and their final rows (powerup and steps benches); trips_sine, trips_g50, trips_acq, trips_step, trips_mc: zero trips
     - done; ready_step, final_step, ready_ramp and final_ramp met in `signoff sim` runs (chgtol 1e-16) after revision three's run
   * - R28
     - the swing row at every corner and the noise levers compete for the output's bottom headroom
     - high
     - folding sinks at gm/ID ~12 with xn lowered through vcn's diode, NMOS cascodes 72u/2u, a 2.5 uA cascode branch, the top mirror at 8u/4u, the well divider at a quarter of its resistance; the bottom line printed by `make headroom` at out_dc - 100 mV
     - row swing_all: 87.9-97.1 dB (at least 80); noise 13.7-16.7 uV extracted (stretch 20 met at every corner), noise_sch on the schematic (signoff/schematic.toml); doc/attempts/noise-5.md, swing-1.md
     - done
   * - R29
     - boost_p's minimum-size pair sets the noise tail under mismatch (52.9 uV in one of 200 samples)
     - high
     - boost_p's pair 1.2u/0.13u on a three-unit tail; its offset at 3 sigma from the kit's mismatch parameters in `make headroom`
     - row noise_mc (20 samples at tt, at most 40 uV); `make noise-mc`: 200 samples at tt, median 14.93 uV, worst 15.25 uV, none over 20 uV
     - done
   * - R30
     - ngspice's plain op of cfamp ends in the power-on reset
     - medium
     - the datasheet, beside its pins, names the run-mode nodesets (`make nodeset`) or a power-up transient
     - plain op, then with benches/nodeset.inc (schematic, tt, ss_cold; a deck outside the project)
     - done

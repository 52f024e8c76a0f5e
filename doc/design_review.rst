Design review
=============

Findings of the design review of the plan (R1-R15), of the review of its revision of the DC
path of inn (R16-R20), of the second review of the plan (cases 1-4) and of the review of the
first cut (1-5), each with its fix or the reason for none and the test or run that covers it.
Figures: signoff sim at the five corners, core and fbnet extracted, unless a row says
otherwise. Open cases stand in signoff/pending.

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
     - the servo integrates the current into inn away at DC
     - `make inn`; out_dc in every bench's log; row out_dc_mc: 0.4378-0.4447 V over 20 samples
     - done
   * - R2
     - a plain pseudo-resistor spreads ~1e4 over the corners
     - high
     - fbnet's pseudo-resistor set by replicas and pbias's current, long enough that its floor at Vsg 0 stays under the bias at ff_hot
     - closedloop f_hp: 2.80-5.85 Hz over five corners (row f_hp_band)
     - done
   * - R3
     - the gain reference must include the pseudo-resistor's bridge capacitance
     - medium
     - closedloop divides by fbnet's whole in-out transcapacitance
     - closedloop cfb_ff; fbnet's extracted cfb_ff 20.008 fF (signoff/fbnet.toml)
     - done
   * - R4
     - the booster-loop bench must test the listed core
     - medium
     - boostloop breaks gn_b/gn and gp_b/gp of cfamp_open
     - boostloop at five corners, core extracted: pm_boost_n 72.7-76.0 deg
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
     - integrating servo; wells on vcm and out in fbnet
     - out_dc 0.4404-0.4449 V over five corners; swing at ss_cold 91.3 dB
     - done
   * - R7
     - extracted capacitance across Cfb
     - medium
     - Cfb drawn at 3.565 um with its junction and wiring
     - signoff/fbnet.toml row cfb_ff: 20.008 fF extracted at tt
     - done
   * - R8
     - the f_hp measure fails at ss_cold
     - medium
     - f_hp measured under its own name, optional in figures.py
     - closedloop at ss_cold: 5.07 Hz; tests/test_figures.py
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
     - gain_err 0.24-0.39 % at five corners, core and fbnet extracted
     - done
   * - R13
     - headroom was checked cold only
     - medium
     - operating-point report at any corner
     - `make op CORNER=...` (tools/opreport.py)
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
     - powerup and overload benches: t_ready 17-181 ms, 274 ms at ss_cold (power-up)
     - open at ss_cold (pending)
   * - R17
     - the hold on the servo's capacitor must be exact to microvolts
     - high
     - no switch on C_int; one switch on its summing node with a half-width dummy
     - powerup and overload step_acq_mv: at most 0.32 mV
     - done
   * - R18
     - resetting through the replica gates takes 35 ms
     - medium
     - reset by a separate hv PMOS across fbnet, well on out; the replica gates at 100 times their current in reset
     - overload at five corners: ready in 17-84 ms
     - done
   * - R19
     - a proportional servo pushes the pseudo-resistor off its centre
     - high
     - integrating servo, symmetric about vcm
     - out_dc - vcm 0.4-4.9 mV at five corners; peak_pct at most 0.38 %
     - done
   * - R20
     - an NMOS bypass leaks across the slow element
     - high
     - every switch across a slow element is an hv PMOS off by vdd; no junction on the integrator's input sees the swing
     - peak_pct and f_hp at ff_hot (0.04 %, 5.85 Hz)
     - done
   * - second review 1
     - a fixed-gate pseudo-resistor rectifies the swing and shifts out_dc
     - high
     - gates on replicas of vcm and out; fbnet's mid node balanced between vcm and out
     - row dc_shift: 5.7-9.0 mV over five corners (core and fbnet extracted)
     - done
   * - second review 2
     - no vcm port for the pseudo-resistor's replica
     - medium
     - replicas sourced from vcm and out in fbnet
     - row f_hp_vcm at vcm +-20 mV: 2.80-5.86 Hz
     - done
   * - second review 3
     - after power-up or overload out stays at a rail for seconds
     - high
     - reset and acquire inputs
     - rows ready_powerup, final_powerup, ready_overload, final_overload
     - open at ss_cold and ss_hot (pending)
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
     - peak_pct at five corners; design notes, The servo
     - done; the servo's crossover still moves ~40 times
   * - first cut 2
     - the high-pass peaks at the leaky corners
     - high
     - integrating servo, crossover below f_hp
     - row peak_pct: at most 0.38 % over five corners
     - done
   * - first cut 3
     - a proportional servo leaves out 21-34 mV above vcm
     - high
     - integrating servo
     - out_dc 0.4404-0.4449 V over five corners; out_dc_mc
     - done
   * - first cut 4
     - a reset that only opens the pseudo-resistor leaves the servo wrong
     - high
     - acquire after reset, with the servo made fast
     - powerup step and final level at five corners
     - open at ss_cold and ss_hot (pending)
   * - first cut 5
     - a thick-oxide input pair has no headroom
     - medium
     - none: the thin-oxide pair stays; the noise row is out of reach
     - doc/attempts/noise-1.md, noise-2.md, noise-3.md
     - open (pending: noise)

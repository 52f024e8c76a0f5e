# cfamp design notes

Each note: what failed, its cause, its fix. Figures name the run that made them; all are from
ngspice on the schematic with the kit's models unless a note says otherwise.

## The node inn (study: `make inn`, tools/inn_study.py, five locked corners)

Currents in fA, magnitudes (run: tools/inn_study.py, schematic devices):

| probe | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gate current of one input PMOS (OTA's M2, 12u/0.5u ng=2) at the planned bias: gate 0.44 V, source 0.95 V, drain 0.15 V | 8562 | 1822 | 3238 | 21050 | 41520 |
| the same device at its operating point in cfamp at tt (source 0.867 V, drain 0.25 V) | 4198 | 652 | 1595 | 10850 | 24020 |
| hv NMOS sink fully off, drain on inn at 0.44 V (junction and channel floor) | 0.82 | 0.45 | 14.0 | 0.46 | 82.7 |
| plain lv PMOS pseudo-resistor unit 0.15u/10u, gate on source, Vsd 10 mV | 9.96 | 0.118 | 34.7 | 12.4 | 1553 |
| gate-overlap tunnelling of that lv unit at Vsg 0.1 V | 9.66 | 1.55 | 3.55 | 26.3 | 68.7 |
| hv PMOS unit of fbnet, 0.3u/13.4u, Vsg 0, Vsd 10 mV | 0.151 | 0.011 | 4.18 | 0.015 | 17.7 |
| hv PMOS unit of fbnet at Vsg 0.15 V, Vsd 10 mV | 4.47 | 0.041 | 56.9 | 0.40 | 310 |
| lv NMOS 0.15u/10u off current, Vgs 0, Vds 0.44 V | 25030 | 136 | 36160 | 31990 | 1.54e6 |

**No input-pair size meets the leakage budget.** The output sits at out_dc - vcm =
I_inn/(2π·f_hp·Cfb); with f_hp = 5 Hz and Cfb = 20 fF, 30 mV allows 19 fA. The input PMOS's gate
tunnelling alone is pA: 4.2 pA for the pair device at its operating point at tt, 24 pA at
ff_hot; the first cut's 13u/0.3u passed 6.9 pA at the planned bias, and even W2u/L0.13u about
0.7 pA (earlier one-device runs at the same bias). Cause: 2 nm oxide; the kit
models the tunnelling. Fix: a servo block (ip/servo.spice) compares out with vcm and sinks the
current from inn through a thick-oxide NMOS whose gate is low-passed (tau ~40 s at tt), so its
conductance acts at DC only. The high-pass stays second-order with Q <= 0.7 while
tau >= 2·K·Cfb/G² (K: the servo's transconductance, G: fbnet's conductance). The specification
is unchanged.

**A plain pseudo-resistor spreads 1.3e4 over the corners** (0.118 fA to 1553 fA for the lv unit
above). Fix: the current-set pseudo-resistor of fbnet (replica diodes carrying 5 pA from sinks on
pbias's vnpr).

**Thin-oxide pseudo-resistor devices float.** The first fbnet used stacks of sixteen lv PMOS
0.15u/10u units; the operating point never converged and inner nodes sat 40 mV below both ends.
Cause: the lv PMOS's gate-overlap tunnelling (9.7 fA per unit at Vsg 0.1 V, tt; 69 fA at ff_hot)
is as large as the whole set current (~34 fA), so the inner nodes are held by tunnelling, not by
the channel. Fix: thick-oxide sg13_hv_pmos devices (no tunnelling in the model) for the
pseudo-resistor, its replicas and the servo's low-pass, one device a side.

**lv NMOS cannot sink pA.** 0.15u/10u passes 25 pA at Vgs = 0 at tt and 1.5 nA at ff_hot. Fix:
the pA sinks (fbnet's replica sinks, pbias's vnpr diode, the servo's diode and sink) are
sg13_hv_nmos.

**Device terminals swapped in the pseudo-resistor.** A pseudo-resistor line was written as
(a, b, gate, well) where the kit's order is (drain, gate, source, well); the device passed no
current and the loop had no DC path. Fix: lines in kit order; the op report walks every device.

**ngspice resolves fA nodes only to abstol.** With the default abstol (1e-12 A) a node held by
1e-14 S settled 0.18 V away from its true level and the run still "converged". Fix: every deck
sets abstol = 1e-15 A, and the servo's low-pass resistance stays near 1e13 ohm so that its node
is resolved to ~5 mV; abstol 1e-16 A and below stop Newton.

**Gate shot noise of the leakage.** PSP models the shot noise of the gate current (an input
PMOS at 6.9 pA showed ~1.25e-15 A/√Hz at its gate). Through Cfb this gives an input-referred
noise of about 25 uV·sqrt(I/3 pA) from 10 Hz up, and the servo's sink adds as much again: the
input pair's gate area is set by the noise row as much as by the leakage.

**The kit's cap_cmim on inn drifts in a transient.** With Cin's top plates (PLUS) on inn, as
first planned, the sine bench's output drifted 50 mV/ms with no input and its 1 kHz gain read
69 instead of 100; the AC gain was 99.6. Cause: the kit's cap_cmim holds a 55 mohm resistor in
series at PLUS; a hundred of them on a node held by fA leave ngspice's roundoff (18 S against
1e-13 S in one row) as ~1 pA of false current into inn (reproduced with an ideal amplifier and
the kit's capacitors; none with ideal capacitors, none with the plates turned). Fix: Cin's top
plates on vin, bottom plates on inn (tools/gen_cin.py); Cfb, one unit, keeps PLUS on inn. The
drawn Cin's bottom plate adds its Metal5-to-substrate capacitance to inn (estimated in the wire
load; to be extracted).

**The operating point needs a starting guess.** From ngspice's default guess the whole
amplifier fell back to a transient operating point (gmin and source stepping fail: the DC loop
through the OTA and the servo is nearly singular at the fA node inn). Fix: tools/nodeset.py
finds the operating point in three steps (servo alone, fbnet with its ends held, the whole) and
writes benches/nodeset.inc, which every deck includes; at tt the whole amplifier then converges
at once. At ss_cold and ff_cold the tt guess is too far and the run still falls back (open).

## The core (ota, boost_n, boost_p, bias): first cut at tt

Figures from the IP benches at tt (`make`, signoff sim, schematic): A0 92.2 dB; booster loops
3.90 MHz / 74.4 deg (n) and 4.14 MHz / 91.3 deg (p); main loop 187 kHz / 91.1 deg; 1% settling
4.01 us; 33.4 uA into vdd. While sizing, the core and bias were also run alone in scratch decks
outside the project (not kept; an ideal DC servo in the bench, the main loop closed with
2 pF / 20 fF / 10 fF / 1 pF, schematic): A0 88.5-93.0 dB over the five corners, which the IP
benches cannot show yet (no operating point at the cold corners).

- **A0 was 85 dB at tt.** Cause: M6 at L = 1 um had gm/gds 21 and boost_n only 27 dB. Fix: NMOS
  cascodes 24u/2u, boost_n pair 2.8u/4u: 92.1 dB.
- **Bias used triode devices.** The vcn/vcp level shifters sat at -38 and -2 mV of margin, the
  replica cascode at -1 mV (Vds = vbn - vrn < Vdsat). Fix: single strong-inversion diodes, sinks
  at gm/ID ~8.7. At ss_hot the window closes to 9 mV (corners open).
- **boost_p's input device had 18 mV of margin.** Cause: Vgs,b - Vsg,pc too small. Fix: PMOS
  cascodes 48u/1u (lower Vsg): 45 mV.
- **Currents off their ratios** (tail 18.6 uA for 16, sinks 14.3 for 12): widths did not match
  the commented unit counts. Fix: every mirror drawn in whole units.
- **boost_p's tail in triode at ss_hot (-20 mV).** Fix: tail at L = 2 um (higher Vt, lower Vdsat).
- **vrn overshoot** left the replica cascode 4 mV of margin. Fix: vcn diode 0.55u, M5 at the
  replica's density.
- **A wide single-finger PMOS misbehaves** (40 um, ng = 1: Vsg 0.55 V against 0.37 V with
  fingers, more gate current). Rule: fingers of 6 um or less.
- **A booster loop measured with the output floating reads wrong** (-3.5 dB at 1 kHz): the
  booster loops are measured with the main loop closed, as the boostloop bench does.
- **Two ngspice runs in one folder raced on .spiceinit** and one ran without models: one
  folder per concurrent run.

## Noise (row noise, limit 40 uV): open

The input PMOS's gate current carries full shot noise in the kit's PSP model (a one-device run:
~1.25e-15 A/sqrt(Hz) at 4.9 pA). A current noise i_n into inn reaches the output through Cfb:
integrated from 10 Hz it gives i_n/(2 pi Cfb sqrt(10 Hz)) at the output, 29 uV input-referred
for 4.2 pA; the servo's sink carries the same current and adds as much again. The rest is the
OTA's flicker noise (the output spectrum falls as f^-0.5 from 1 kHz to 100 kHz; about 51 uV
integrated). One-device noise runs at the OTA's tt bias (scratch decks, schematic) put the
flicker in the input pair: 0.42 uV/sqrt(Hz) at 1 kHz input-referred for the pair, against 0.06
for the folding sinks, 0.11 for the top mirror and ~0.13 for each cascode pair.

Why the row looks out of reach with a thin-oxide PMOS pair: the pair's flicker falls as
1/sqrt(area) while its channel tunnelling (~0.18 pA/um2 at this bias), and so the shot noise of
the gate and of the servo's sink, grows as sqrt(area); with the figures above the sum is least
near 15 um2 a device, at ~46 uV before any thermal noise, and the gate-overlap part of the
tunnelling (~0.24 pA per um of width) only adds to it.

Attempts (schematic, tt): first cut 64 uV and pair 24u/0.5u 55.5 uV (core alone, scratch decks,
not kept); five pair sizes scanned in the circuit, 55.5-59.3 uV (core alone, 84-93 uV at ff_hot;
scratch decks, not kept); pair 12u/0.5u in the whole amplifier with the servo: 65.0 uV (noise
bench, `make`). The row stays pending with its best figure, 65.0 uV in the IP.

## Open at the cold corners: the operating point

At ss_cold and ff_cold the whole amplifier's operating point is not found (tools/nodeset.py's
first step falls back to a transient operating point; the benches refuse the run). Cause, in
part: the servo's low-pass resistor is two thick-oxide PMOS at Vsg = 0, ~9e12 ohm at tt but
~100x more when cold, which leaves its node resolved only to abstol / G. Attempt: a
current-set low-pass (a replica on d1, 1 pA from hv sinks on vnpr, a 0.3u/50u device); then
the operating point was not found even at tt, from the same guess. Reverted; open for the
corners' work.

## Benches

- **The swing bench could not hold the output 100 mV above its DC level.** A bench VCCS from
  out into inn, even at zero gain, broke convergence; a plain current source failed above vcm,
  where the servo shuts off and inn floats, so the output climbed almost vertically and secant
  steps jumped to the rail. Fix: a 10 Gohm resistor from a bench source into inn (some DC
  conductance on inn) and twelve fixed steps of the Illinois method, each echoed in the log.
  At tt the gain 100 mV below the DC level is 87.9 dB against 92.2 dB at it (swing, schematic).
- **The loop bench needed a break at out that cfamp did not expose.** Fix: cfamp_open brings out
  the core's output (oa) beside out, as it does gn_b and gp_b; cfamp joins them.
- **A failed f_hp measure would void the closed-loop run** (design review R8). Fix: measured under
  its own name, used by no other line, the one optional figure of figures.py.
- **A reversed loop could pass with a phase margin near 360 deg.** Fix: the decks print T's phase
  at the low end of the sweep; figures.py refuses a loop that is not negative feedback there. At
  ff_hot, where f_hp is 18.9 Hz, this refuses the main loop at 10 Hz (open with f_hp).
- **ngspice idioms**: `$p1.tv` is not expanded (`{$p1}.tv` is); `.noise` saves nothing under a
  save list (`save all` first); a vector divided by `frequency` is complex (`real(frequency)`).

## Open at the other corners and under mismatch (signoff run, schematic)

- f_hp is 4.02 Hz at tt, 2.37 Hz at ss_hot and 18.9 Hz at ff_hot: pbias's lv PMOS mirror
  (200 nA to ~25 pA) gives 2-3.5x its tt current at the fast corners, and the hv NMOS sink ratio
  moves by 2x (a one-block run of pbias and the replica sink, schematic).
- One mismatch sample of 20 (sample 9) has out_dc at 0.13 V: the operating point was found by
  source stepping at a solution where the servo's low-pass node sits far from its diode
  (the low-pass resistor, ~1e13 ohm, is weak against the junction currents of its own devices).

## Not built yet: reset mode, power-up and overload (second review, case 3)

After power-up, or an input step that drives out to a rail, inn holds charge that only the
pseudo-resistor (~12 fA at tt) and the servo (tau ~40 s) can remove: out can stay at a rail for
seconds. The rule for the reset mode, when it is built: a reset input that pulls both
pseudo-resistor gates (gl, gr in fbnet) to vss, which turns the thick-oxide devices fully on
(Vsg ~0.44 V, ~1e4 times I_set), and that also clamps the servo's low-pass node to its diode;
benches for power-up and for overload of both signs that run until out returns within 10 mV
of out_dc, and print that time.

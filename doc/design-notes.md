# cfamp design notes

Each note: what failed, its cause, its fix. Figures name the run that made them; all are from
ngspice on the schematic with the kit's models unless a note says otherwise.

## Revision two: a thick-oxide input pair, and no servo

The sections after this one keep the notes of the first revision (a thin-oxide pair whose gate
current a servo cancelled) as history; the servo, its acquire paths and pbias's servo outputs are
gone. Figures here: signoff sim on the schematic core with fbnet, bias and pbias extracted, or
the project's scratch decks where a note says so.

**The thin pair's gate current set noise, power-up and the operating point.** Its tunnelling
(1.1-5.6 pA a device) and the servo's equal sink carried full shot noise into inn: 62.9 uV at tt,
95.5 uV at ff_hot against 40 (doc/attempts/noise-1..3). Fix: the pair is sg13_hv_pmos 400u/0.5u
(no gate current in the model), the servo is removed and the current-set pseudo-resistor alone
holds out at vcm; noise 19.2-23.0 uV at the five corners (doc/attempts/noise-4.md).

**A thick pair on its source's well has no headroom at ss_cold.** Its Vsg at 8 uA is ~0.17 V
above the thin pair's. Fix: the shared well wl sits below the common source by a divider of
rhigh units from the tail (6 of 16 units above wl, ~0.9 uA): forward bias 0.34 V at ss_cold,
0.26 V at ff_hot, so it follows the pair's Vsg, and wl stays 142 mV or more above xn. A first
trial at 200u/0.5u with the tail at 17 units of 4.4u/1u left the tail 18 mV above its Vds,sat at
ss_cold (scratch decks); 400u/0.5u, the bias PMOS unit at 8.8u/1u (Vdsat ~100 mV) and the 6/16
ratio give 66 mV, and 39 mV with the forward bias 50 mV low (`make headroom`). A sink from bias
instead of the lower resistors would add its flicker through the upper ones (50 uV in the
revision's trial) and give a fixed forward bias, which ran wl into xn at ff_hot.

**No Newton operating point at the hot corners.** With the servo gone, the whole amplifier fell
back to a transient operating point at ss_hot and ff_hot (out 18 mV below vcm), from the staged
guess and even from the fallback's own solution; ideal resistors for the divider and a tied-off
power-on reset changed nothing. Cause: Cfb's PLUS terminal on inn: the kit's cap_cmim puts its
55 mohm series resistor there, 18 S on the fA node, and ngspice's roundoff on it exceeded the
current tolerance. Fix: both Cfb units turned, top plates on out and s, Metal5 bottom plates on
in (drawn so; Cfb re-trimmed to 3.56 um for 20.0 fF); every corner converges, and out now sits
within 0.5 mV of inn at all five.

**The power-on reset charged its own capacitor at once.** A hv PMOS unit mirrored from pbias's
inb charged cp in the first 10 us of the ramp (its gate starts at 0 V, fully on), so the reset
released after ~5 us and out ran to the rail, as R25 found with no reset. Fix: cp from vdd to vp
(vp follows the ramp), discharged by two fbnet sink units on vnpr, whose diode starts off.

**A short power-on reset left out at the rail.** With an lv NMOS stack on the iref diode the
reset lasted 0.11-0.22 ms and out ran to the rail at tt and ss_hot: the core had not settled, and
inn's error at the release (34 mV at tt) comes back at out times (Cin + Cfb + Cp)/Cfb, ~125.
Fix: vnpr's units: 0.6 nA while reset boosts vnpr, a release 1.1-2.2 ms after the ramp (0.1 ms
at ff_hot, where the hv sink leaks; still ready in 13 us there).

**vp stalled at the inverter's trip.** Rising rstb turns pbias's reset boost off, so vp's
discharge fell 100 times just as it crossed the trip point, and rstb hung mid-rail. Fix: a snap
NMOS on vp driven by the first inverter's output.

**The power-up bench began from a wrong state.** `tran ... uic` after the bench's `op` put vp at
-0.8 V and out at 0.34 V at the first time point; a `reset` before it changed nothing. Fix: the
transient starts from its own operating point with the supply at 0 V (no uic). With steps of up
to 100 us ngspice then stopped at the reset's release at tt (timestep too small); 10 us works.

**Acquire lost the operating point cold.** With acquire high (pbias adds one 2 nA unit into
vnpr's diode, 11 times the pseudo-resistor's current) the closed-loop bench fell back at ss_cold
and ff_cold from the run mode's guess. Fix: tools/nodeset.py solves the acquire mode too and
writes benches/nodeset_acq.inc, which the closed-loop bench includes when acq is 1; f_hp 21-75 Hz.

**The model missed the core's out-to-inn coupling.** It read 0.22 pp under the transistors at
tt (0.204 % against 0.425 %). Cause: the 400u pair's Cgd on the boosted node xn couples out to
inn, 0.044 fF beside Cfb. Fix: the model's core deck measures it (c_oi_ff, 0.04-0.07 fF) and the
model adds it to Cfb in beta, the gain and the high-pass: 0.002-0.004 pp at the five corners.
Mismatch sample 10 of the 200 fell back in the model's whole-amplifier deck: a held solve
(model/decks/hold.sp, inn and out at vcm) now comes first; 200 of 200 samples give figures.


**Mismatch samples fell back in the whole run.** With the core extracted, samples 3 and 10 of
20 at tt fell back to a transient operating point in openloop and closedloop (the first `op`
found the point by source stepping, the `ac` analysis's own did not), although a nodeset of the
whole solution converged at once. Cause: the starting guess left out the gain inverters' outputs
g and gb (kept out since gain 50's solve failed from gain 100's levels on them). Fix: the gain-100
sets keep g and gb; gain 50 has its own files without them (benches/nodeset_g50.inc,
nodeset_open_g50.inc); 20 of 20 samples converge in `signoff run`.

**tt at 0 C fell back.** The datasheet's temperature sweep found no operating point at tt and
0 C (the fallback put out 56 mV low), while -20, 27, 55 and 85 C converged from the same set.
Cause: the pA bias nodes (pbias's vnpr, fbnet's replica gates gl, gr and the gain-50 sinks'
sources) move 55-80 mV between 27 and 0 C, and a starting guess 80 mV off on the pseudo-resistor's
gates is ten times off in its conductance. Fix: tools/nodeset.py leaves those nodes to Newton;
-20, 0, 10, 27, 55 and 85 C converge at tt, as do the five corners, the crossings and 20
mismatch samples.

**The noise spectrum came out one point long.** The per-device shares need `.noise` with a
summary point count, which makes ngspice keep a single point in the spectrum plot; the
datasheet's noise plot then failed. Fix: the noise bench runs `.noise` twice, plainly for the
spectrum and the total, then with the summary count for the shares.

**The overload bench stopped at ff_cold.** At the step to the high rail (301 ms) ngspice gave up
(timestep too small, node vcm) with the new pair. Fix: trtol 1 in the overload bench; gear
integration kept.

**The core's M9 and M10 overlapped casn's ring** when they moved beside it in the redrawn core
(the kit's deck: Act.b, M1.b, NW.c, NW.f, pSD.c, pSD.d1; layout/rules.py: M1.e). Cause: M9's
island was placed from the channel right of the pair, not from casn's edge. Fix: casn and
boost_n 2 um left, M9 past the further of casn's edge and the channel. The redrawn core is
84.5 x 79.2 um (6692 um2, against 3272 um2 before); Magic lumps the tail's shared diffusion onto
a pair dummy whose bulk is wl, a forward-biased junction of nA beside the divider's 0.9 uA.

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

## Noise with the thin-oxide pair (first revision; met since revision two)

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
bench, `make`). The row stays pending: 62.6 uV at tt, 95.3 uV at ff_hot with the IP as it stands
(noise bench, core and fbnet extracted); the attempts are recorded in doc/attempts/.

## The servo: an integrator (first revision, removed in revision two; figures: signoff sim of every bench at the five corners; core and fbnet extracted, the rest schematic)

The first servo was proportional, its slow element two thick-oxide PMOS at Vsg = 0: a resistance
set by leakage, ~9e12 ohm at tt and ~100 times more cold, so the cold operating point was lost
and out sat 21-34 mV above vcm. Now it is a Miller integrator, symmetric about vcm: a pseudo-
resistor R_int from out to vx (0.15u/180u, its gates on replicas of vcm and out like fbnet's, set
by pbias's current, W/L 1/13 of fbnet's), C_int of 2 x 45x45 um MIM from vg to vx, a thick-oxide
PMOS pair (100u/1u for offset, 44 nA tail) comparing vx with vcm, and vg on the hv sink at inn.
At DC R_int carries nothing, so out = vx = vcm + the pair's offset, and fbnet sits at its centre
(out_dc 0.4406 V at tt, 0.4404-0.4449 V over the five corners, 0.4378-0.4447 V over 20 mismatch
samples at tt; openloop, core and fbnet extracted).

- **The servo's loop still scales with leakage.** The sink's gm is I_leak/nUT (0.65 pA at
  ss_cold to 25 pA at ff_hot), so the servo's crossover gm_s/(2 pi (R_int/R_fb) C_int) moves
  about 40 times over the corners, though R_int and fbnet's R_fb are both set by pbias. It
  stays below the high-pass corner: peak_pct at most 0.38 % (ff_cold) over the five corners
  (closedloop, core and fbnet extracted).
- **Every junction on vx rectified the output swing at the hot corners.** With the acquire
  switches' wells on out, their vx diffusions form diodes from vx to out; at 85 C their
  current is comparable to R_int's (~0.4 fA of channel current), and the 200 mV p-p swing
  drove a net current into the integrator: dc_shift 20.6 mV at ss_hot, 15.1 without the dummy,
  9.8 without the integral switch, 6.0 with no acquire device on vx (sine, ss_hot, schematic).
  Fix: the acquire paths meet at a node w, held at vcm in run by an hv PMOS on acquire's level;
  one 0.3u switch from w to vx and a 0.15u dummy, both with their wells on w: no junction on vx
  sees the swing. dc_shift 4.1 / 5.6 / 2.6 mV at ss_cold / ss_hot / ff_hot (schematic, with
  fbnet's mid balanced, below).
- **The same junctions, with wells on vcm, shunt the integrator at 85 C**: f_hp at ff_hot 9.6 Hz
  against 8.5 Hz with wells on out (closedloop, schematic); a slower servo did not help (C_int
  ten times larger: 11.3 Hz), nor XMR's well on mid (10.9 Hz).
- **f_hp at ff_hot was set by the pseudo-resistor's floor, not by its bias.** At ff_hot the
  replica diodes need almost no Vsg for their pA (fbnet's gl sits 9 mV under vcm), so the
  devices run at Vsg ~ 0, where a 0.3u/13.4u unit conducts ~18 fA at 10 mV (`make inn`): two in
  series give ~7 Hz with Cfb by themselves, and 7 % less replica current moved f_hp only from
  9.57 to 9.46 Hz. Fix: XML and XMR twice as long (0.3u/26.8u), which halves the floor, with
  twice the replica current (pbias's vnpr diode 64 units) to keep f_hp at the other corners;
  R_int three times as long (0.15u/180u), since with the doubled current the servo crossed
  over too near f_hp at ff_cold (peak_pct 3.9 % with 0.15u/120u). f_hp 2.8-5.8 Hz and peak_pct
  at most 0.12 % over the five corners (closedloop, schematic).
- **fbnet's mid node must swing at half of out.** The drawn mid strip has 0.198 fF to the
  substrate against 0.0375 fF to out and to vcm (Magic), so mid swung at about a third of out
  and the pseudo-resistor rectified the swing: dc_shift 15.9 mV at ss_cold with fbnet alone
  extracted, 4.0 with the core alone extracted; on the schematic a 0.2 fF mid-to-vss capacitor
  alone gives 16.7 mV, and 0.2 fF more from mid to out brings it to 2.4 mV. Fix: two equal
  least-size MIMs from mid to vcm and to out, which swamp the strip.

## pbias: thick oxide, one unit

Every pA mirror is built of one hv unit, 0.3u/10u, so that its ratio holds in weak inversion;
the reference is a 100-unit diode at 200 nA, one 0.3u/100u device gives 200 pA into the vnpr
diode, 64 units, 3.1 pA a sink. The earlier lv mirrors gave 2-3.5 times their tt current at
the fast corners (f_hp 18.9 Hz at ff_hot). The inb reference was five narrow lv NMOS in series
whose current spread 164-237 nA over the corners; now five 2.3u/8u devices, 192-206 nA
(bias alone, schematic).

- **A stack of ten units for 200 pA left nine pA nodes** that defeated the operating-point
  search. Fix: one device ten units long.

## Reset and acquisition with the servo (first revision; powerup and overload benches)

reset and acquire are top-cell inputs with lv pull-downs (about 2.3 uA from a pin held high);
run is both low. reset turns on an hv PMOS across fbnet (XMRS, well on out; off by vdd in run)
and, in pbias, 20 nA more into the vnpr diode, so that every replica sink runs 100 times its
current and the replica gates reach their level in reset, not 170 ms later. acquire turns on
paths into the servo, each carrying nothing at balance: 0.2 nA more in the servo's replica sinks
(R_int 60 times lower); a proportional path C_z (1.8 pF, 0.3 C_int) and an integral path (a
pseudo-resistor of 160 times R_int's W/L), which meet at a node w held at vcm in run and reach vx
through one switch; and two slew diodes between out and w, off within ~0.3 V of balance, which
take vg back when a power-up or an overload has left it far out. A half-width dummy on vx,
driven by acquire, takes back the switch's charge at release. Every switch is an hv PMOS off by
vdd in run. The sequence: reset for 1 ms after the supply, acquire from 0.5 ms before reset falls
to 50 ms after.

Results (the sign-off run of `make test`, powerup and overload at the five corners; core,
fbnet, bias and pbias extracted, the rest schematic; with the gain setting at gain 100).
powerup (supply in 10 us, then the sequence): t_ready 36.9 ms at tt, 269 ss_cold, 185 ss_hot,
196 ff_cold, 29.6 ff_hot; out at 290-300 ms against out_dc 0.76, 43.5, 261, 0.72, 0.72 mV.
overload (a 20 mV step at vin drives out to each rail, then the sequence): t_ready 48.6, 50.1,
68.9, 46.3, 17.7 ms; final level 1.8, 5.9, 9.9, 0.24, 1.4 mV. Before the gain setting and the
drawn bias and pbias (core and fbnet extracted): powerup 59, 274, 181, 189, 29 ms and 4.7, 46,
261, 0.30, 0.09 mV; overload 62, 45, 83, 46, 17 ms and 4.8, 3.0, 12.4, 0.17, 0.93 mV. At the
release of reset the step in out is large where the servo's gate starts far from balance
(548-625 mV at ss_hot, ~860 mV at ff_hot, as out leaves for a rail).

Attempts on the power-up rows (the same bench, the five corners; signoff sim with core and fbnet
extracted, but for the run marked schematic):
1. C_z 1.8 pF and a 3u/22u integral path, acquire 50 ms: met at tt, ff_cold, ff_hot;
   ready 274 ms and final 46 mV at ss_cold (the acquisition rings, period ~40 ms), final
   261 mV at ss_hot (kept).
2. C_z equal to C_int and a ten times wider integral path (schematic): tt 4.7 ms, ff_hot 42 ms,
   but ss_cold and ss_hot ended at the low rail (the proportional kick drove vg to 0).
3. A 1u/22u integral path: ready 89-254 ms, final 6.5-871 mV (worse at four corners).
4. Acquire 100 ms: ss_cold 82 ms but final 11 mV, tt final 5.1 mV, ss_hot unchanged.
5. C_z 3 pF (0.5 C_int): ss_cold final 237 mV, tt final 6.5 mV (worse).
6. The servo's gate held at vss during reset (an hv NMOS 0.3u/1u from vg to vss on the reset
   pin), so that at release the sink errs by the leakage alone (core, fbnet, bias and pbias
   extracted; against the same day's run of the design without it, core and fbnet extracted):
   ss_hot final 257 mV (261), out still steps 548 mV up at the release of reset and ends at the
   low rail; ss_cold ready 275 ms (274), final 52 mV (46); ff_cold ready 190 ms (189); tt
   final 5.0 mV (4.7); overload final 10.9 mV at ss_hot (12.4) and 6.7 mV at ss_cold (3.0).
   Not kept: the error at ss_hot is not the sink's state at release.

- **Acquire by a 100x replica current alone did not settle.** The servo's pseudo-resistor
  saturates at ~50 fA, which slews C_int at 8 mV/s; out ran to the rail during acquire (tt,
  schematic). Fix: the proportional path C_z and the integral path.
- **A switch across R_int alone rang.** An hv PMOS at Vsg 0.44 V conducts 2.4e-10 S at ss_cold
  and 2.6e-7 S at ff_hot (0.3u/1u, one device): the integral gain spread 1000 times, and with
  fbnet's pole at f_hp the loop oscillated at ~500 Hz (tt). Fix: a pseudo-resistor set by the
  replicas in series with the switch.
- **The switches' charge moved out by 6 mV after release** (30 uV on vg at tt; the loop from vg
  to out has a gain near 140 at tt). Fix: the half-width dummy: 0.5 mV.
- **A tail switched up in acquire kicked vg by 2.4 mV** through the pair's gate-to-well
  capacitance (wells on t). Fix: a fixed 44 nA tail, which slews C_int at 7 V/s.
- **At ff_hot the power-up ended with out at 0.23 V** after a reset release that left vg far
  out: the pA paths could not bring vg back before acquire ended. Fix: the slew diodes
  (ff_hot 29 ms, final 0.09 mV).
- **At ss_hot the power-up still leaves vg far from balance** (0.46 against 0.20 V): nothing sets the integrator's state while the supply comes up and reset holds out at
  inn. At reset's release the sink draws ~100 pA more than the leakage, out runs to its rail
  within 0.1 ms and inn falls to 0.30 V; the proportional path takes back 0.19 V of vg at once,
  but inn then returns only as fast as the small net current recharges Cin. Acquire during all
  of reset does not help: with the reset switch at ~1e8 ohm the error that the servo sees in
  reset is 14 mV, and the integral path's pA moves vg by 0.2 mV in 1 ms (ss_hot, schematic).
  With the slew diodes vg is pulled to 0 within 0.2 ms, but inn, pulled to 0.32 V, comes back
  only on the leakage (3 pA into 2 pF), and out ends at the low rail. Open: final_powerup at
  ss_hot; the way out weighed is a leakage replica that presets vg in reset.
- **The overload bench stopped with 'timestep too small' at the second step** on the extracted
  blocks (tt, ss_hot). Fix: a 10 us step ceiling in its transient (5 us since, below).
- **Again at ff_cold, after the gain setting and the new starting guess** ('timestep too small'
  at 301.004 ms, trouble with node vcm, the step back to the high rail). Either a 5 us ceiling or
  100 us input edges ran through (out then recovered in 46.6 ms, the run by hand of that
  corner's deck). With 100 us edges alone tt and ss_cold then stopped the same way (301.02 ms);
  maxord=2 did not help; a 5 us ceiling did (tt 48.6 ms, ss_cold 50.1 ms to the high rail's
  recovery, by hand). Fix: 100 us edges (a 20 mV step into a sensor input is no faster) and a
  5 us ceiling; the run takes about twice as long.

## Operating point at every corner with the servo (first revision; tools/nodeset.py)

Each bench starts from .nodeset lines, one set a supply voltage (1.08 V: ss_cold's; 1.32 V:
slow MOS at -20 C and 1.32 V, a crossing; else tt's), chosen in the deck by .if on vdd; a drawn cell's inner nets are written
twice, as in the schematic and as in the extracted netlist (xota_tail), the name that a netlist
lacks being ignored. The sets come from a staged solve: bias, pbias and ctl alone; with fbnet and
the servo, inn, out and vx held at vcm; bias and the core alone; the whole with the servo's gate
held at the level where its sink cancels the current into inn (a sweep finds it); then the
whole, free, which must converge with no fallback. Cin is left out until the last step: its
hundred series resistors against the pA nodes defeat gmin stepping. No simulator option is
used. Every bench at every corner and every mismatch sample converged (signoff sim).

- **ff_cold failed after a pbias change, and the staged solve took 10 minutes.** The merge of
  the steps let step 1's tied-down cascode gates (0 V) win over step 2's. Fix: those nodes come
  from step 2; 7 s for three sets.
- **With core and fbnet extracted, three corners lost their operating point**: the extracted
  nets are flat (xota_tail), so the hierarchical guesses were ignored. Fix: both names.
- **A crossing got the set of its supply**: slow MOS at -20 C and 1.32 V took ff_cold's set and
  did not converge. Fix: the 1.32 V set is solved at that crossing; ff_cold and ff_hot converge
  from it too (every bench, signoff sim).

- **Two points outside the sign-off's set have no operating point** (transient-op fallback,
  figures.py gives no figure): mismatch sample 12 at ss_hot (openloop and closedloop, when the
  datasheet's first corner run also ran the mismatch rows at every corner), and tt at -20 C with
  vcm at 0.42 V (closedloop, the datasheet's temperature sweep, row f_hp_vcm). Cause: one
  starting guess a supply voltage, solved at 27 C (tt) or at -20 C (ss_cold), and at nominal
  mismatch; the pA nodes inn and the servo's gate leave Newton no margin. Not fixed: the
  datasheet runs mismatch at tt, as the sign-off does, and lists every run that gave no figure;
  a set solved per temperature is the way weighed.
- **After the gain setting, tt at 0 and -20 C failed in every bench** (the temperature sweep at
  1.2 V; 1.08 and 1.32 V, whose sets are solved at -20 C, converged). The gain setting's first
  starting guess left out every node that the gain input switches (g, gb, s, xl, xr); xl and xr
  are pA nodes between a sink and an off switch. Fix: only the inverter outputs g and gb are left
  out; s, xl and xr keep gain 100's levels, from which gain 50 solves at every corner too. -20 C
  converges again; 0 C at 1.2 V still does not (every bench of the sweep), a gap in the
  datasheet's temperature plot. 6 of the model's 200 mismatch samples at tt (24, 48, 114, 128,
  153, 172) fall back too (whole-amplifier deck); the ten that CI runs converge.

## Crossings (run once, outside CI; schematic; benches of each block)

Run with the design as it stands (pseudo-resistor 26.8 um, servo with its acquire paths):

| condition | core a0 | fbnet cfb_ff | out_dc / inn_dc | a0 | gain_err | f_hp | peak_pct | settle |
|---|---|---|---|---|---|---|---|---|
| slow MOS, worst passives, -20 C, 1.32 V | 91.0 dB | 21.68 fF | no operating point from the benches' guess | - | - | - | - | - |
| fast MOS, best passives, 85 C, 1.08 V | 86.4 dB | 17.86 fF | 0.4427 / 0.4404 V | 88.7 dB | 0.41 % | 5.81 Hz | 0.000 % | 4.97 us |
| slow MOS, best passives, 27 C, 1.2 V | 89.7 dB | 17.88 fF | 0.4406 / 0.4399 V | 92.1 dB | 0.28 % | 4.20 Hz | 0.000 % | 4.24 us |
| fast MOS, worst passives, 27 C, 1.2 V | 89.5 dB | 21.67 fF | 0.4405 / 0.4403 V | 91.8 dB | 0.29 % | 2.58 Hz | 0.001 % | 4.02 us |

Benches: core_a0 and fbnet_cfb alone; openloop, closedloop and step for the whole amplifier.
The first condition got ff_cold's starting guess (the set was chosen by vdd alone) and did not
converge; the 1.32 V set is now solved there, and the crossings of slow-cold at 1.32 V and
fast-hot at 1.08 V are project rows (cross_gain_err, cross_f_hp, and the core's a0_cross), run
by signoff at every sign-off. Before the pseudo-resistor was lengthened, the second condition
gave f_hp 8.47 Hz and the fourth peaked 1.37 % at 7.6 Hz; both are met now.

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
- **The cascode bench's copy had no operating point but at tt.** The copy (cfamp_open with its
  cascode gates on a second bias instance, the boosters' outputs open) started from the
  product's set renamed to it: transient-op fallback at ss_cold, ss_hot, ff_cold and ff_hot
  (signoff sim, cascode; tt converged), and at ss_cold still with the second bias's levels added
  by hand. Cause: its xn and xp sit at the left-hand cascodes' levels, not at vrn and vrp, its
  boosters run to their limits, and the servo's gate, which the fA node inn makes stiff, follows.
  Fix: tools/nodeset.py solves the copy itself (cfamp_fixed, the same staged solve) and writes
  benches/nodeset_fixed.inc; all five corners converge (7.6 s with -j 2).
- **wrdata under signoff**: ngspice runs in the run folder (spec/BENCH/CORNER), so a relative
  wrdata path lands there, beside run.log; doc/plots.py reads the curves from it.
- **ngspice idioms**: `$p1.tv` is not expanded (`{$p1}.tv` is); `.noise` saves nothing under a
  save list (`save all` first); a vector divided by `frequency` is complex (`real(frequency)`).

## Layout: core

layout/core.py draws core with the primitives of layout/devices.py: each block in its own guard
ring (islands), Metal1 strips from the diffusions to Metal2 tracks beside each row, Metal3
spines between islands. Sinks at the bottom (M3/M4, A B B A A B over B A A B B A, dummies on
separate active); cascodes M5 | M6 above them beside boost_n and its cap; the pair (A B B A,
well on tail), M9 and M10 (each in a well on its source, 1.8 um apart) beside boost_p and its
cap; tail and top mirror on top. inn leaves the pair to the left edge on Metal2 under a vss
Metal3 shield; out leaves at the top, on the far side. No ng changed; drawn drains at the row
ends differ from the kit's junction estimate. 61.6 x 53.2 um (3272 um2); a0 on the extracted
core 89.7 / 90.0 / 87.0 dB at tt / ss_cold / ff_hot (signoff run signoff/core.toml).

- **Via1 with its own 0.38 um pads on a 0.26 um gate bar reached the diffusion strips** (M1.b,
  first test of the primitives). Fix: cuts without pads where a bar or track encloses them.
- **First extraction: xnl shorted to vss.** The sinks' upper row was shifted by a fixed 0.6 um
  so that its strips pass the lower row's on the way to the shared tracks; the dummy segments
  at the row ends break the column pattern, and an upper vss strip fell on the lower row's
  first xnl strip. Fix: the shift is searched until no upper strip comes within 0.45 um of a
  lower strip of another net (2.45 um; both devices shift alike, the centroid holds).
- **Then two vss strips landed 0.02 um apart on the vss track** (M1.b, V1.b): the search let
  strips of one net be any distance apart. Fix: aligned, or 0.45 um apart.
- **TM1.a on boost_p's cap tab**: two overlapping TopMetal1 rectangles left a 1.0 um step under
  the 1.64 um minimum. Fix: one rectangle.
- **Cnt.f at every finger after a rewrite of mos()**: the second contact-to-gate space was
  dropped. Fix: restored; the primitives' test cells are rerun after each change.
- **Dummies of the top mirror at its own 2u instead of 1u: vdd shorted to d1p, and NW.b.** The
  wider tail island put the vdd spine on boost_p's d1p spine and its NWell 0.38 um from
  boost_p's (0.62 needed). Fix: boost_p is placed from the tail island's width, and draw()
  refuses two nets' spines or tracks that would touch, instead of leaving it to LVS.
- Magic puts each tap ring's diffusion on one device whose source and drain are on the ring's
  net (here the dummies: as up to 134 pm2, ps 0.6 mm). Harmless where that net is also the
  device's body, as it is for every such device in core.

## Layout: fbnet

layout/fbnet.py draws fbnet with layout/devices.py's rows, taps and ring; the MIM is its own
(one Vmim at the exit edge). XML over XMR, gates aligned, wells 2.0 um apart (vcm above, out
below); XRL and XRR mirrored above and below them, XSL and XSR in a PWell pocket to the right,
vnpr heads facing; one substrate ring; Cfb outside the ring to the left. No ng changed.
56.3 x 34.8 um (1959 um2) with the 26.8 um pseudo-resistor; cfb_ff 20.008 fF extracted at tt
(signoff run signoff/fbnet.toml). With the gain-50 parts (XCFB2 above Cfb, the lv switches left
of it, the second sinks and their switches in the pocket): 62.5 x 34.8 um (2176 um2), cfb_ff
20.020 fF; see "Gain setting".

- **The kit's deck misses two wide lines too close** (M1.e, Mn.e, Mn.f, TM2.bR). It measures
  metal against its own wide part with KLayout's two-layer separation, which reports nothing
  when both lines are wide: two 0.4 um Metal1 lines 0.20 um apart over 2 um pass it; a 0.2 um
  line beside a 0.4 um one is caught. Fix: layout/rules.py measures these rules edge to edge,
  and LU.b, on every drawn cell.
- **Via1 on in's 0.16 um Metal1 strip** (V1.c1, first DRC). Fix: each Via1 gets its own Metal1
  landing, 0.29 x 0.21 um, end caps along the strip.
- **LVS refused a 3.57 um MIM**: signoff compares a cmim's area, not w and l, within 1%
  (12.745 against 12.96 um2). The MIM can shrink to 12.83 um2, 19.82 fF of model value.
- **In-out wiring of 0.37 fF at the first cut** (Magic, parasitics "c"). Cause: Magic adds
  TopMetal-to-Metal5 fringe over the bottom plate's 0.6 um rim wherever TopMetal comes near,
  and the MIM layer does not shield TopMetal2 (the kit's full top plate alone: 0.14 fF; an exit
  on TopMetal2: 0.30 fF, on TopMetal1: 0.17 fF); in's stack also sat beside the out well, which
  Magic couples to metal as out. Fix: one Vmim at the exit edge, TopMetal1 of 1.64 um that
  covers Magic's contact region (Vmim grown by 0.36 um; an edge on it adds 0.05 fF), in's island
  6 um from the plate and 4 um above XML's row: 0.235 fF.
- **cfb_ff was 20.19 fF, not 20.0.** Outside the MIM: XMRS's in diffusion in the out well,
  0.136 fF (0.102 um2, the least a contacted 0.3 um drain has; the schematic has it too), and
  0.235 fF of wiring. LVS lets the MIM go only 0.2 fF under the schematic's 20.02 fF. Needs the schematic: XCFB at
  3.565u x 3.565u with CFB_W = CFB_L = 3.565 gave 19.998 fF extracted (by hand,
  build/h_fbnet/sim_alt). Fix: XCFB at 3.565u in both; 19.998 fF extracted at tt (signoff run
  signoff/fbnet.toml).
- **mid's balance MIMs drawn** (XCMV vcm-mid, XCMO out-mid; 1.15 um, the least MIM.f allows,
  2.17 fF). Each sits on one of mid's drains, the two mirrored about the gap's centre line as the
  rows are; the top plates reach XRL's and XRR's second source strips on TopMetal1. Extracted on
  mid, before / after (fF): out 0.0375 / 0.296, vcm 0.0375 / 0.296, gr 0.026 / 0.215, gl 0.026 /
  0.215, vss 0.198 / 0.502, vnpr 0.026 / 0.080. dc_shift 18.6 / 7.7 mV at ss_cold, 15.1 / 5.1 at
  tt (sine, core and fbnet extracted; 3.0 and 4.1 mV on the schematic). cfb_ff 20.008 fF: the
  in-out wiring is unchanged (0.235 fF), 0.010 fF more comes through mid.
- **The balance parts add 0.3 fF of mid to vss, whatever shields them.** Magic's fringe to the
  substrate hardly sees a shield: a 1.64 x 3 um TopMetal1 strip keeps 0.18 of its 0.34 fF to
  the substrate over a Metal5 plate 8 um wider on every side; a Metal4 shield under a Metal5
  plate, or a well under TopMetal1, does as little. At tt each 0.1 fF from mid to vss moves
  dc_shift by about 0.7 mV (netlist edits of the sine run); with none it is 1.3 mV. Larger MIMs
  would dilute it; routing mid into XRL's well costs more, since Magic puts metal over a gate on
  the substrate.
- **mid on the MIMs' top plates broke the closedloop bench.** The kit's cap_cmim has 55 mOhm in
  series with its top plate; on mid, a node held by fA, ngspice's gmin and source stepping fail,
  and figures.py refuses the transient fallback (closedloop's reference fbnet has no nodeset;
  fbnet_cfb fell back too). Fix: mid on the bottom plates, vcm and out on the top plates. The
  top-plate drawing had given 2.8 / 6.0 mV at tt / ss_cold (mid 0.88 fF to each side).
- **XML and XMR at 26.8u ran the sinks through the ring** (DRC Gat.f, Cnt.f, Cnt.j, CntB.* at
  x 32.6-36 um; LVS vss shorted to vnpr). Cause: the pocket started at XMR's row and the ring at
  the replicas' end, which held only while the rows were far shorter than the replicas; the
  balance caps' TopMetal1 ran only rightward, to a source strip that now lies left of mid, so
  their top plates floated. Fix: the pocket starts past both rows' wells, the ring clears the
  replicas' wells or the sinks, whichever reach further, each sink's drain joins its replica's
  bar wherever it lies, and each top plate goes to the source strip nearest mid. 56.3 x 34.8 um
  (1959 um2; the sinks stand 9 um past the replicas); cfb_ff 20.008 fF; on mid (fF): out 0.292,
  vcm 0.292, vss 0.522, gl and gr 0.204 (signoff run signoff/fbnet.toml).

## Layout: bias and pbias (and a servo that failed)

layout/column.py draws a block from its schematic: each device one row of fingers in its own
ring of ties (n ring and NWell on the bulk for PMOS), folded into rows of at most 40 um or the
longest gate; each terminal on a Metal2 stub up to a Metal3 line of its net above the ring, the
lines to a channel of Metal4 trunks, one a net. bias 5667 um2, pbias 9657 um2 (XMP1's 100 um
gate sets its width), both DRC and LVS clean (signoff run signoff/bias.toml, signoff/pbias.toml:
bias_ref's inb 193-204 nA, pbias_ref's sink unit 3.01-3.05 pA at tt, ss_cold, ff_hot, extracted).
Drawn and extracted, they moved nothing at tt (signoff sim of closedloop and sine, core, fbnet,
bias and pbias extracted): gain error 0.271 %, sine 0.229 %, dc_shift 7.0 mV, f_hp 3.37 Hz.

- **The servo drawn the same way failed the closed loop** (44758 um2 with its three MIMs
  beside the rows, DRC and LVS clean). Extracted, at tt: gain error 0.27 -> 0.66 %, dc_shift
  7.0 -> 23.4 mV (row 15), f_hp 3.37 -> 3.86 Hz; A0 unchanged (92.05 dB). Causes seen in the
  1 kHz run: R_int's mid swings at 0.19 of out instead of 0.50 (lines give it 1.5 fF to vcm and
  1.3 fF to vx against 0.65 fF to out), so the pseudo-resistor rectifies, as fbnet's did before
  its balance MIMs; vx and vg carry 300x and 180x more of out (vg at 6e-4 of out) through z's
  and out's lines beside vx. The loss of gain at 1 kHz is not yet explained by these couplings
  alone. Fix not made: a servo layout needs mid balanced, vx and inn shielded from out and z,
  and routes by hand; the servo stays simulated from its schematic (signoff/pending).
- **Two columns beside one channel: Via3 0.2 um apart** (V3.b): lines of both columns fell on
  one trunk at nearly the same height. Fix: one column (bias 4016 -> 5667 um2).
- **Folded rows of 0.3 um fingers** (pbias, M1.d, M1.b, pSD.b): a finger's Metal1 is under
  0.09 um2, the Via1 landing reached the gate head below, and pSD of the rows left 0.2 um gaps.
  Fix: the landing runs up the strip, away from the head; one pSD and ThickGateOx over the
  folded rows.
## Model (model/cfamp.py, the command bench model/bench.py)

Since revision two the model has no servo and no gate current: the high-pass is first order,
G/(Cfb + C_oi), and the only current noise is the pseudo-resistor's 4kTG. Cp is measured: the
core's input capacitance with the hv pair and its divider-fed well plus fbnet's junctions on in
and the 8 fF wire, 378-400 fF over the five corners with the core's schematic, 299-309 fF with
the core extracted (the sign-off run); the noise gain (Cin + Cfb + Cp)/Cin is 1.15-1.23. C_oi, the core's own out-to-inn capacitance (0.04-0.07 fF), is measured by the core
deck and added to Cfb. A fourth deck, hold, solves the amplifier with inn and out held at vcm
before the amp deck solves it free. Results (the sign-off run, core, fbnet, bias and pbias
extracted): model against transistors 0.0016-0.0035 pp over the five corners; model_a0
91.3-97.1 dB; model_mc at most 0.034 pp over 10 samples; 200 samples at tt (make datasheet
PARTS=model, build/datasheet/model): all 200 with figures, none fell back, worst 0.144 pp. The rest of this section
describes the first revision's model and its figures.

The model predicts the closed-loop gain, its error at 1 kHz, 1 % settling and input-referred
noise from parameters that the bench takes from block runs at the same corner and sample (three
decks under model/decks/, run by ngspice in the bench's folder, each on the kit header and the
listed cells that signoff supplies, with the top taken from ip/cfamp.spice):

- amp: the whole amplifier from benches/nodeset.inc: its operating point (the levels at which
  the block runs are biased), the servo's sink current and gm, the closed-loop gain at 1 kHz on
  transistors, and the MIM values of its own Cin and Cfb.
- caps: Cin and Cfb as transcapacitances of reference instances at those levels, as the
  closedloop bench takes them; fbnet's conductance at 0.1 Hz (its high-pass), and what fbnet
  and the servo hang on inn and on out.
- core: core and bias, inp at vcm_dc, inn held at inn_dc through an inductor and 1 F, out at
  out_dc: A(f) = out / (inp - inn) from 1 Hz to 100 MHz, the input-referred noise density from
  10 Hz to 10 MHz, the gate current into inn (a 0 V source), and the core's input capacitance
  with out held at AC ground. Its load is the bench's 1 pF, the 10 fF wire on out, and what
  fbnet (Cfb with in held, the mid caps, the replica diode) and the servo hang on out: 1.044 pF
  at tt.

Cp is the core's input capacitance plus the servo's sink, fbnet's junctions on in and the 8 fF
wire on inn: 34.7 fF at tt. A(f) is used as tabulated, complex: at 1 kHz the loop is past its
dominant pole (468 Hz at tt), and 1/T is mostly imaginary there. The settling time is the
one-pole ln(100)/(2 pi fc) with fc = beta GBW, made a two-pole response where the phase margin
is under 90 deg, plus slewing at I_tail/C_L where the step asks for more (at no corner: the
input step is 2 mV). The noise adds the shot noise 2qI of the gate current and of the servo's
sink, and the pseudo-resistor's 4kTG, through the feedback admittance. Not in it: the noise of
pbias, the servo's integrator and the bias lines outside the core deck.

Results (row tt: `signoff sim signoff/cfamp.toml model --corner tt`; all rows:
`signoff sim signoff/cfamp.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, the same
figures at tt; core and fbnet extracted, the rest schematic; model figures but the column
marked transistors, the whole amplifier's gain error as the closedloop bench defines it):

| corner | A0 | gain_err model | gain_err transistors | diff | fc | PM | settle | noise | Cp | I_inn |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 92.06 dB | 0.258 % | 0.271 % | 0.014 pp | 183 kHz | 89.8 deg | 4.00 us | 59.8 uV | 34.7 fF | 3.51 pA |
| ss_cold | 92.25 dB | 0.253 % | 0.264 % | 0.011 pp | 192 kHz | 89.8 deg | 3.82 us | 48.4 uV | 34.7 fF | 1.30 pA |
| ss_hot | 88.84 dB | 0.372 % | 0.393 % | 0.020 pp | 153 kHz | 89.9 deg | 4.79 us | 57.9 uV | 33.8 fF | 1.52 pA |
| ff_cold | 92.99 dB | 0.233 % | 0.245 % | 0.012 pp | 215 kHz | 89.7 deg | 3.39 us | 68.7 uV | 35.9 fF | 6.79 pA |
| ff_hot | 89.83 dB | 0.334 % | 0.368 % | 0.034 pp | 169 kHz | 89.8 deg | 4.34 us | 83.8 uV | 34.8 fF | 10.1 pA |

In the same run, ten mismatch samples at each corner: the model row's figure at most 0.048 pp
(ff_hot); A0 87.9 dB at least. Over 200 samples at tt (`make model-mc`, the same netlists):
at most 0.145 pp (sample 114), mean 0.021 pp; every run gave its figures; A0 88.5-93.2 dB;
gain error 0.001-1.27 % (model) against 0.005-1.29 % (transistors). The spread left is that of
the block runs' own draws, as far as these runs show: the core deck's core is a draw of its own,
not the amplifier's, and its A0 spreads 0.69 dB rms, some 8 % of a 0.27 % loop error. The
noise bench gives 62.6, 49.0, 58.5, 79.1 and 95.3 uV at the five corners (README): the model
reads 1-12 % low, most at the fast corners. Over the supply
and temperature at tt (`make model-sweep`: 1.08-1.32 V, -20 to 85 C) the difference stays
within 0.025 pp.

With the gain setting and bias and pbias drawn (the datasheet's corner run, build/datasheet/
corners; core, fbnet, bias and pbias extracted) the row's figure is 0.011-0.034 pp over the five
corners, Cp 53.6-57.3 fF (the gain-50 unit hangs on inn at gain 100); 200 samples at tt: at most
0.185 pp over the 194 that gave figures (doc/datasheet.md, "The model").

- **The core deck's A0 read 2.3 dB low with the core_a0 bench's DC loop**: 89.7 against
  92.1 dB at tt. Cause: the 1 Gohm from out to the AC-grounded inn loads the output, whose own
  resistance is about 0.3 Gohm; the gate current through it also moved out by 3.5 mV. Fix: the
  DC loop through an inductor (1e12 H against 1 F, resonance 1.6e-7 Hz) and a DC source that
  puts out at the amplifier's out_dc.
- **The servo instance had no operating point of its own**: Newton, gmin and source stepping
  failed from the amplifier's levels, and the transient op left its replica gates 0.19 V off.
  Cause: the integrator's DC gain; with out and vcm held, its input vx and gate vg have no level
  but the one the whole loop gave them. Fix: vg and vx held at the amplifier's levels (both are
  AC ground at 1 kHz in the amplifier too).
- **The caps deck fell back to a transient op at ss_cold and ff_cold** while it held the core
  beside the servo. Cause: the core, with no starting guess, needed gmin stepping, which the
  servo's fA nodes defeat. Fix: the core's input capacitance is measured in the core deck
  (out held at AC ground by a capacitor altered to 1 F), and caps holds cin, fbnet and the servo.
- **model_mc missed at 2 of 10 samples (0.47 pp)** while the model took Cin and Cfb from the
  reference instances. Cause: those instances draw their own MIM mismatch, which moves the
  transistors' figure by 0.25 pp rms (the closedloop bench's sqrt(2) pessimism) and which the
  model cannot see. Fix: the model's circuit takes the amplifier's own Cin and Cfb (the
  references' transcapacitances moved by the difference of the MIM element values), and its
  gain error is taken against the references, as the transistors' is: 0.026 pp at most over the
  ten samples at tt.
- **Hazard: under the boost_n-swap fault the whole amplifier still reads 0.24 % gain error.**
  The starting guess puts the swapped booster at its balance, an unstable equilibrium that is
  still a DC solution; the core deck finds the latched state, and the model's A0 falls to
  53.2-59.1 dB over the five corners, which row model_a0 catches at each (the patch applied to a
  copy, the layout drawn again, `signoff sim ... model` at the five corners; signoff's faults
  check itself was not run here).
## Gain setting (gain 50)

The gain input, high, puts a second Cfb unit beside the first: gain -Cin/(2 Cfb) = -50. Low,
the default (a pull-down in ctl as on reset and acquire), keeps gain 100. Figures: signoff sim
of each bench, core and fbnet extracted, the rest schematic, unless a line says otherwise.

- **The second unit, XCFB2,** runs from in to a node s, its top plate on in like Cfb's. Two lv
  NMOS switches tie s to out (gate g, gain 50) or to vcm (gate gb, gain 100), so no switch
  sits on in; their leakage and gate current go to out or vcm, which are driven. At 1.08 V an
  hv switch cannot pass s: an hv NMOS 1u/0.45u with its gate at vdd and s at 0.54 V measured
  1.6 Gohm at ss_cold (scratch deck, one device, not kept); the lv NMOS 0.3u/0.5u, whose L of
  0.5 um lowers Vt, 47 kohm (1u: 14 k), a pole with the unit near 170 MHz. XCFB2 is drawn at
  3.58 um (Cfb 3.565) for 20.0 fF with its strip and the switch: fbnet's in-out capacitance at
  gain 50 is 40.000 fF at tt (fbnet_cfb, cfb50_ff, extracted), at gain 100 20.020 fF (20.008
  before; XCFB2's strip passes 5 um from Cfb).
- **The pseudo-resistor's conductance doubles with Cfb.** Each replica gets a second sink unit
  (XSL2, XSR2, gates on vnpr) whose source switch (XGL, XGR, on g) closes at gain 50: twice the
  replica current, twice the conductance where the pseudo-resistor follows its bias. A second
  pseudo-resistor across XCFB2 was weighed and left: its in-side device would sit on in, and at
  gain 100, with s on vcm, its out-side gate would follow out while its source stays at vcm, a
  swing-modulated conductance on its middle node, which rectifies into in at the hot corners
  (see the mid balance under "The servo"); with its own replicas it would double fbnet's area.
  The switches are a full unit long, 0.3u/10u: at gain 100 each stack passes only its switch's
  off current into gl or gr, a fully-off unit's.
- Results at gain 50 (closedloop, `at = {gsel = 1}`, five corners):

  | corner | gain_err % | f_hp Hz | peak_pct % | Cfb fF | f_hp at gain 100 |
  |---|---|---|---|---|---|
  | tt | 0.139 | 3.64 | 0.113 | 40.00 | 3.37 |
  | ss_cold | 0.135 | 4.57 | 0.097 | 43.83 | 5.07 |
  | ss_hot | 0.199 | 2.44 | 0.000 | 43.86 | 2.81 |
  | ff_cold | 0.133 | 5.63 | 0.158 | 36.15 | 5.01 |
  | ff_hot | 0.210 | 3.71 | 0.065 | 36.17 | 5.90 |

  The conductance rises 1.26 to 2.25 times, not 2 (f_hp at gain 50 over that at gain 100,
  times 2): at ff_hot the pseudo-resistor's floor at Vsg ~ 0 (see "f_hp at ff_hot" under "The
  servo") does not follow the bias, and the servo's second-order high-pass moves the -3 dB point
  as well. The least corner is ss_hot, 2.44 Hz against the band's 2 Hz.
- **Gain 100's figures** (closedloop, five corners, before / after the gain setting, both
  extracted, no mismatch): gain_err 0.2715 / 0.2739 % at tt, 0.3928 / 0.3963 % at ss_hot, and
  +0.002 to +0.0035 pp at every corner; f_hp 3.373 / 3.371 Hz at tt, 2.802 / 2.811 at ss_hot,
  5.850 / 5.902 at ff_hot; peak_pct 0.382 / 0.382 % at ff_cold. The gain error is the unit at
  vcm: 20 fF more from inn to ground in about 2.1 pF (Cin, Cfb, the pair's Cgg and wiring)
  lowers the feedback factor by 1 %, and the loop's share of the error by as much, 0.27 to
  0.273 % at tt. The off current of the second sinks' switches raises f_hp at ff_hot by 0.9 %.
  gain_err_mc now reads 0.67 % at most at tt (20 samples; 1.33 % before): the added devices
  take mismatch draws, so every sample is a different one.
- The main loop at gain 50 (loop bench, gsel 1; no row): crossover 296-420 kHz, twice gain
  100's 151-214 kHz, and 91.3-92.2 deg of phase margin (gain 100: 90.8-91.2 deg); the s
  switch's pole with XCFB2 lies near 170 MHz.
- Reset clears both units: at gain 50 s is on out, so the reset device across in and out
  shorts XCFB2 too; at gain 100 s is on vcm and reset holds in at vcm, as it does Cin. Reasoned
  from the circuit: the powerup and overload benches run at gain 100 only.
- Sine and step at tt (gsel 0 / 1): 1 kHz gain 99.647 / 49.986 (0.35 / 0.03 % against 100 / 50),
  dc_shift 1.6 / 6.5 mV, 1 % settling 4.20 / 2.19 us (the feedback factor doubles). Before the
  gain setting: 99.772 (0.23 %), dc_shift 7.7 mV, 4.15 us. Sine at gain 50 over the five
  corners: 0.03-0.35 % against 50 (ff_hot), dc_shift 6.5-8.2 mV (ff_hot); no row.
- Sine and step at gain 100 over the five corners, before / after (extracted): main 0.074 /
  0.142 % at ss_cold to 0.716 / 0.783 % at ff_hot (0.228 / 0.353 at tt); dc_shift 6.1-7.7 /
  1.6-8.3 mV (ss_hot); settling 3.47-5.60 / 3.51-5.66 us (ss_hot), 0.04-0.06 us longer at
  every corner, the feedback factor's 1 %.
- Powerup and overload at gain 100, before / after (five corners, extracted): t_ready of the
  power-up 58.8 / 46.6 ms at tt, 274.1 / 268.6 at ss_cold, 181.3 / 181.7 at ss_hot, 188.7 /
  190.4 at ff_cold, 29.4 / 29.6 at ff_hot; its final error 4.7 / 3.4, 46.0 / 43.2, 260.9 /
  260.9, 0.30 / 0.63, 0.09 / 0.74 mV; the overload's t_ready 62.0 / 48.5, 44.6 / 40.1, 83.3 /
  80.6, 46.4 / 46.1, 17.2 / 17.4 ms, its final error 4.8 / 1.6, 3.0 / 0.5, 12.4 / 12.3, 0.17 /
  0.41, 0.92 / 1.10 mV. The rows missed before are missed still, by as much. The power-up at
  ff_cold took 188.7 ms before this change too, not the 38 ms that "Reset and acquisition"
  gives.
- **main_tt rose from 0.23 to 0.35 % at tt.** 0.06 pp is the larger extracted Cfb (20.019
  against 20.007 fF) and 0.06 pp a gap between the sine's gain and closedloop's (99.647 against
  99.710), which was nil before. Part of it is XCFB2's top plate, with the kit's 55 mOhm in
  series, on inn (see "The kit's cap_cmim on inn drifts in a transient"): on the schematic the
  sine reads 100.87 with it, 100.90 with its plates turned and 100.91 before. The plates stay:
  XCFB2's Metal5 plate on in would lie 1 um from Cfb's plate on out. Open, and small against
  the 2 % row.

- **With gain 100's starting guess, gain 50 lost its operating point** at every corner (the
  closedloop runs fell back to a transient one; extracted). Cause: tools/nodeset.py solves at
  gain 100 and wrote g at 0 V, gb at vdd and the stacks' sources xl and xr at gl and gr, levels
  the other setting contradicts. Fix: the nodes that the gain input sets (g, gb, s, xl, xr) are
  left out of the sets (BY_GAIN); closedloop at both settings and sine at gain 50 then
  converge at the five corners.
- **DRC M1.d on the new sink rows**: a via landing on a 0.3 um strip, 0.08 um2 with the strip,
  under the 0.09 um2 minimum. Fix: those strips run 0.25 um past the active, away from the gates.
- Layout: XSL2 over XSL and XSR2 under XSR, each with its switch beyond it, right of the
  replicas' wells (gates away from the sinks, drains on the replicas' bars); vnpr on Metal2 from
  bar to bar, g on Metal3 over the top to the lv switch row left of Cfb's out strip; s and out
  reach the plates on Metal5 tabs, vcm on Metal2 to XRL's tie. XCFB2 sits above Cfb, its strip
  across and down to in's island. 62.5 x 34.8 um (2176 um2, from 1959); DRC clean (the kit's
  deck), LVS matched, layout/rules.py clean (signoff run signoff/fbnet.toml).

## Sizing and benches (moved from the netlists' comments)

The reasons behind the sizes and the benches' methods, condensed from the comments that the
netlists and decks carried before they were cut to labels. Sources of the figures: "op" is the
operating point of the whole cfamp on the schematic with reset and acquire held low, at tt unless
a corner is named, made for this section with the op report's deck (tools/opreport.py itself
still instantiates cfamp without its reset and acquire pins, so the deck was run with the two pins
added); "gm/ID tables" are tools/gmid.py at tt, 27 C; "bench runs" are the decks run by ngspice
on the schematic under the kit header of tools/corners.py, also made for this section (signoff
sim, which simulates core and fbnet extracted, gives somewhat different figures).

**ota**

- Rows it serves: a0 (>= 80 dB, 84 dB aimed at), pm (>= 60 deg with a feedback factor of about
  1/107), settle (< 8 us), noise (<= 40 uV) and swing (+-100 mV about 0.44 V). It draws 25.6 uA
  from vdd: the tail's 15.7 uA and two cascode rows of 4.9 uA (op).
- Pins: inp is M1's gate (drain on the mirror side), inn is M2's (drain on the output side, xn);
  gn and gp drive the output-side cascodes M6 and M10 from boost_n and boost_p, which hold xn at
  vrn and xp at vrp.
- Tail M0: 16 bias PMOS units (4.4u/1u at 1 uA; gm/ID 19.1, Vdsat 124 mV, op), in weak to
  moderate inversion for headroom when cold, where Vsd,tail = vdd - vcm - Vsg,in is least: 44 mV
  of saturation margin at ss_cold (op).
- Input pair M1, M2: 7.9 uA each, gm/ID 16.9, gm 133 uS, Vsg 0.43 V, 34 fF of Cgg on inn (op).
  Its size is set by noise, and the noise by M2's gate tunnelling: the overlap and channel
  currents put shot noise 2q|Ig| into inn, which integrated on Cin from 10 Hz is about 14 uV rms
  input-referred per sqrt(pA) (sqrt(2q x 1 pA) / (2 pi Cin sqrt(10 Hz))). M2's gate current is
  4.2 pA at tt (0.35 pA per um of width) and 12.7 pA net at ff_hot (op). Flicker noise falls as
  1/(W L), the gate current grows with W and, through its channel part, with L. 12u/0.5u (6 um2)
  gave the least worst-corner noise of the sizes tried: 84 uV at ff_hot, against 93 uV for
  24u/0.5u, 85 uV for 8u/0.5u and 86 uV for 12u/0.3u (core alone, scratch decks, not kept; see
  "Noise" above), and it halves the gate current into inn against 24u/0.5u.
- Folding sinks M3, M4: 12.8 uA each (the pair's 7.9 plus a cascode row's 4.9), 12 bias NMOS
  units (1.1u/8u at 1 uA; gm/ID 8.7, Vdsat 213 mV, Vgs 0.42 V, op). Vgs - Vdsat, about 0.2 V,
  leaves a window for vrn in which both the sink and the bias replica cascode (Vds = vbn - vrn)
  were meant to keep 30 mV of margin; the sinks keep 37-39 mV at tt and 23-33 mV at ss_cold
  (op). L = 8u for gds (gm/gds 31, op) and for flicker noise (105 um2 of gate).
- NMOS cascodes M5, M6: 4.9 uA, gm/ID 23, Vdsat 118 mV, ID/W 0.2 uA/um at L = 2u; M6's gm/gds is
  25 at Vds 0.19 V (op), against 21 at L = 1u in the first cut (see "The core" above). The long L
  also lowers Vt (Vgs 0.26 V with body, op), which leaves boost_n's input Vsg,b - Vgs,nc >=
  Vdsat + 30 mV. M5 runs at the density of the bias replica XMRC (6u/2u at 1 uA), so that
  xnl, vrn and xn lie close and M3, M4 see the same Vds. M6 keeps 72 mV of margin at tt but only
  10 mV at ss_hot and 16 mV at ff_hot (op).
- PMOS cascodes M9, M10: 4.9 uA, gm/ID 23 at L = 1u (ID/W 0.1 uA/um), Vsg 0.36 V in their own
  wells (op): a small Vsg leaves boost_p (NMOS input) Vgs,b - Vsg,pc >= Vdsat + 30 mV. M10's
  gm/gds is 325 (op).
- Top mirror M7, M8: wide swing (gates on d9, below the cascode), gm/ID 10.3 at L = 2u (ID/W
  0.6 uA/um), Vdsat 180 mV; xp = vrp, about vdd - 0.25 V (xp 0.954 V, op). The long L is for gds
  and flicker noise.

**boost_n**

- Holds xn at vrn and drives M6's gate (gn_b, joined to gn at the top): PMOS input pair, NMOS
  mirror load, PMOS tail of one bias unit on vbp, 1 uA. Rows: a0 (it multiplies the output
  resistance looking down), pm_boost_n (>= 60 deg), and a loop crossover of 3-6 MHz aimed at.
- Pair at L = 4u: at gm/ID 13 it has the Vsg of L = 2u and 1.5 times its gm/gds (151 against
  100, gm/ID tables at |Vds| 0.27 V); M2's gds sets the booster's gain (gm/gds 149 at Vsd 0.27 V,
  op). Well on vdd, not on t: the body effect lifts Vsg,b to 0.53 V, so that Vsg,b - Vgs,nc >=
  Vdsat + 30 mV keeps M2 saturated with gn near 0.5 V (116 mV of margin at tt, 84 mV at ss_hot,
  op).
- Mirror load at L = 8u: gm/ID 7.8, V_A 7.7 V at Vds 0.5 V (op); about 3 um2 of gate each keeps
  the mirror pole, gm3 over the two gates' 50 fF, near 12 MHz (op), above the crossover.
- XC1 sets the crossover, the booster's gm over (Cc + Cgs of M6): 3.95 MHz with 74 deg of phase
  margin at tt, 3.1-4.8 MHz over the five corners (boostloop, bench runs).

**boost_p**

- Holds xp at vrp and drives M10's gate (gp_b): NMOS input pair, PMOS mirror load, NMOS tail on
  vbn, 1.5 uA. Rows: a0, pm_boost_p, and the same 3-6 MHz crossover: 4.17 MHz with 91 deg at tt,
  3.1-5.7 MHz over the five corners (boostloop, bench runs).
- Tail at L = 2u: a higher Vt than the 8u sinks and so a lower Vdsat (195 mV against 213 mV),
  because its drain sits at xp - Vgs,b: 0.41 V at tt, 0.24 V at ss_hot, where it keeps 17 mV of
  margin (op).
- Pair at minimum L for the highest Vt (reverse short-channel effect) and minimum W for current
  density: Vgs,b is 0.54 V with body (op), so that Vgs,b - Vsg,pc >= Vdsat + 30 mV keeps M2
  saturated (45 mV of margin at tt, 35 mV at ff_hot, op) with gp near 0.6 V. Its gm/gds is only
  13 (op), some 20 dB of boost, which is enough because the PMOS side (M10's gm/gds 325) does not
  limit the output resistance.
- Mirror load: gm/ID 10.5 at L = 2u (ID/W 0.7 uA/um), gm/gds 200-250 (op). The compensation
  capacitor goes to vdd because M10's gate follows vdd.

**bias**

- Built from iref, 2 uA into an NMOS diode of two units (2.3u/8u at 1 uA, gm/ID 12.1, op). Every
  device is saturated, with no triode level shifters: vcn and vcp are single strong-inversion
  diodes whose Vgs equals the cascode's Vgs plus the replica node's voltage (the fix of "Bias
  used triode devices" under "The core" above). The NMOS mirrors from iref into the vbp, vcp and
  vrp branches are 2.1u wide, not the unit's 2.3u; they carry 0.96-0.99 uA (op).
- vbp: the bias PMOS unit (4.4u/1u at 1 uA, gm/ID 19, Vdsat 124 mV) as a diode; the OTA's tail is
  16 of these units, boost_n's tail one.
- vbn, vrn: a replica of the OTA's sink and NMOS cascode at their densities (sink unit 1.1u/8u at
  1 uA; cascode 6u/2u at 1 uA, about M5's 24u/2u at 4.9 uA); vbn on the cascode's drain (wide
  swing), vrn its source, a replica of xn (vrn 0.251 V, xn 0.250 V, op). XMRC's Vds = vbn - vrn is
  0.165 V against a Vdsat of 0.117 V (weak inversion, gm/ID 24). The window closes hot: 9 mV of
  margin at ss_hot and triode at ff_hot (-53 mV), but only in the replica: at ff_hot the OTA's
  sinks keep 39-57 mV (op).
- vcn: NMOS diode in strong inversion (gm/ID 6.6), Vgs = Vgs,rc + vrn = 0.50 V (op); its width
  sets vrn. vcp: PMOS diode in strong inversion (gm/ID 7.2), Vsg = Vsg,pc + (vdd - vrp) = 0.60 V
  (op).
- vrp: a quarter-size replica of the OTA's top mirror and PMOS cascode (2u/2u and 12u/1u against
  8u/2u and 48u/1u) at about 1 uA against 4.9 uA, its top gate on the cascode's drain as in the
  OTA: vrp 0.947 V against xp 0.954 V (op). Its cascode XMPC reaches triode at ff_hot (-5 mV, op).
- inb: 200 nA for pbias from five units in series (198 nA, op). The single 0.46u/8u device that
  the stack replaced gave 164-237 nA over the five corners, against 195-202 nA for the stack (bias
  alone, inb held at 0.56 V, schematic, made for this section); the spread of 2.8x once quoted for
  it has no recorded run.

**core**

- ota and both boosters. gn_b/gn and gp_b/gp are separate ports, joined at the top (cfamp), so
  that the boostloop bench can break each booster loop between them.

**cin**

- Cin = 2 pF as 100 separate cap_cmim units of 20 fF (3.6u x 3.6u: 1.5 fF/um2 and 40 aF/um of
  perimeter at typical), each its own mismatch draw; with Cfb it sets the gain -Cin/Cfb = -100.
  The top plates (PLUS, with the kit's 55 mohm series resistor) are on the driven vin, the
  bottom plates on inn: see "The kit's cap_cmim on inn drifts in a transient" under "The node
  inn". The units are no longer Cfb's drawn size: fbnet's XCFB is 3.565u x 3.565u, sized for
  20.0 fF with its wiring and reset junction once extracted (see "Layout: fbnet"); on the
  schematic fbnet's in-out capacitance is 19.77 fF at tt (fbnet cfb, bench runs). The header
  lines of cin come from tools/gen_cin.py.

**ctl**

- The pull-downs (lv NMOS 0.15u/10u, gate on vdd) draw 2.3 uA from a pin driven high at tt and
  1.3-3.8 uA over the five corners (ctl alone, both pins at vdd, schematic, made for this
  section); the comment had given ~0.5 uA. In run both pins are low and draw nothing. The gain
  pin has the same pull-down; its inverter gives gb and a second one g, so that fbnet's switch
  gates see an inverter, not the pin's source and pull-down.

**openloop bench**

- Rows a0 (>= 80 dB), a0_mc, a0_stretch. The whole amplifier in its gain-100 loop: inp is the
  vcm pin and inn the OTA's inverting input, so out over the OTA's own input difference is its
  open-loop gain with its real load (fbnet, servo, 1 pF), whatever closes the loop. 1 Hz lies
  far below the dominant pole, near 0.5 kHz (the loop's 184 kHz crossover times about 107, over
  A0 92.0 dB; loop and openloop, bench runs), so the figure is the DC gain at the output's own
  DC level.

**swing bench**

- Row swing (>= 60 dB, judged at ss_cold): the least open-loop gain at out_dc and with the
  core's output 100 mV above and below it. cfamp_open brings out the core's output oa; a DC
  source between out and oa shifts oa alone, so that the servo keeps out, fbnet and inn where
  they are. This replaced the current-source method described under "Benches" above. At tt:
  92.0 dB at out_dc, 92.7 dB 100 mV above, 82.9 dB 100 mV below (bench runs).

**closedloop bench**

- Rows gain_err (<= 2 %), gain_err_mc, f_hp (<= 10 Hz), f_hp_vcm, f_hp_band and peak_pct. AC
  from 1e-4 Hz, below the slowest pseudo-resistor corner, to 10 MHz; gain = |out / vin| at the
  vin pin. The reference Cin / Cfb is the transcapacitance Im(Y)/(2 pi f) at 1 kHz of a separate
  cin and a separate fbnet, each biased at the amplifier's operating point, so that Cfb holds
  fbnet's whole in-out capacitance with the pseudo-resistor's bridge. Under mismatch these
  instances draw their own capacitor mismatch, so gain_err_mc is pessimistic by about sqrt(2).
- f_hp is the lowest frequency where the gain rises through its 1 kHz value over sqrt(2); it is
  measured under its own name and used by no other line, so that a corner whose f_hp lies below
  the sweep fails that measure alone and figures.py still prints the rest. vcm is a parameter so
  that row f_hp_vcm can move it 20 mV either way: the pseudo-resistor's replicas must follow vcm.
  peak_pct is the largest gain from 1 Hz to 1 kHz over the 1 kHz gain, for the second-order
  high-pass of fbnet and the servo.
- gsel (0 or 1) drives the gain pin ({gsel*vdd} through 10 k) and sets the reference fbnet
  alike, so that Cfb is the whole in-out capacitance at that setting: rows gain_err_g50,
  f_hp_g50 and peak_pct_g50 run at gsel = 1, every other row at gsel = 0.
- The reference cin's comment still said "bottom plate driven" after Cin's plates were turned;
  the deck drives the top plate (PLUS) and holds the bottom plate at inn_dc.

**sine bench**

- Rows main_tt, main (<= 2 %) and dc_shift (<= 15 mV). 1 mV at 1 kHz in, 200 mV p-p out; the
  gain is the 1 kHz component of out over that of vin, each from its Fourier integrals over four
  whole periods (1 ms to 5 ms, after the loop has settled): what is left of the high-pass's start
  transient is nearly constant over a period, and a constant has no 1 kHz component over whole
  periods. figures.py compares the gain with the designed 100, or 50 at gsel = 1, where the
  input is 2 mV; the deck prints gsel (.csparam) and figures.py refuses any other setting and an
  input that does not give 200 mV p-p at the designed gain. The step bench's input steps double
  at gsel = 1 likewise.
- dc_shift: a pseudo-resistor that rectifies the swing moves the output's DC level over tens of
  ms, which 5 ms cannot show; the same sine runs for 200 ms and the deck prints the mean of out
  over 50-60 ms and 190-200 ms against out_dc.

**step bench**

- Row settle (<= 8 us). vin is a PWL that starts at its midpoint (0.44 V), so that the operating
  point is the amplifier's own and both edges are full; it steps +1 mV at 2 us (out to DC -
  100 mV), -2 mV at 20 us (to DC + 100 mV) and +2 mV at 40 us (back to DC - 100 mV), 10 ns edges
  through 10 k. Each edge settles to the mean of the last 4 us of its plateau; the settling time
  is the last time |out - plateau| falls through 1 % of the step, less the edge's start.
  figures.py prints the worse edge and refuses plateaus that are not DC -+ 100 mV.

**noise bench**

- Rows noise (<= 40 uV) and noise_stretch (20 uV). .noise at out from 10 Hz to 10 MHz; the bench
  resistors are noiseless (noisy=0) and the sources ideal, so every noise source is the IP's. The
  mid-band gain is |out / vin| at 1 kHz, and figures.py prints vn_in_uv = vn_out_uv / gain_mid.
  The deck uses the Sparse 1.3 solver because KLU breaks .noise.

**loop bench**

- Row pm (>= 60 deg). cfamp_open brings out the core's output (oa) apart from the rest of the net
  out (fbnet, servo, wire load, 1 pF), which cfamp joins; the probe vt (0 V) joins them here.
  Tian / Middlebrook double injection in two AC runs: vt = 1 V AC gives Tv = -v(oa) / v(out);
  1 A AC into oa gives i_x = -i(vt), i_y = i_x - 1 and Ti = -i_y / i_x; then
  T = (Tv Ti - 1) / (Tv + Ti + 2), exact for the loop through this node with both sides'
  impedances. The deck prints the crossover (|T| falls through 1) and T's continuous phase at
  10 Hz and at the crossover; figures.py refuses a loop whose low-frequency T is not positive
  and prints pm = 180 deg plus the phase at the crossover, taken from its low-frequency value.
  gsel drives the gain pin as in closedloop; row pm runs at gsel = 0.

**boostloop bench**

- Rows pm_boost_n and pm_boost_p (>= 60 deg); the crossovers are printed against the 3-6 MHz
  aim. Probes join each booster's output (gn_b, gp_b) to the cascode gate it drives (gn, gp),
  which cfamp joins, so the loops are measured on the core as listed; double injection at each
  break as in the loop bench, the other booster loop closed through its own probe. The main loop
  stays closed: its crossover (184 kHz at tt, bench runs) lies well below 3 MHz, and a booster
  loop read with out floating is wrong (see "The core" above).

**supply bench**

- Row idd (<= 45 uA at tt): the mean of i(vdd) over 10 us of transient after the operating
  point. iref comes from its own source, so it is not counted. The deck also prints the vcm
  pin's current out of the IP (ivcm_pa, no row).

**cascode bench**

- Row boost_buys_db (project, >= 20 dB): what the regulated cascodes buy. One run holds the
  product and a bench copy of the same circuit whose output cascodes' gates (gn, gp) sit on the
  vcn and vcp of a second bias instance, fed by its own iref: the bias that the left-hand
  cascodes M5 and M9 use. The boosters' outputs are left open in the copy; no switch is in the
  product. Each amplifier has its own sources and its own reference cin and fbnet at its own
  bias, and the figures are those of the openloop and closedloop benches: A0 as out/(vcm - inn)
  at 1 Hz, gain error at 1 kHz against Cin/Cfb. figures.py holds the copy to the same virtual
  ground and output windows as the product. Five corners (signoff sim, core and fbnet
  extracted): A0 88.8-93.0 dB boosted, 55.7-59.3 dB fixed, 33.1-34.3 dB bought; gain error
  0.24-0.39 % boosted, 10.6-15.1 % fixed.

**core a0 bench**

- Row a0 of the core's own configuration: the core and bias alone, open-loop gain at 1 Hz with a
  1 pF and 20 fF load; the DC loop through 1 Gohm and 1 F opens above ~1.6e-10 Hz. pbias's
  sink on inb is replaced by vdd.

**fbnet cfb bench**

- Im(Y)/(2 pi f) at 1 kHz of the current into in, in held and out driven at the operating point:
  the MIM, the wiring between in and out, and the bridges through the pseudo-resistor and the
  reset device, as the closedloop bench's reference instance measures them. 19.77 fF at tt on
  the schematic (bench runs). The deck then sets gain 50 and prints cfb50_ff, the in-out
  capacitance with the second unit (no row; it sized XCFB2).

# cfamp design notes

Each note: what failed, its cause, its fix, and the run that showed it (ngspice, the kit's
models). "The sign-off run": `signoff run signoff/cfamp.toml` at the five corners, core, fbnet,
bias and pbias extracted, ctl and cin schematic (README, "Results"). "Scratch decks": runs
outside the project, not kept. The design is revision two: a thick-oxide input pair on a
forward-biased well, no servo, a power-on reset in ctl, acquire as a fast high-pass, gain 50.
The first revision is folded into "History" at the end; doc/attempts/noise-1..3 are its records.

## Input pair and its well (ota)

**A thick pair on its source's well has no headroom at ss_cold.** The sg13_hv_pmos pair (400u/0.5u,
no gate current in the model) needs ~0.17 V more Vsg at 8 uA than the thin pair it replaced, with
vcm at 0.44 V. Fix: the shared well wl sits below the common source by a divider of 16 rhigh units
from the tail (6 above wl, ~0.9 uA): forward bias 0.34 V at ss_cold, 0.26 V at ff_hot, following the
pair's Vsg, and wl 142 mV or more above xn. A first trial at 200u/0.5u with 17 tail units of 4.4u/1u
left the tail 18 mV above Vds,sat at ss_cold (scratch decks); 400u/0.5u, the bias PMOS unit at
8.8u/1u (Vdsat ~100 mV) and the 6/16 ratio give 66 mV, 39 mV with the forward bias 50 mV low
(`make headroom`). A sink from bias in place of the lower resistors would add its flicker through
the upper ones (50 uV in the trial) and fix the forward bias, which ran wl into xn at ff_hot.

**Noise.** 17.1-21.3 uV input-referred against 40 (noise bench, the sign-off run; 19.2-23.1 uV
with the core from its schematic; doc/attempts/noise-4.md). At the worst corner, ss_hot: folding
sinks and top mirror 16.2 uV, pair 11.0, well divider 5.3, bias blocks 4.9, rest of the core 3.8,
fbnet 2.2. The stretch row (20 uV) is missed at ss_hot and ff_hot; the divider's 5.2-5.7 uV is
over its 3 uV budget line.

**The model missed the core's out-to-inn coupling**: 0.22 pp under the transistors at tt (0.204
against 0.425 %). Cause: the 400u pair's Cgd on the boosted node xn, 0.044 fF beside Cfb. Fix:
the model's core deck measures it (c_oi_ff, 0.04-0.07 fF) and adds it to Cfb: 0.002-0.004 pp.

## fbnet: Cfb, the pseudo-resistor, reset and gain 50

**The kit's cap_cmim has 55 mohm in series with its top plate (PLUS); on a fA node it fails.**
(1) Cin's top plates on inn (first revision): the sine bench's output drifted 50 mV/ms with no
input and its 1 kHz gain read 69 against an AC gain of 99.6; a hundred such resistors on a node
held by fA leave ngspice's roundoff (18 S against 1e-13 S in one row) as ~1 pA of false current
(reproduced with an ideal amplifier and the kit's capacitors; none with ideal capacitors or the
plates turned). Fix: Cin's top plates on vin (tools/gen_cin.py). (2) fbnet's mid on its balance
MIMs' top plates: closedloop's reference fbnet and fbnet_cfb fell back to a transient operating
point. Fix: mid on the bottom plates. (3) Cfb's PLUS on inn: without the servo the amplifier fell
back at ss_hot and ff_hot (out 18 mV below vcm; signoff sim), even from the fallback's own
solution; ideal divider resistors and a tied-off power-on reset changed nothing. Fix: both Cfb
units turned, top plates on out and s; every corner converges, out within 0.5 mV of inn.

**Cfb is trimmed to fbnet's whole extracted in-out capacitance.** The first drawing read cfb_ff
20.19 fF: XMRS's in diffusion in the out well (0.136 fF, the least a contacted 0.3 um drain has)
and 0.235 fF of wiring beside the MIM. signoff's LVS compares a MIM's area within 1 %, so the
schematic carries the trim too: 3.565 um, 19.998 fF extracted; again 3.56 um for the turned
plates of revision two: 20.00 fF at tt, 40.00 fF with the gain-50 unit (signoff run
signoff/fbnet.toml, in the sign-off run's `make test`). Cin's 3.6 um units are no longer Cfb's
size.

**The pseudo-resistor's floor set f_hp at ff_hot.** There the replicas need almost no Vsg for
their pA (gl 9 mV under vcm), and a 0.3u/13.4u unit at Vsg ~ 0 passes ~18 fA at 10 mV (table
below): two in series give ~7 Hz with Cfb by themselves, and 7 % less replica current moved f_hp
only from 9.57 to 9.46 Hz (closedloop, first revision). Fix: XML and XMR at 0.3u/26.8u, half the
floor, with twice the replica current (vnpr diode of 64 units). f_hp 2.96-6.85 Hz (the sign-off
run).

**mid must swing at half of out, or the pseudo-resistor rectifies the swing.** The drawn mid strip
has 0.198 fF to the substrate against 0.0375 fF to out and to vcm (Magic): dc_shift 15.9 mV at
ss_cold with fbnet alone extracted; on the schematic 0.2 fF from mid to vss gives 16.7 mV, and
0.2 fF more to out 2.4 mV (sine, first revision). Fix: two equal least-size MIMs (1.15 um) from
mid to vcm and to out: dc_shift 18.6 -> 7.7 mV at ss_cold, 15.1 -> 5.1 mV at tt (sine, core and
fbnet extracted). Drawn, they add 0.3 fF from mid to vss whatever shields them, ~0.7 mV of
dc_shift a 0.1 fF at tt (netlist edits of the sine run). dc_shift 6.3-9.0 mV (the sign-off run).

**Thin-oxide devices cannot carry pA.** The first fbnet's stacks of sixteen lv PMOS 0.15u/10u
found no operating point, inner nodes 40 mV below both ends: each unit's gate-overlap tunnelling
(9.7 fA at Vsg 0.1 V, tt) is as large as the whole set current (~34 fA). An lv NMOS off passes pA.
A plain pseudo-resistor spreads 1.3e4 over the corners. Fix: fbnet and pbias are thick oxide,
one device a side, set by replica current. One-device operating points, fA (schematic; the first
revision's study of inn, a tool removed with the thin pair):

| probe | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lv PMOS 0.15u/10u, gate on source, Vsd 10 mV | 9.96 | 0.118 | 34.7 | 12.4 | 1553 |
| its gate-overlap tunnelling at Vsg 0.1 V | 9.66 | 1.55 | 3.55 | 26.3 | 68.7 |
| hv PMOS 0.3u/13.4u, Vsg 0, Vsd 10 mV | 0.151 | 0.011 | 4.18 | 0.015 | 17.7 |
| lv NMOS 0.15u/10u, Vgs 0, Vds 0.44 V | 25030 | 136 | 36160 | 31990 | 1.54e6 |
| hv NMOS 0.3u/10u off, drain at 0.44 V | 0.82 | 0.45 | 14.0 | 0.46 | 82.7 |

**Device terminals swapped in the pseudo-resistor**: written (a, b, gate, well) against the
kit's (drain, gate, source, well), it passed nothing. Fix: kit order; the op report walks every
device.

**Gain 50.** XCFB2 runs from in to a node s, tied by two lv NMOS switches to out (g, gain 50) or
vcm (gb, gain 100): no switch on in. An hv switch cannot pass s at 1.08 V: hv NMOS 1u/0.45u, gate
at vdd, s at 0.54 V: 1.6 Gohm at ss_cold; lv 0.3u/0.5u (L 0.5 um for a lower Vt): 47 kohm, a
pole near 170 MHz with the unit (scratch deck, one device). The conductance doubles with a
second sink on each replica behind a full-unit source switch on g, which at gain 100 leaks only
an off unit's current into gl or gr. A second pseudo-resistor across XCFB2 was left: a device on
in, and a middle node that rectifies at gain 100. With the servo the conductance rose 1.26-2.25
times, not 2 (closedloop at gsel 1, first revision): the floor at ff_hot does not follow the bias.
At gain 100 the unit, to vcm, lowers the feedback factor by about 1 %. Reset clears both units
(reasoned: powerup and overload run at gain 100 only). gain_err_g50 0.13-0.23 %, f_hp_g50
2.53-6.82 Hz (the sign-off run). Before revision two XCFB2's top plate was on inn too, and
main_tt rose from 0.23 to 0.35 % at tt with the unit (signoff sim, core and fbnet extracted).

## pbias and acquire

**The first lv pA mirrors gave 2-3.5 times their tt current at the fast corners** (f_hp 18.9 Hz at
ff_hot). Fix: thick oxide, every mirror built of one hv 0.3u/10u unit so that its ratio holds in
weak inversion: a 100-unit reference at 200 nA, one 0.3u/100u device for 200 pA into the 64-unit
vnpr diode, 3.1 pA a sink (3.01-3.05 pA extracted, signoff run signoff/pbias.toml). A stack of ten
units for the 200 pA left nine pA nodes that defeated the operating-point search: one long device.
inb, from bias: a single 0.46u/8u NMOS gave 164-237 nA over the corners, five 2.3u/8u in series
195-202 nA (bias alone, inb at 0.56 V, schematic), 193-204 nA extracted (signoff/bias.toml).

**Acquire lost the operating point cold.** With acquire high (one more 2 nA unit into the vnpr
diode, 11 times the replica current) closedloop fell back at ss_cold and ff_cold from the run
mode's guess (signoff sim). Fix: nodeset.py solves acquire too (nodeset_acq.inc, used when acq
is 1). f_hp_acq 21.0-74.7 Hz (the sign-off run).

## ctl: pull-downs and the power-on reset

**The pull-downs draw more than their comment said**: 2.3 uA from a pin driven high at tt,
1.3-3.8 uA over the corners (lv NMOS 0.15u/10u, gate on vdd; ctl alone, schematic), not ~0.5 uA.

**The power-on reset charged its own capacitor at once.** An hv PMOS mirrored from inb charged cp
in the first 10 us of the ramp (its gate starts at 0 V, fully on): the reset released after
~5 us and out ran to the rail, as the design review's R25 found with no reset. Fix: cp from vdd
to vp, which follows the ramp, discharged by two fbnet sink units on vnpr, whose diode starts off.

**A short power-on reset left out at the rail.** An lv NMOS stack on the iref diode gave 0.11-0.22
ms, and out ran to the rail at tt and ss_hot: the core had not settled, and inn's error at release
(34 mV at tt) returns at out times (Cin + Cfb + Cp)/Cfb, ~125. Fix: the vnpr units, 0.6 nA while
reset boosts vnpr: release 1.1-2.2 ms after the ramp (0.1 ms at ff_hot, where the hv sink leaks;
ready in 13 us there).

**vp stalled at the inverter's trip**: rising rstb turns off pbias's reset boost, so vp's
discharge fell 100 times as it crossed the trip point, and rstb hung mid-rail. Fix: a snap NMOS
on vp from the first inverter's output. ready_powerup_por 0.016-14.1 ms, final within 0.52 mV
(the sign-off run).

## ctl: the supervisor (revision three)

The windows are taps of a string of 22 equal rhigh units whose tap 14 a buffer holds at vcm: the
inner window is 5 units (157 mV at vcm = 0.44 V) either side, the outer 8 (251 mV), a ratio of
vcm at every corner with no absolute resistance or current in it. Four weak-inversion comparators
(8 nA tails from pbias's inb) compare out with the taps; two timers on hv devices (200 pA into a
MIM) ask for acquire after ~1.5 ms beyond the inner window and for reset after ~0.9 ms beyond the
outer one; holds keep the reset ~3 ms and acquire ~45 ms after out is back (supervisor bench,
five corners, schematic ctl: trip 0.9-1.1 ms, acquire's trip 1.4-1.6 ms, ready 15-34 ms).

**Windows set by a current in a resistor drifted with the corners.** rhigh read +39 % at ss_cold
and -34 % at ff_hot against tt (its corner sections and -0.23 %/K), and a weak-inversion
width-ratio offset moves +-16 % from -20 to 85 C: neither holds 150 mV within +-25 mV. Fix: the
taps of the string held at vcm, a ratio. DC sweeps of out (ctl, bias and pbias, scratch decks,
five corners): inner +152.8 to +155.3 / -157.8 to -159.2 mV, outer +246.6 to +249.3 / -251.6 to
-252.7 mV; 40 mismatch samples at tt: sigma 2.1-3.8 mV. The supervisor draws 145-323 nA with out
at vcm (ss_cold to ff_hot).

**The timer nodes floated up at ff_hot.** Hold nodes held low only by a pA sink, against short hv
pull-ups (L = 1 um), settled at 0.61 V in the operating point, and 38 uA flowed through the
inverters after them. Fix: the reset hold is charged from inb and pulled low while set, acquire's
hold has its own line, and the pull-ups are long.

**With vcm and iref already up at t = 0, ff_cold repeated its reset** every 9.25 ms for 300 ms
(scratch deck, supply ramped after them): after each release out drifted up ~47 mV/ms, about
0.9 pA leaving inn, whose source was not found. The powerup bench brings the references up from
0 V 100 us before the supply (pre = 1), where every corner is met; the start with the references
already up is not covered by a row.

**A comparator whose second stage copied a half-tail source tripped 13 mV early at ff_hot**
(DIBL of the mirror's output). Fix: the second stage's PMOS copies the mirror's diode at half
the tail, so it trips at the pair's balance.

**The acquire hold stalled mid-rail.** It was discharged by a vnpr unit, whose current falls 11
times as acquire ends, so the release slowed itself and sacq hung mid-rail; a latch on that pA
node stopped ngspice (timestep too small). Fix: the hold has its own pA line (a unit of inb into
a 64-unit hv diode, vns), which acquire does not move, and every gate in the supervisor is long,
so that its edges are slow enough for the solver.

**The staged starting guess stopped at step 1 with acquire at ss_cold** once ctl held the
supervisor: fbnet's replica sinks pull gl and gr to ~10 mV there, and the diode-drop guess on
them stopped Newton. Fix: step 1 is retried with the replica gates left to Newton
(tools/nodeset.py); vns joins the pA nodes that the sets leave out.

**The headroom report's shifted deck fell back at ss_cold once ctl watched out.** cfamp_shift
(the core's output held 100 mV from fbnet's side, for boost_p's offset margins) found no operating
point at ss_cold, even unshifted, with the supervisor in ctl (with revision two's ctl it
converged): fbnet's side of the shift source, a node the starting guess does not name, started
anywhere. Fix: a nodeset on it at vcm (tools/opreport.py); `make headroom` passes at every corner.

## Core: ota, boosters and bias

First cut at tt (signoff sim, schematic, first revision): A0 92.2 dB, booster loops 3.90 MHz /
74.4 deg (n) and 4.14 MHz / 91.3 deg (p), main loop 187 kHz / 91.1 deg, 1 % in 4.01 us, 33.4 uA.
Failures on the way (tt, schematic):

- **A0 85 dB**: M6 at L = 1 um, gm/gds 21, boost_n 27 dB. Fix: NMOS cascodes 24u/2u, boost_n
  pair 2.8u/4u: 92.1 dB.
- **Bias in triode**: level shifters at -38 and -2 mV of margin, the replica cascode at -1 mV.
  Fix: single strong-inversion diodes, sinks at gm/ID ~8.7.
- **boost_p's input at 18 mV of margin**: PMOS cascodes 48u/1u for a lower Vsg: 45 mV. Its tail in
  triode at ss_hot (-20 mV): L = 2 um.
- **Currents off their ratios** (tail 18.6 uA for 16): whole units in every mirror. **vrn
  overshoot** (4 mV left): vcn diode 0.55u, M5 at the replica's density.
- **A wide single-finger PMOS misbehaves** (40 um, ng 1: Vsg 0.55 against 0.37 V fingered):
  fingers of 6 um or less.

Sizing. The lv devices kept their sizes in revision two; figures are the first revision's
operating point at tt ("op", tools/opreport.py's deck, schematic) unless a corner is named;
`make op` and `make headroom` give today's.

- Tail: 17 bias PMOS units of 8.8u/1u, 16 uA for the pair and ~1 uA for the divider.
- Folding sinks M3, M4: 12.8 uA, 12 units of 1.1u/8u, gm/ID 8.7, Vdsat 213 mV; Vgs - Vdsat ~0.2 V
  is vrn's window for sink and replica cascode (sinks 37-39 mV of margin, 23-33 at ss_cold). L 8u
  for gds and flicker.
- NMOS cascodes M5, M6: 4.9 uA, gm/ID 23 at L = 2u; the long L lowers Vt, which leaves boost_n
  Vsg,b - Vgs,nc >= Vdsat + 30 mV. M6: 72 mV of margin, 10 mV at ss_hot. PMOS cascodes M9, M10:
  gm/ID 23 at L = 1u, Vsg 0.36 V in their own wells for boost_p's headroom; M10's gm/gds 325. Top
  mirror: wide swing, gm/ID 10.3 at L = 2u, xp ~ vdd - 0.25 V.
- boost_n: PMOS pair at L = 4u (the Vsg of L = 2u at 1.5 times its gm/gds, tools/gmid.py), well on
  vdd so that body effect lifts Vsg,b to 0.53 V (116 mV of margin, 84 at ss_hot); mirror at
  L = 8u, pole near 12 MHz; XC1 sets the crossover, 3.1-4.8 MHz over the corners.
- boost_p: NMOS pair at minimum L for the highest Vt (reverse short-channel effect), 45 mV of
  margin; gm/gds only 13, enough since M10 does not limit the output resistance; tail at L = 2u
  (17 mV at ss_hot); compensation to vdd, which M10's gate follows; crossover 3.1-5.7 MHz.
  Crossovers: boostloop decks on the schematic.
- bias: vbn and vrn a replica of sink and NMOS cascode (vrn 0.251 V, xn 0.250 V), its cascode in
  weak inversion: 9 mV of margin at ss_hot, triode at ff_hot (-53 mV), in the replica only (the
  OTA's sinks keep 39-57 mV); vrp a quarter-size replica of top mirror and PMOS cascode (vrp
  0.947 V, xp 0.954 V). core brings gn_b/gn and gp_b/gp out apart, joined in cfamp, for boostloop.

**Revision three's core (noise margin and linear swing).** The stretch noise row missed at the hot
corners (21.3 uV ss_hot, 20.7 ff_hot, extracted): a 4.8 uA cascode branch, sinks at gm/ID 7.3, a
short top mirror, noisy bias and well lines. The swing read 66 dB at ss_hot: xn sat at 0.297 V
for sinks of Vdsat 0.251 V, leaving M6 43 mV of Vds at out_dc - 100 mV. Fix: a 2.3-3 uA cascode
branch, sinks of 37.2u/8u at gm/ID ~12 with xn at 0.20-0.23 V, NMOS cascodes 72u/2u, the top
mirror 8u/4u, the well divider a quarter of its resistance (eight units, ~3.2 uA), vbp's diode
five units: noise 13.8-16.9 uV extracted, 14.7-18.0 on the schematic; swing_all 87.9 dB or more
(doc/attempts/noise-5.md, swing-1.md; `signoff run signoff/cfamp.toml -j 2` on the core's
branch). Tried and not kept: filtering vcn at the core (20.8 to 21.6 uV at tt: vcn reaches xnl
through M5 and xn through the vrn replica, and the two cancel at out), a 12u/8u top mirror (18.5
to 19.3 uV at ff_hot: its pole at a few kHz ends the common-mode cancellation of tail and sinks),
20 uA in the pair (16.22 against 16.23 uV: its integrated thermal noise is kT/C-like) and a 3 pF
MIM on wl.

**The vrn replica's cascode XMRC runs in triode** at the sinks' new point (their Vgs ~0.30 V is
less than their Vdsat and the replica cascode's): -58 mV at ss_hot, -108 mV at ff_hot (`make
headroom`). Accepted: XMRS still sits at the sinks' Vds through boost_n, so the ratio holds.

**boost_p's pair set the noise tail under mismatch** (52.9 uV in one of 200 samples). Larger pairs
(2u/0.5u, 0.5u/2u, 0.3u/3u, 4u/0.25u) put its output device M2 36-94 mV into triode: M2's Vds is
Vgs(M2) - Vsg(M10), and a longer L loses the reverse short-channel threshold. Fix: 1.2u/0.13u on a
three-finger tail (one 11.16u finger carried 4.5 uA against 3.3 uA: the kit's model scales with
finger width): 200 samples, worst 15.25 uV (`make noise-mc`); offset 42 mV at 3 sigma, M2 keeps
27-49 mV (`make headroom`).

**The fast-hot 1.08 V crossing found no operating point** with a 16-unit divider: its joins are
unnamed nets in the extracted core, 14 nodes without a starting guess. Fix: eight units. With the
supervisor in ctl the closedloop bench at that crossing fell back again (the sign-off run of
revision three); it stands in signoff/pending.

**Schematic-only power-up at ff_cold stops** (timestep too small at 1.1 ms) with every block from
its schematic; it passes with the extracted core, and no configuration runs that case.

## Operating point and the starting guess (tools/nodeset.py)

From ngspice's default guess the amplifier falls back to a transient operating point: gmin and
source stepping fail with the fA node inn in the DC loop. nodeset.py solves in steps (bias, pbias
and ctl; with fbnet, inn and out held at vcm; bias and core; the whole but Cin, held; the whole,
free, with no fallback) and writes one set a supply, chosen in each deck by .if on vdd. Cin
waits for the last step: its hundred series resistors against the pA nodes defeat gmin stepping.

- **fA nodes are resolved only to abstol**: with 1e-12 A a node held by 1e-14 S settled 0.18 V off
  and "converged". Fix: abstol 1e-15 A in every deck (1e-16 stops Newton); fbnet's mid, under it,
  is put back at vcm.
- **ff_cold failed after a pbias change, and the solve took 10 minutes**: step 1's tied-down
  cascode gates won over step 2's. Fix: those from step 2; 7 s for three sets.
- **Extracted, three corners lost their operating point**: drawn cells' nets are flat
  (xota_tail). Fix: their nodes under both names.
- **A crossing got its supply's set**: slow MOS at -20 C and 1.32 V took ff_cold's and failed. Fix:
  the 1.32 V set is solved at that crossing; ff_cold and ff_hot converge from it.
- **Gain 50 from gain 100's levels fell back at every corner** (closedloop, extracted). Leaving
  out all the nodes the gain input sets lost tt at 0 and -20 C (xl, xr are pA nodes); leaving out
  the inverter outputs g and gb alone lost mismatch samples 3 and 10 of 20 at tt (openloop,
  closedloop, core extracted; a nodeset of the whole solution converged at once). Fix: the
  gain-100 sets keep g and gb; gain 50 has its own (nodeset_g50.inc, nodeset_open_g50.inc).
- **tt at 0 C fell back** (the datasheet's temperature sweep; out 56 mV low): the pA bias nodes
  (vnpr, gl, gr, xl, xr) move 55-80 mV from 27 to 0 C, ten times in the pseudo-resistor's
  conductance. Fix: left to Newton; -20 to 85 C, the corners, crossings and 20 samples converge.
- **The cascode bench's copy had no operating point but at tt** from the product's set (signoff
  sim, cascode): its xn, xp sit at the left-hand cascodes' levels, its boosters at their limits.
  Fix: the copy (benches/cfamp_fixed.spice) is solved itself (nodeset_fixed.inc).

## Benches

- openloop: in the gain-100 loop, out over (vcm - inn) at 1 Hz, far below the dominant pole.
- swing: a DC source between out and cfamp_open's core output oa shifts oa alone; fbnet and inn
  stay put. A bench current into inn failed first: a VCCS broke convergence, a current source
  let inn float above vcm.
- closedloop: the reference Cin/Cfb is the 1 kHz transcapacitance of a separate cin and fbnet at
  the amplifier's levels, so Cfb includes the pseudo-resistor's bridge; under mismatch they draw
  their own MIMs (gain_err_mc pessimistic by ~sqrt(2)). **A failed f_hp measure would void the
  run** (the design review, R8): it is measured under its own name, used by no other line.
- sine: the 1 kHz components of out and vin over four whole periods (1-5 ms), against 100 (50 at
  gsel 1); dc_shift: the same sine for 200 ms, out's mean at 50-60 and 190-200 ms.
- step: a PWL from its midpoint, out DC -100 -> +100 -> -100 mV, each edge to its plateau's mean.
- noise: noiseless bench resistors, Sparse (KLU breaks .noise). **The spectrum came out one point
  long**: the shares need a summary point count, which leaves one point. Fix: .noise twice.
- loop: Tian/Middlebrook double injection at the break oa-out. **A reversed loop could pass with
  ~360 deg**: figures.py refuses a loop that is not negative feedback at 10 Hz. boostloop: the same
  at gn_b/gn and gp_b/gp, main loop closed: **a booster loop read with out floating is
  wrong** (-3.5 dB at 1 kHz).
- supply: mean i(vdd) over 10 us of transient, iref not counted. core_a0 (core.toml): core and
  bias alone, A at 1 Hz into 1 pF and 20 fF, the DC loop through 1 Gohm and 1 F. fbnet_cfb
  (fbnet.toml): Im(Y)/(2 pi f) at 1 kHz into in with out driven: the MIM, the wiring and the
  bridges through the pseudo-resistor and reset device; cfb50_ff at gain 50.
- cascode: the product beside cfamp_fixed, its output cascodes' gates on a second bias's vcn and
  vcp (nothing switched in the product): 33.1-34.3 dB bought (the sign-off run).
- powerup: **tran ... uic put vp at -0.8 V and out at 0.34 V at the first point**: the transient
  starts from its own operating point with the supply at 0 V. 100 us steps stopped ngspice at
  the reset's release at tt (timestep too small): 10 us. **ss_cold then stopped there too**:
  trtol 1, not 7.
- overload: **'timestep too small' at the second step** (tt, ss_hot, extracted): a 10 us
  ceiling; then ff_cold at 301.004 ms (node vcm): 100 us input edges (a sensor's 20 mV step is no
  faster), which alone stopped tt and ss_cold (maxord 2 did not help), and a 5 us ceiling. With
  the thick pair ff_cold stopped there again: trtol 1, gear kept. With revision three's eight-unit well divider
  ss_cold stopped at the step back from the low rail: chgtol 1e-16.
- ngspice: one folder a concurrent run (two raced on .spiceinit, one ran without models); wrdata
  lands in the run folder; `{$p1}.tv`, not `$p1.tv`; `save all` before .noise; divide by
  `real(frequency)`.

## Layout

core (layout/core.py): each block in its own ring, inn out to the left under a vss Metal3 shield,
out at the top. First drawing 61.6 x 53.2 um; redrawn in revision two, the thick pair in two rows
with dummies in its own well and ring, the divider beside it: 84.5 x 79.2 um (6692 um2,
`make layout`); a0 93.1 dB at tt extracted (signoff run signoff/core.toml).

- **Via1 pads on a 0.26 um gate bar reached the diffusion** (M1.b): no pads inside a bar or track.
- **xnl shorted to vss**: a fixed 0.6 um shift of the sinks' upper row put a vss strip on xnl.
  Fix: the shift is searched until strips of other nets are 0.45 um apart (2.45 um); strips of
  one net aligned or 0.45 um apart (two landed 0.02 um apart, V1.b).
- **TM1.a**: two overlapping TopMetal1 rectangles left a 1.0 um step: one rectangle. **Cnt.f** at
  every finger after a rewrite of mos(): the primitives' test cells rerun after each change.
- **Dummies at 2u shorted vdd to d1p** (and NW.b): boost_p placed from the tail island's width;
  draw() refuses two nets' spines or tracks that would touch.
- **M9, M10 overlapped casn's ring in the redraw** (Act.b, M1.b, NW.c, NW.f, pSD.c, pSD.d1; M1.e):
  M9 placed from the channel. Fix: casn and boost_n 2 um left, M9 past the further edge.
- Magic puts each tap ring's diffusion on one device on the ring's net: harmless where that is the
  body, but the tail's lands on a pair dummy whose bulk is wl, a junction of nA beside 0.9 uA.

fbnet (layout/fbnet.py): XML over XMR, replicas mirrored about them, sinks in a PWell pocket,
Cfb outside the ring, XCFB2 above it: 63.0 x 34.8 um (2193 um2, `make layout`).

- **The kit's deck misses two wide lines too close** (M1.e, Mn.e, Mn.f, TM2.bR): KLayout's
  two-layer separation reports nothing when both are wide. Fix: layout/rules.py measures them
  edge to edge, with LU.b, on every drawn cell.
- **Via1 on a 0.16 um strip** (V1.c1): its own landing. **M1.d on the gain-50 sink rows**: strips
  0.25 um past the active.
- **In-out wiring of 0.37 fF** (Magic's TopMetal-to-Metal5 fringe over the bottom plate's rim;
  the MIM does not shield TopMetal2): one Vmim at the exit edge, a TopMetal1 exit, in's island
  6 um away: 0.235 fF.
- **XML, XMR at 26.8u ran the sinks through the ring** (Gat.f, Cnt.f; LVS vss to vnpr) and left
  the balance caps' top plates floating. Fix: the pocket past both rows' wells, the ring clear of
  the further of wells and sinks, each top plate to mid's nearest source strip.

bias and pbias (layout/column.py): each device a row of fingers in its own ring, terminals to
Metal3 lines, Metal4 trunks. bias 31.4 x 193.6 um, pbias 110.7 x 78.3 um (`make layout`); drawn,
they moved nothing at tt (signoff sim, closedloop and sine, first revision).

- **The method suits bias nets only**: the first revision's servo drawn so (DRC, LVS clean) moved
  gain error 0.27 -> 0.66 % and dc_shift 7.0 -> 23.4 mV at tt (closedloop, sine, extracted):
  lines unbalanced its pseudo-resistor's middle node and coupled out to its input.
- **Via3 0.2 um apart** (V3.b), two columns on one channel: one column. **Folded rows of 0.3 um
  fingers** (M1.d, M1.b, pSD.b): landings run up the strip; one pSD and ThickGateOx over them.

## Model

model/cfamp.py on parameters that model/bench.py takes from block runs at the same corner and
sample (model/decks/): hold (inn and out held at vcm, solved first); amp (the whole amplifier,
free: levels, gain at 1 kHz on transistors, its own Cin and Cfb); caps (Cin and Cfb as
transcapacitances of reference instances, as closedloop takes them, and fbnet's conductance G at
0.1 Hz); core (core and bias, inn held through 1e12 H against 1 F, out at out_dc: complex A(f)
from 1 Hz to 100 MHz, input noise density, Cp's core part, C_oi).

Cf = Cfb + C_oi; beta = Cf/(Cin + Cfb + Cp), Cp the core's input, fbnet's junctions on in and
8 fF of wire (299-309 fF extracted, 378-400 fF with the core's schematic; noise gain
(Cin + Cfb + Cp)/Cin 1.15-1.23); T = A(f) beta, A complex as tabulated (at 1 kHz the loop is past
its dominant pole); gain -(Cin/Cf) T/(1 + T) s Cf/(G + s Cf), its error against the references'
Cin/Cfb; f_hp = G/(2 pi Cf); settling ln(100)/(2 pi fc), fc = beta GBW, two-pole where the phase
margin is under 90 deg, slewing at I_tail/C_L where needed; noise: the core's density times the
noise gain plus 4kTG through the feedback admittance. Not in it: pbias and the bias lines (noise
6-11 % under the noise bench). The sign-off run: 0.0016-0.0035 pp against the transistors, model_a0
91.3-97.1 dB, model_mc 0.034 pp at most; 200 samples at tt (`make datasheet PARTS=model`): all
with figures, worst 0.144 pp.

- **The core deck's A0 read 2.3 dB low with a 1 Gohm DC loop** (89.7 against 92.1 dB at tt,
  first revision): it loads an output of ~0.3 Gohm. Fix: the inductor, and a source at out_dc.
- **model_mc missed at 2 of 10 samples (0.47 pp)** with Cin and Cfb from the reference
  instances, whose own MIM draws move the transistors' figure 0.25 pp rms. Fix: the amplifier's
  own Cin and Cfb in the model, its error against the references (first revision: 0.026 pp).
- **The caps deck fell back at ss_cold and ff_cold** holding the core with no guess (first
  revision): the core's input capacitance is measured in the core deck.
- **Mismatch sample 10 of 200 fell back** in the amp deck: the hold deck first; 200 of 200.
- **Hazard: under the boost_n-swap fault the amplifier still reads 0.24 % gain error**: the
  starting guess holds the swapped booster at its balance, an unstable DC solution. The core deck
  finds the latched state; the model's A0 falls to 53.2-59.1 dB, which row model_a0 catches at
  every corner (the patch on a copy, `signoff sim ... model` at the five corners).

## Recovery by itself: the benches of revision three

Runs here: `signoff sim signoff/cfamp.toml steps powerup trips step --samples 0` at the five
corners, core, fbnet, bias and pbias extracted, ctl and cin schematic; before the supervisor
(2026-12-26, build/before-supervisor.log, not committed) unless a note says otherwise.

**Without the supervisor, out stayed off after slow ramps, a brown-out and large steps.** The
current-set pseudo-resistor restores inn with at most its pA set current: a 10 ms supply ramp
left out more than 5 mV off its final level 150-200 ms after the ramp at tt, ss_cold, ss_hot and
ff_cold; at ff_hot both the 1 ms and the 10 ms ramps with vcm and iref up first left out at the
upper rail (1.32 V at 200 ms); a dip to 0.5 V for 1 ms left out off at 132-170 ms at tt, ss_hot
and ff_hot; a 20 mV step left it at a rail after 350 ms at every corner, and a 3 mV one 285 ms off
at tt. Steps of 1.2-2 mV came back by themselves in 78-222 ms. Fix: the supervisor in ctl
(below); the 1.2 and 1.5 mV steps stay inside its inner window and rows ready_step_small and
final_step_small hold the pseudo-resistor's own recovery.

**A power-up with vcm and iref already up at the transient's start found no operating point** at
ss_cold once ctl had the supervisor (gmin and source stepping failed, then ngspice's transient
operating point; figures.py refuses it). The start is the supply at 0 V with the references at
their level, a point with many floating pA nodes. Fix: the powerup bench starts from all sources
at 0, brings vcm, vin and iref up in 10 us and starts the supply's ramp 100 us later (pre = 1).
Its PWL sources also kept a duplicate time point at 0 (a warning); the ramp now starts at 1 ns.

**The step bench's excursion check refused steps at the hot corners.** A 2-3 mV step moved out
only 142-171 mV at ss_hot and ff_hot with the core of revision two (its output's low limit ~150
mV below out_dc), against a check of 0.8 of the step's gain-100 excursion. Fix: the check is 0.8
of the step's excursion or of the linear swing (80 mV), whichever is less; the core of revision
three reaches 228-275 mV there (steps bench, 3 mV, ss_hot and ff_hot).

**ngspice stops at the internal reset's edges with long time steps.** In the steps bench at a
50 us ceiling, runs whose step trips the reset stopped with 'timestep too small ... trouble with
node vcm' (tt at 20 mV, ss_cold at 2.5, 3 and 20 mV, ff_cold at 2 and 2.5 mV, ss_hot at 2 mV),
and the powerup bench's 10 ms ramp at ss_cold stopped at 57 ms (the sign-off run in the work
tree); 20 us still stopped at ss_cold; 10 us passed at tt and ss_cold but took about one second
of CPU for each simulated millisecond (242 s for 242 ms); reltol 1e-3, trtol 7 and vntol 1e-5
each stopped at the same edge. Fix: chgtol 1e-16, as the overload bench has for the same stop at
its reset: all twenty steps runs of 2-20 mV pass at 50 us at the five corners (ready at most
60.4 ms, ss_cold at 2.5 mV), and the ss_cold 10 ms ramp at 40 us (ready 10.1 ms). The
supervisor bench keeps its 5 us ceiling.

## History: the first revision (a thin-oxide pair and a servo)

Its pair was sg13_lv_pmos 12u/0.5u, whose gate tunnelling, 4.2 pA a device at tt and 24 pA at ff_hot
(one-device operating points, schematic), flows into inn, where out - vcm = I_inn/(2 pi f_hp Cfb)
allows 19 fA for 30 mV at 5 Hz. A servo (ip/servo.spice, since removed) compared out with vcm and
sank the current through an hv NMOS with a low-passed gate: first proportional (two hv PMOS at Vsg
0, ~9e12 ohm at tt, ~100 times more cold: out 21-34 mV above vcm), then a Miller integrator. PSP
gives the gate current full shot noise (~1.25e-15 A/sqrt(Hz) at 4.9 pA) and the sink's equal current
adds as much: ~14 uV input-referred per sqrt(pA) from 10 Hz. Flicker falls with the pair's area,
tunnelling grows with it: least near 15 um2 a device, ~46 uV before thermal noise. noise-1 to
noise-3 (doc/attempts/, history): 64 -> 55.5 uV at tt at 24u/0.5u; 55.5-59.3 uV at tt and 84-93 uV
at ff_hot over five sizes (core alone, scratch decks); the first revision's last sign-off run read
62.9 uV at tt and 95.5 at ff_hot against 40, out of reach.

The same pA troubled the servo. Its sink's gm, I_leak/nUT (0.65 pA at ss_cold to 25 pA at ff_hot),
moved its crossover ~40 times; junctions on its integrator's input rectified the swing at 85 C
(dc_shift 20.6 mV at ss_hot, sine, schematic); acquire needed proportional and integral paths, a
dummy and slew diodes. The power-up rows were never met: ready 269 ms at ss_cold against 250, out at
the low rail after power-up at ss_hot (final 261 mV), overload final 9.9 mV at ss_hot (the first
revision's sign-off run); six attempts (the proportional path, the integral path's width, acquire
100 ms, the servo's gate held low in reset) moved them little, since nothing set the integrator's
state while the supply rose. tt at 0 C and 6 of the model's 200 mismatch samples fell back, and the
servo drawn failed the closed loop (see "Layout").

Hence revision two. Attempt noise-3 had weighed a thick-oxide pair (W/L 48 at 8 uA): no gate
current, but 0.71 V of Vsg at tt and 0.81 V at ss_cold, no headroom for the tail at 1.08 V. A larger
pair on a forward-biased well fits (see "Input pair"); the servo went, the current-set
pseudo-resistor alone holds out at vcm, acquire became a fast high-pass, and ctl got a power-on
reset, since with reset left low out stays at a rail after power-up (the design review, R25).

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
47.2 x 34.8 um (1641 um2); cfb_ff 20.19 fF extracted at tt (signoff run signoff/fbnet.toml).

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
- **cfb_ff is 20.19 fF, not 20.0 (open).** Outside the MIM: XMRS's in diffusion in the out well,
  0.136 fF (0.102 um2, the least a contacted 0.3 um drain has; the schematic has it too), and
  0.235 fF of wiring. LVS lets the MIM go only 0.2 fF under the schematic's 20.02 fF. Needs the schematic: XCFB at
  3.565u x 3.565u with CFB_W = CFB_L = 3.565 gave 19.998 fF extracted (by hand,
  build/h_fbnet/sim_alt), or the target moves to 20.19 fF.

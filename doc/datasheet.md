# cfamp: gain-boosted capacitive-feedback sensor amplifier, IHP SG13G2

Every figure names the run that made it and what it was simulated on: core, fbnet, bias and
pbias from their extracted layout (Magic, capacitance only), ctl and cin from their schematic,
unless a line says otherwise. Figures of the model (model/cfamp.py) are marked so. No figure
here comes from silicon.

The circuit is revision three: the core's lean output branch and quieter bias lines, boost_p's
larger pair, the supervisor in ctl. The runs named below:
- "revision three's run": `signoff run signoff/cfamp.toml -j 6` in the work tree on 2026-12-26,
  on revision three. Its verdict was SIGNOFF OPEN: the fast-hot 1.08 V crossing was not measured
  ("What is not met");
- "revision two's run": `signoff run signoff/cfamp.toml` of `make test` in `.ci/run` on a clean
  clone, on revision two; "revision two's datasheet runs": `make datasheet` (doc/plots.py), on
  revision two.

`make datasheet` has not been run on revision three: "Typical curves", the tables of "What the
regulated cascodes buy" and "The model", and doc/characteristics.md hold revision two's figures,
and say so. "Noise by part" is from a run on revision three's core before the supervisor joined
ctl. Every other figure here is revision three's.

## What it is

cfamp is the readout front end of a low-power sensor chip: an inverting capacitive-feedback
amplifier with a closed-loop gain of -Cin/Cfb = -100 (Cin 2 pF of 100 cap_cmim units, Cfb one
20 fF unit), untrimmed, on 1.08-1.32 V from -20 to 85 C, drawing 39.0 uA at tt (revision three's
run, supply bench). The signal is AC-coupled: a current-set pseudo-resistor across Cfb sets a
high-pass corner of 3.0-6.9 Hz and holds the output's DC level at vcm.

The OTA is a folded cascode. Both output cascodes are regulated: a booster amplifier holds the
source of each (boost_n on the NMOS cascode, boost_p on the PMOS cascode) and drives its gate.
This lifts the open-loop gain by 29.7-34.3 dB, to 90.2-97.8 dB, and leaves a closed-loop gain
error of 0.22-0.52 % (revision three's run; the circuit without them: "What the regulated
cascodes buy"). The regulated cascodes and both boosters are sg13_lv MOS only.

Thick oxide (sg13_hv) where pA matter:
- the input pair (400u/0.5u a device): a thin-oxide pair's gate tunnelling (1-6 pA a device in
  the kit's model) would flow into the virtual ground, whose only DC path is the fA
  pseudo-resistor, and carry full shot noise into it (the first revision, with a servo that
  cancelled that current, read 49-96 uV of noise against the 40 uV row). The thick pair has no
  gate current in the model;
- fbnet's pseudo-resistor, its replicas and reset device, and pbias: thin-oxide devices leak
  through their gate overlap and their off channel as much as the pA they carry.
The thick pair needs about 0.17 V more Vsg than a thin one. Its shared well is therefore held
0.26-0.34 V below its common source by a divider of rhigh resistors from the tail (3 of 8 units
above the well, ~3.2 uA), which keeps its tail and the pair in saturation at 1.08 V; the
forward bias follows the tail's level and so the pair's Vsg, largest slow and cold.

## Block diagram

```
 iref ─►┌──────┐ vbp vcp vbn vcn vrn vrp  ┌────────────────────────────────────┐
 2 uA   │ bias │─────────────────────────►│ core (drawn)                       │
        └──┬───┘                          │  ota: folded cascode; thick-oxide  │
           │ inb 200 nA                   │   PMOS pair on its own well wl,    │
        ┌──▼────┐                         │   wl from a divider on the tail    │
        │ pbias │ vnpr (pA)               │  boost_n, boost_p: cascode loops   │
        └──▲─┬──┘                         │ inp          inn               out │
 rstb, acqb│ └─────────┬───────┐          └──┬────────────┬─────────────────┬──┘
 vcm ──────┼───────────┼───────┼─────────────┘            │                 │
 vin ──────┼───────────┼───────┼────────── cin 2 pF ──────┤  ┌──────────┐   │
           │           │       │                          └──┤ fbnet    ├───┼──► out
 reset ──┐┌┴──────┐    │       └────────────────────────────►│ (drawn)  │   │   1 pF
 acquire─┼┤ ctl   │◄───┘ vnpr, inb rstb, g, gb ────────────►│ Cfb, pR, │◄──┘
 gain ───┘│ POR,  │◄── out, vcm (supervisor's windows)       │ reset,   │
          │ super-│                                          │ gain 50  │
          │ visor │                                          └──────────┘
          └───────┘
```

| block | file | contents |
|---|---|---|
| ota | ip/ota.spice | folded cascode; thick-oxide PMOS pair 400u/0.5u on its own well, the well's rhigh divider on the tail; tail 20 bias units (16.8 uA for the pair, 3.2 uA for the divider) |
| boost_n, boost_p | ip/boost_n.spice, ip/boost_p.spice | booster amplifiers of the NMOS and PMOS output cascodes, 1 and 1.5 uA, sg13_lv |
| core | ip/core.spice | ota and both boosters; drawn (layout/core.py) |
| bias | ip/bias.spice | wide-swing cascode bias from iref, replicas vrn, vrp of the cascodes' sources; 200 nA for pbias; drawn (layout/column.py) |
| pbias | ip/pbias.spice | pA bias of fbnet's replicas (vnpr); the acquire and reset currents; drawn (layout/column.py) |
| fbnet | ip/fbnet.spice | Cfb, current-set pseudo-resistor (two hv PMOS, gates from replica diodes), reset device, the gain-50 unit and its switches; drawn (layout/fbnet.py) |
| ctl | ip/ctl.spice | pull-downs and inverters of reset, acquire and gain; the power-on reset; the supervisor on out |
| cin | ip/cin.spice | Cin, 100 separate cap_cmim units (tools/gen_cin.py) |

## Pins

`.subckt cfamp vdd vss vin vcm iref reset acquire gain out` (ip/cfamp.spice); an xschem symbol
with the same pins, ip/cfamp.sym, includes that netlist (tests/test_symbol.py netlists it with
xschem).

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08-1.32 V | 39.0 uA at tt (revision three's run, supply bench); not run at the other corners on revision three |
| vss | supply | 0 V | |
| vin | input | any DC level; 0.44 V in the benches | signal, through Cin (2 pF) to the virtual ground |
| vcm | input | 0.44 V; 0.42-0.46 V held by row f_hp_vcm | reference of the virtual ground and of the output's DC level; draws pA (5.3 pA into the pin at tt: `signoff sim signoff/cfamp.toml supply --corner tt` on revision three, printed figure ivcm_pa) |
| iref | input | 2 uA into the pin | bias reference, sunk by an NMOS diode to vss; not counted in the supply current |
| reset | input, high active | vss or vdd | reset mode; pulled down on chip, 2.3 uA from a pin held high |
| acquire | input, high active | vss or vdd | fast high-pass; pulled down as reset |
| gain | input | vss or vdd | low (default, pulled down): gain 100; high: gain 50 |
| out | output | vcm ± 100 mV linear | drives 1 pF (the benches' load) |

**Operating point in ngspice.** A plain `op` of cfamp does not reach run mode: gmin and source
stepping fail, and ngspice's fallback, a transient operating point, ends with the power-on reset
and acquire asserted (rstb and acqb near 0 V) and out below vcm, so an `ac` or `noise` after it
sees the amplifier in reset. Start instead from the run-mode nodesets that `make nodeset` writes
to benches/nodeset.inc: one set a supply, chosen by a parameter `vdd`, named for the benches'
instance `xdut` with its output on net `out` (rename both to the chip's). Or run a power-up
transient long enough for out to settle after the power-on reset's release (at most 4.93 ms
after a 10 us ramp, 39.9 ms after a 10 ms one: "Power-up and recovery"). Seen on the schematic at tt and ss_cold, with the
benches' sources and 1 pF on out, in a deck outside the project: the plain `op` fell back and left
out 51 and 300 mV below vcm; with benches/nodeset.inc included it converged in run mode, out
within 0.9 mV of vcm.

## Modes

| mode | how it is entered | what it does | when a user wants it |
|---|---|---|---|
| run | reset, acquire and gain low (their pull-downs hold them low when left open) | the product's own operation, gain 100; every switch across fbnet is an hv PMOS held off by vdd | always, once the output has settled |
| gain 50 | gain high | a second 20 fF unit beside Cfb, and the pseudo-resistor's bias doubled so that f_hp stays in its band | a signal too large for gain 100 |
| reset | reset high, or the power-on reset, or the supervisor's reset request | an hv PMOS across fbnet joins out to inn; pbias puts 20 nA more into the vnpr diode (every replica sink at 100 times its current) | to start from a known level after an event the user knows of |
| acquire | acquire high, or the supervisor's acquire request | pbias puts one 2 nA unit more into the vnpr diode: the pseudo-resistor's current 11 times higher, f_hp 21-75 Hz (row f_hp_acq) | a fast return of the output's DC level after an upset; no charge step at its end |
| power-on reset | by itself, on the supply's ramp | ctl holds a capacitor at vdd through the ramp and asserts reset until pbias's vnpr sinks have discharged it, 1-3 ms after the supply and iref are up | every start-up with the pins low |
| automatic recovery | by itself, with the pins low | the supervisor compares out with two windows about vcm, set as taps of a 22-unit rhigh string held at vcm (a ratio of vcm: 157 and 251 mV at vcm = 0.44 V at every corner). Out beyond the inner window for about 1.5 ms asks for acquire, held about 45 ms after out is back; beyond the outer window for about 0.9 ms it asks for reset, held about 3 ms after out is back, then acquire. Its current, about 0.2 uA, is in idd (supply bench at tt: 39.05 uA with it in revision three's run, 38.86 uA without it on the core's branch, both extracted) | any upset a user cannot see: a slow or out-of-order supply ramp, a brown-out, an input step that takes out off its range |

The control inputs and the power-on reset are ORed with the supervisor's requests in ctl
(rstb = not (reset or por or srst), acqb = not (acquire or sacq)). The supervisor never trips in
run: rows trips_sine (200 mV p-p out at 10 Hz, 100 Hz and 1 kHz), trips_g50, trips_acq,
trips_step and trips_mc (20 mismatch samples at tt) print the number of trips, zero at every
corner (figures below).

### Gain setting

gain high puts a second 20 fF unit beside Cfb (gain 50): its free plate, a node s, moves from
vcm to out through two lv NMOS switches (no switch touches inn), and a second replica sink on
each of fbnet's replicas doubles the pseudo-resistor's bias current, so that f_hp stays in its
band. Figures at gain 50: closedloop with gsel = 1 (rows gain_err_g50, f_hp_g50, peak_pct_g50):
gain error 0.11-0.28 %, f_hp 2.58-6.90 Hz, peaking at most 0.099 % (revision three's run).

### Power-up and recovery

The powerup bench (benches/powerup.sp) starts from every source at 0 V. With pre = 0 it ramps
vdd, vcm, vin and the iref source and current together (10 us, 1 ms or 10 ms); with pre = 1 vcm,
vin and iref come up in 10 us and the supply ramps 100 us later; with dip = 1 the supply is full
from the start and falls to 0.5 V for 1 ms at 30 ms (10 us edges). Sequenced (rows
ready_powerup, final_powerup): reset raised at 20 us and dropped at 1.02 ms, acquire from 0.52 ms
to 51.02 ms. Every other row holds reset and acquire low: the power-on reset and the supervisor
alone. Ready: the last time out was 5 mV off its final level (the mean of the run's last 10 ms),
counted from the ramp's start or the dip; final: that level against the operating point's out_dc.
The recovery runs end at 200 ms (the sequenced and 10 us runs at 300 ms), and out must be settled
for the last 100 ms.

| figure (powerup bench, ms; revision three's run) | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| sequenced: ready | 3.42 | 0.30 | 0.020 | 3.15 | 4.93 | 250 |
| pins low, 10 us ramp: ready | 3.42 | 0.29 | 0.020 | 3.14 | 4.93 | 250 |
| pins low, 1 ms ramp | 3.90 | 1.12 | 0.96 | 3.75 | 5.33 | 250 |
| pins low, 10 ms ramp | 33.7 | 10.1 | 39.9 | 10.2 | 13.9 | 250 |
| references first, 10 us ramp | 3.27 | 0.16 | 0.018 | 3.15 | 4.77 | 250 |
| references first, 1 ms ramp | 3.81 | 1.17 | 0.74 | 3.65 | 5.18 | 250 |
| references first, 10 ms ramp | 15.1 | 9.19 | 15.4 | 13.5 | 33.2 | 250 |
| brown-out to 0.5 V for 1 ms, from the dip | 10.5 | 88.2 | 1.80 | 4.69 | 6.43 | 250 |
| the power-on reset's release, 10 us ramp | 3.03 | 3.28 | 2.97 | 3.00 | 2.78 | - |

Final level against out_dc in every one of these runs: at most 0.71 mV (tt), limit 5 mV. The
ss_cold 10 ms ramp stopped ngspice (timestep too small) in revision three's run; its figure is
from `signoff sim signoff/cfamp.toml powerup --samples 0` with the bench's chgtol 1e-16, which
gave every other figure of this table again within 0.1 ms.

Input steps (steps bench, benches/steps.sp): a step of 1.2-20 mV at vin with 100 us edges, held
350 ms, then the step back, pins low; ready is the later of the two, from each step, against
out_dc.

| step (steps bench, ms) | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| 1.2 mV (out 120 mV off: no trip) | 159 | 120 | 199 | 98.9 | 87.1 | 250 |
| 1.5 mV (150 mV: no trip) | 183 | 140 | 221 | 115 | 97.5 | 250 |
| 2 mV | 23.3 | 51.8 | 34.4 | 15.5 | 27.4 | 250 |
| 2.5 mV | 26.8 | 60.4 | 39.1 | 17.9 | 31.2 | 250 |
| 3 mV | 29.0 | 1.37 | 33.1 | 4.16 | 25.6 | 250 |
| 20 mV (a rail) | 0.94 | 11.7 | 0.93 | 4.08 | 5.55 | 250 |

The 2-20 mV rows: `signoff sim signoff/cfamp.toml steps --samples 0` with the bench's chgtol
1e-16, after revision three's run, in which ngspice had stopped at the reset's edge in seven of
these runs (design notes, "Recovery by itself"). Out within 0.14 mV of out_dc at every
segment's end.

The supervisor bench (benches/supervisor.sp, 5 us steps, pins low) takes out 300 mV off (past
the outer window), then 200 mV off (past the inner one only): reset after 0.92-1.09 ms (row
sup_trip, 0.3-2 ms), acquire after 1.43-1.64 ms (sup_trip_acq, 1-3 ms), and out back within 5 mV
in 15.4-33.9 ms (sup_ready, at most 50 ms), at the five corners.

### Overload recovery

A 20 mV step at vin (100 us edge; 2 V at out) drives out to a rail; reset follows for 1 ms from
1 ms after the step, and acquire from 1.5 ms to 52 ms after it. The overload bench
(benches/overload.sp) does it to the low rail and, 300 ms later, to the high rail. With the
supervisor, out is usually back before the pin's reset.

| figure (overload bench, worse rail, revision three's run) | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| ready after the step (ms) | 4.01 | 16.4 | 0.93 | 4.24 | 5.84 | 250 |
| out 290-300 ms after the step against out_dc (mV) | 0.53 | 0.40 | 0.53 | 0.41 | 0.24 | 5 |

## Electrical characteristics

Five corners: tt (1.2 V, 27 C); ss_cold, ss_hot (slow MOS, worst-case passives, 1.08 V, -20 and
85 C); ff_cold, ff_hot (fast MOS, best-case passives, 1.32 V, -20 and 85 C). Run: revision
three's run; mismatch rows over 20 fixed-seed samples at tt. Min and max over the five corners,
with the corner where that run's table named it; typ where it printed a figure at tt alone, '-'
where it did not. Revision two's whole table, with typical figures: doc/characteristics.md.

| figure | conditions | min | typ (tt) | max | limit | bench |
|---|---|---|---|---|---|---|
| open-loop DC gain A0 | out/(vcm - inn) at 1 Hz, in the gain-100 loop | 90.2 (ff_hot) | 96.1 | 97.8 | >= 80 dB | openloop |
| A0 over mismatch | 20 samples at tt | 95.6 | | 96.6 | >= 80 dB | openloop |
| closed-loop gain error | at 1 kHz, against Cin/Cfb of reference instances | 0.22 | - | 0.52 (ff_hot) | <= 2 % | closedloop |
| gain error over mismatch | 20 samples at tt | 0.051 | | 1.12 | <= 2 % | closedloop |
| gain against the designed 100 | 1 kHz sine, 200 mV p-p out | 0.020 | 0.24 | 0.63 (ff_hot) | <= 2 % | sine |
| high-pass corner f_hp | -3 dB below the 1 kHz gain | 3.00 (ss_hot) | - | 6.93 (ff_cold) | <= 10 Hz (2-8 Hz project) | closedloop |
| f_hp in acquire | acquire high | 21.4 (ss_cold) | - | 75.5 | >= 16 Hz (project) | closedloop |
| gain peaking below 1 kHz | | 0.018 | - | 0.094 | <= 1 % | closedloop |
| settling to 1 % | 200 mV output step into 1 pF, worse edge | 2.91 | - | 4.45 (ss_hot) | <= 8 us | step |
| input-referred noise | 10 Hz-10 MHz, output noise over the mid-band gain | 13.7 | - | 16.7 (ff_hot) | <= 40 uV rms (stretch 20) | noise |
| phase margin, main loop | gain 100, 1 pF | 90.1 (ff_hot) | - | 90.6 | >= 60 deg | loop |
| phase margin, boost_n loop | | 81.7 | - | 83.1 | >= 60 deg | boostloop |
| phase margin, boost_p loop | | 89.1 | - | 91.1 | >= 60 deg | boostloop |
| least A0 over the swing | out_dc and ± 100 mV, at ss_cold (the row's corner) | 96.8 | | | >= 60 dB | swing |
| least A0 over the swing, every corner | out_dc and ± 100 mV | 87.9 (ff_hot) | - | 97.1 | >= 80 dB (project) | swing |
| output DC shift | 200 mV p-p at 1 kHz for 200 ms | 6.5 | - | 9.1 (ss_hot) | <= 15 mV | sine |
| output DC level | 20 mismatch samples at tt | 0.4399 | | 0.4414 | 0.41-0.47 V | openloop |
| supply current | into vdd, iref not counted; the other corners not run on revision three | - | 39.0 | - | <= 45 uA at tt | supply |
| what the boosters buy | A0 less that with fixed cascode gates | 29.7 (ff_hot) | - | 34.3 | >= 20 dB | cascode |
| model against transistors | gain error at 1 kHz (model bench) | 0.0012 | - | 0.0021 (ff_cold) | <= 0.3 pp | model |

The specification's crossings (slow and cold at 1.32 V, fast and hot at 1.08 V; rows
cross_gain_err, cross_f_hp, closedloop bench): slow and cold at 1.32 V, gain error 0.20 % and
f_hp 5.75 Hz (`.ci/run` on a clean clone, 2026-12-26); fast and hot at 1.08 V not measured, and
both rows stay open ("What is not met").

### Noise over mismatch

`make noise-mc` (the noise bench over 200 fixed-seed mismatch samples at tt, core, fbnet, bias and
pbias extracted, revision three's core without the supervisor): median 14.93 uV, worst 15.25 uV
(sample 13), none over 20 uV; in revision two one sample of 200 read 52.9 uV, from boost_p's
minimum-size pair. Row noise_mc (20 samples, at most 40 uV) gates in CI.

### Noise by part

The noise bench lists each part's share, input-referred rms (the devices' integrated output
noise summed in power, over the mid-band gain). Run: noise attempt 5's (doc/attempts/noise-5.md,
`signoff run signoff/cfamp.toml --only spec -j 2`), on revision three's core and bias before the
supervisor joined ctl; revision three's run gave totals of 13.7-16.7 uV.

| part | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input pair | 9.69 | 8.87 | 10.78 | 8.77 | 10.64 |
| folding sinks and top mirror | 9.46 | 8.81 | 10.53 | 8.60 | 10.78 |
| the core's tail, cascodes and boosters | 3.21 | 2.88 | 3.47 | 3.07 | 3.88 |
| the pair's well divider | 3.56 | 3.48 | 3.37 | 3.65 | 3.44 |
| fbnet (pseudo-resistor, replicas, switches) | 2.57 | 2.52 | 2.19 | 3.01 | 3.40 |
| bias, pbias, ctl | 3.30 | 2.76 | 3.70 | 3.16 | 4.14 |
| total (uV rms) | 14.94 | 13.80 | 16.37 | 13.86 | 16.86 |

### Input pair headroom

`make headroom` (tools/opreport.py --headroom; schematic, the operating point of each corner and
of fast-cold at 1.08 V; run on revision three on 2026-12-26): the well's forward bias, the well
above the pair's drains, and the
tail's and the pair's margins above their Vds,sat, with the divider as drawn and with the well
held 50 mV nearer the tail by a bench source.

| corner | forward bias (mV) | wl - xn (mV) | tail margin (mV) | pair margin (mV) | tail margin, 50 mV less forward bias (mV) |
|---|---|---|---|---|---|
| tt | 306 | 312 | 270 | 479 | 243 |
| ss_cold | 344 | 404 | 64 | 641 | 38 |
| ss_hot | 291 | 259 | 168 | 385 | 138 |
| ff_cold | 310 | 343 | 393 | 536 | 368 |
| ff_hot | 259 | 220 | 496 | 286 | 468 |
| ff_cold at 1.08 V | 309 | 345 | 157 | 544 | 132 |

## Typical curves

From revision two's datasheet runs (`make datasheet`, on revision two); core, fbnet, bias and
pbias extracted, the rest schematic.

Closed-loop gain |out/vin| at tt, ss_cold and ff_hot from 0.1 Hz (closedloop bench):

![closed-loop gain](img/gain.png)

Input-referred noise density at tt: the output noise density over the mid-band gain, the
quantity that the noise row integrates (noise bench). Below a few kHz the flicker noise of the
folding sinks, the top mirror and the input pair.

![noise](img/noise.png)

Step response at tt: out steps to DC - 100, DC + 100 and DC - 100 mV (step bench):

![step](img/step.png)

The main figures at tt process against temperature (1.2 V) and against supply (27 C):
`signoff sim ... openloop closedloop step noise --corner tt --samples 0 --at temp=-20,0,27,55,85`
and `--at vdd=1.08,1.14,1.2,1.26,1.32` (build/datasheet/temp, build/datasheet/vdd). Every point
of both sweeps found its operating point with no fallback, tt at 0 C included.

![against temperature](img/temperature.png)

![against supply](img/supply.png)

## What the regulated cascodes buy

The cascode bench (benches/cascode.sp, row boost_buys_db) runs the product beside a bench copy
of the same circuit in which the output cascodes' gates sit on fixed bias: cfamp_open with its
gn and gp on the vcn and vcp of a second bias instance fed by its own iref (the bias of the
left-hand cascodes), the boosters' outputs left open. Nothing in the product is switched. Both
are measured as in the openloop and closedloop benches. Run: revision two's run; revision
three's run gave 29.7-34.3 dB bought (row boost_buys_db), and the table's other columns of
revision three were not printed.

| corner | A0 regulated (dB) | A0 fixed gates (dB) | bought (dB) | gain error regulated (%) | gain error fixed gates (%) |
|---|---|---|---|---|---|
| tt | 95.58 | 61.56 | 34.02 | 0.29 | 12.77 |
| ss_cold | 95.87 | 61.57 | 34.30 | 0.26 | 11.92 |
| ss_hot | 91.31 | 58.18 | 33.13 | 0.45 | 16.82 |
| ff_cold | 97.10 | 63.50 | 33.60 | 0.26 | 11.23 |
| ff_hot | 92.67 | 59.11 | 33.57 | 0.42 | 17.06 |

With fixed gates the loop gain at 1 kHz left 11-17 % of gain error in revision two, five to nine
times the 2 % limit; with the boosters revision three's gain error is 0.22-0.52 %.

## Area and layout

| cell | drawn by | area | figure |
|---|---|---|---|
| core (ota, boost_n, boost_p) | layout/core.py, by hand | 8648 um2 (102.9 x 84.1 um) | doc/img/core.png |
| fbnet (Cfb, gain-50 unit, pseudo-resistor, reset) | layout/fbnet.py, by hand | 2193 um2 | doc/img/fbnet.png |
| bias | layout/column.py, a column of devices from the schematic | 10192 um2 | - |
| pbias | layout/column.py | 8667 um2 | - |

Areas as `signoff run` reports them in `make test` (signoff/core.toml, fbnet.toml, bias.toml,
pbias.toml; `.ci/run` on a clean clone, 2026-12-26, revision three); each also passes DRC with the
kit's KLayout deck, netgen LVS, extraction and its own rows. In the core the thick-oxide pair stands
in two rows of 40 fingers of 10u/0.5u, A B B A below and B A A B above, with a dummy at each row's
end, in its own NWell (wl) and tie ring under ThickGateOx; the 8 rhigh units of its well divider
stand beside it, and no out route crosses its well. The columns of bias and pbias are a first
drawing: each device in its own ring, several times the area a hand layout would take. ctl and cin
are not drawn; their MIM alone takes about 2600 um2 (Cin 100 x 12.96 um2, the power-on reset's 36.5
x 36.5 um).

![core](img/core.png)

![fbnet](img/fbnet.png)

## The model

model/cfamp.py predicts the gain error at 1 kHz, 1 % settling and the input-referred noise from
parameters that its command bench (model/bench.py) takes from block runs at the same corner:
the core's complex A(f) with its load, its input noise density, Cp at inn (the thick pair's and
its well's, with fbnet's junctions and the wire: 299-309 fF extracted), the core's own out-to-inn
capacitance beside Cfb, Cin and Cfb as transcapacitances and fbnet's conductance. Its equations: design notes, "Model". Row model (at
most 0.3 pp) compares its gain error with the whole amplifier's on transistors in the same
bench.

| corner | A0 (model) | gain error, model | gain error, transistors | difference | settling, model | noise, model | Cp |
|---|---|---|---|---|---|---|---|
| tt | 95.58 dB | 0.290 % | 0.289 % | 0.0017 pp | 3.27 us | 17.5 uV | 302 fF |
| ss_cold | 95.90 dB | 0.263 % | 0.261 % | 0.0016 pp | 3.00 us | 16.8 uV | 299 fF |
| ss_hot | 91.31 dB | 0.447 % | 0.445 % | 0.0016 pp | 4.16 us | 20.1 uV | 302 fF |
| ff_cold | 97.10 dB | 0.262 % | 0.259 % | 0.0027 pp | 2.62 us | 15.3 uV | 304 fF |
| ff_hot | 92.68 dB | 0.421 % | 0.418 % | 0.0035 pp | 3.81 us | 19.1 uV | 309 fF |

Run: revision two's run (model bench; rows model and model_a0). Over 10 mismatch samples at tt
(row model_mc): at most 0.034 pp. Revision three's run: difference 0.0012-0.0021 pp (row model),
at most 0.0066 pp over 10 samples (model_mc), the model's A0 90.3-97.8 dB (model_a0); its other
columns were not printed. Against the transistor benches of the same run: settling 3.45,
3.14, 5.13, 2.73, 4.46 us (step) and noise 19.0, 17.9, 21.3, 17.1, 20.7 uV (noise): the model's
settling is one-pole-and-a-half and reads 4-19 % fast; its noise leaves out pbias and the bias
lines outside the core deck and reads 6-11 % low.

Over mismatch (a record, not CI: revision two's datasheet run of 200 samples at tt, `make datasheet
PARTS=model`, that is `signoff sim signoff/cfamp.toml model --corner tt --samples 200`,
build/datasheet/model): all 200 samples gave figures, none fell back to a transient operating
point. Over the 200 and the nominal run: the model's gain error 0.0007-1.11 % (mean 0.34 %), the
transistors' 0.001-1.12 % (mean 0.34 %), all under the 2 % limit; their difference at most
0.144 pp (sample 175; mean 0.010 pp), under the model row's 0.3 pp; the model's A0
91.97-96.72 dB.

![mismatch](img/mismatch.png)

## What is not met

signoff/pending lists the specification's crossing rows cross_gain_err and cross_f_hp: the fast-hot
1.08 V crossing was not measured, because the closedloop bench's operating point fell back to a
transient one there; revision three's run was therefore SIGNOFF OPEN. Every other row was met, four
of them (ready_ramp, final_ramp, ready_step, final_step) in `signoff sim` runs after it ("Power-up
and recovery"); the stretch rows too (A0 96.1 dB at tt against 90, noise 13.7-16.7 uV against 20).
The well divider's share of the noise, 3.4-3.7 uV in noise attempt 5's run, is over the 3 uV line of
the noise budget.
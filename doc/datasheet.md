# cfamp: gain-boosted capacitive-feedback sensor amplifier, IHP SG13G2

Every figure names the run that made it and what it was simulated on: core, fbnet, bias and
pbias from their extracted layout (Magic, capacitance only), the servo, ctl and cin from their
schematic, unless a line says otherwise. Figures of the model (model/cfamp.py) are marked so.
No figure here comes from silicon.

## What it is

cfamp is the readout front end of a low-power sensor chip: an inverting capacitive-feedback
amplifier with a closed-loop gain of -Cin/Cfb = -100 (Cin 2 pF of 100 cap_cmim units, Cfb one
20 fF unit), untrimmed, on 1.08-1.32 V from -20 to 85 C, drawing 33.5 uA at tt. The signal is
AC-coupled: a pseudo-resistor across Cfb sets a high-pass corner of 2.8-5.9 Hz, and an
integrating servo takes away at DC the pA of gate current that the OTA's thin-oxide input pair
leaks into the virtual ground, so that the output rests at vcm.

The OTA is a folded cascode with a PMOS input pair (sg13_lv MOS). Both output cascodes are
regulated: a booster amplifier holds the source of each (boost_n on the NMOS cascode, boost_p on
the PMOS cascode) and drives its gate. This lifts the open-loop gain by 33-34 dB, from 56-59 dB
to 89-93 dB, and the closed-loop gain error from 11-15 % to 0.25-0.40 % (see "What the
regulated cascodes buy"). The pA parts (fbnet's pseudo-resistor, pbias, the servo) are
thick-oxide sg13_hv devices.

## Block diagram

```
 iref ─►┌──────┐ vbp vcp vbn vcn vrn vrp   ┌──────────────────────────────────┐
 2 uA   │ bias │──────────────────────────►│ core (drawn)                     │
        └──┬───┘                           │  ota: folded cascode, PMOS pair  │
           │ inb (200 nA)                  │  boost_n, boost_p: cascode loops │
        ┌──▼────┐ vnpr, vnacq (pA bias)    │ inp        inn             out   │
        │ pbias │─────────┬────────┐       └──┬──────────┬───────────────┬────┘
        └──▲────┘         │        │          │          │               │
 vcm ──────┼──(0.44 V)────┼────────┼──────────┘          │  ┌─────────┐  │
 vin ──────┼──────────────┼────────┼──── cin 2 pF ───────┼──┤ fbnet   ├──┼──► out
           │              │        └─────────────────────┼─►│ (drawn) │  │
 reset ─┐ ┌┴────┐ rstb    │                              │  │ Cfb, pR │  │
 acquire┴►│ ctl │ acqb ───┼──────────────────────────────┼─►│ reset   │  │
          └─────┘         │    ┌───────┐  sinks I_leak   │  └─────────┘  │
                          └───►│ servo │◄────────────────┘               │
                               │ integr│◄────────────────────────────────┘
                               └───────┘  (out against vcm)
```

| block | file | contents |
|---|---|---|
| ota | ip/ota.spice | folded cascode, PMOS pair 12u/0.5u, 25.6 uA |
| boost_n, boost_p | ip/boost_n.spice, ip/boost_p.spice | booster amplifiers of the NMOS and PMOS output cascodes, 1 and 1.5 uA |
| core | ip/core.spice | ota and both boosters; drawn (layout/core.py) |
| bias | ip/bias.spice | wide-swing cascode bias from iref, replicas vrn, vrp of the cascodes' sources; 200 nA for pbias; drawn (layout/column.py) |
| pbias | ip/pbias.spice | pA bias of fbnet's replicas and of the servo; reset and acquire currents; drawn (layout/column.py) |
| fbnet | ip/fbnet.spice | Cfb, current-set pseudo-resistor (two hv PMOS, gates from replica diodes), reset device, the gain-50 unit and its switches; drawn (layout/fbnet.py) |
| servo | ip/servo.spice | Miller integrator of out against vcm driving an hv NMOS sink on inn; acquire paths |
| ctl | ip/ctl.spice | pull-downs and inverters of reset, acquire and gain |
| cin | ip/cin.spice | Cin, 100 separate cap_cmim units (tools/gen_cin.py) |

## Pins

`.subckt cfamp vdd vss vin vcm iref reset acquire gain out` (ip/cfamp.spice); an xschem symbol
with the same pins, ip/cfamp.sym, includes that netlist (tests/test_symbol.py netlists it with
xschem).

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08-1.32 V | 32.0-35.2 uA over the five corners, 33.5 uA at tt |
| vss | supply | 0 V | |
| vin | input | any DC level; 0.44 V in the benches | signal, through Cin (2 pF) to the virtual ground |
| vcm | input | 0.44 V; 0.42-0.46 V held by row f_hp_vcm | reference of the virtual ground and of the output's DC level; draws pA (-2.5 pA, out of the pin, at tt: supply bench, printed figure ivcm_pa) |
| iref | input | 2 uA into the pin | bias reference, sunk by an NMOS diode to vss; not counted in the supply current |
| reset | input, high active | vss or vdd | reset mode; pulled down on chip, 2.3 uA from a pin held high (1.3-3.8 uA over the corners; ctl alone, schematic) |
| acquire | input, high active | vss or vdd | acquisition mode; pulled down as reset |
| gain | input | vss or vdd | low (default, pulled down): gain 100; high: gain 50 |
| out | output | vcm ± 100 mV linear | drives 1 pF (the benches' load) |

## Modes

| reset | acquire | mode | what changes |
|---|---|---|---|
| low | low | run | the product's own operation; every switch is an hv PMOS held off by vdd |
| high | any | reset | an hv PMOS across fbnet joins out to inn; pbias puts 20 nA more into the vnpr diode, so that every replica sink runs 100 times its current and the replica gates reach their level during reset |
| low | high | acquisition | the servo made fast with no charge on its integrator at balance: replica current 65 times higher, a proportional path C_z (1.8 pF), an integral path, and two slew diodes between out and the servo, off within ~0.3 V of balance |

Left open, the three control inputs are held low: the amplifier runs at gain 100.

### Gain setting

gain high puts a second 20 fF unit beside Cfb (gain 50): its free plate, a node s, moves from
vcm to out through two lv NMOS switches (no switch touches inn), and a second replica sink on
each of fbnet's replicas doubles the pseudo-resistor's bias current, so that f_hp stays in its
band. At gain 100 the second unit hangs from inn to vcm (Cp +20 fF, about 1 % less feedback
factor). The powerup and overload benches run at gain 100; the reset device clears both units
at either setting (s sits on out or vcm), which no bench runs at gain 50. Figures at gain 50:
closedloop with gsel = 1 (rows gain_err_g50, f_hp_g50, peak_pct_g50), below.

### Power-up sequence

After the supply is up: reset for 1 ms, acquire from 0.5 ms before reset falls to 50 ms after,
then run. The powerup bench (benches/powerup.sp) ramps vdd, vcm, vin and the iref source from 0
in 10 us, starts every node at 0 V, raises reset at 20 us and drops it at 1.02 ms, raises
acquire at 0.52 ms and drops it at 51.02 ms, control edges of 10 ns through 10 kohm.

| figure (powerup bench, five corners) | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| ready: out stays within 5 mV of its final level after (ms) | 36.9 | **269** | 185 | 196 | 29.6 | 250 |
| out at 290-300 ms against out_dc (mV) | 0.76 | **43.5** | **261** | 0.72 | 0.72 | 5 |

### Overload recovery

A 20 mV step at vin (100 us edge; 2 V at out) drives out to a rail; the sequence above then follows: reset
1 ms from 1 ms after the step, acquire from 1.5 ms to 52 ms after it. The overload bench
(benches/overload.sp) does it to the low rail and, 300 ms later, to the high rail.

| figure (overload bench, worse rail) | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| ready after the step (ms) | 48.6 | 50.1 | 68.9 | 46.3 | 17.7 | 250 |
| out 290-300 ms after the step against out_dc (mV) | 1.8 | **5.9** | **9.9** | 0.24 | 1.4 | 5 |

Both tables: the datasheet's corner run (build/datasheet/corners, below; the sign-off run of
`make test` gave the same figures); core, fbnet, bias and pbias extracted. Bold: not met. The attempts on these rows: design notes, "Reset and acquisition".

## Electrical characteristics

Five corners: tt (1.2 V, 27 C); ss_cold, ss_hot (slow MOS, worst-case passives, 1.08 V, -20 and
85 C); ff_cold, ff_hot (fast MOS, best-case passives, 1.32 V, -20 and 85 C). Run: `make
datasheet` (doc/plots.py), which starts `signoff sim signoff/cfamp.toml` of every bench at the
five corners into build/datasheet/corners, and of the benches with mismatch rows at tt
(20 samples, fixed seeds) into build/datasheet/mismatch; the whole generated table, every row
with its limit, is doc/characteristics.md. Core, fbnet, bias and pbias extracted, the rest
schematic.

| figure | conditions | min | typ (tt) | max | limit | bench |
|---|---|---|---|---|---|---|
| open-loop DC gain A0 | out/(vcm - inn) at 1 Hz, in the gain-100 loop | 88.8 (ss_hot) | 92.1 | 93.0 (ff_cold) | >= 80 dB | openloop |
| A0 over mismatch | 20 samples at tt | 88.8 | | 92.6 | >= 80 dB | openloop |
| closed-loop gain error | at 1 kHz, against Cin/Cfb of reference instances | 0.25 (ff_cold) | 0.27 | 0.40 (ss_hot) | <= 2 % | closedloop |
| gain error over mismatch | 20 samples at tt | 0.028 | | 1.18 | <= 2 % | closedloop |
| gain against the designed 100 | 1 kHz sine, 200 mV p-p out | 0.14 (ss_cold) | 0.36 | 0.79 (ff_hot) | <= 2 % | sine |
| high-pass corner f_hp | -3 dB below the 1 kHz gain | 2.81 (ss_hot) | 3.37 | 5.90 (ff_hot) | <= 10 Hz (2-8 Hz project) | closedloop |
| gain peaking below 1 kHz | | 0.001 (ss_hot) | 0.16 | 0.38 (ff_cold) | <= 1 % | closedloop |
| settling to 1 % | 200 mV output step into 1 pF, worse edge | 3.51 (ff_cold) | 4.20 | 5.66 (ss_hot) | <= 8 us | step |
| input-referred noise | 10 Hz-10 MHz, output noise over the mid-band gain | 49.4 (ss_cold) | 62.9 | **95.5 (ff_hot)** | <= 40 uV rms | noise |
| phase margin, main loop | gain 100, 1 pF | 90.8 (ff_hot) | 91.1 | 91.2 (ss_cold) | >= 60 deg | loop |
| phase margin, boost_n loop | | 72.6 (ff_cold) | 74.0 | 75.9 (ss_hot) | >= 60 deg | boostloop |
| phase margin, boost_p loop | | 90.6 (ff_cold) | 91.0 | 91.3 (ss_hot) | >= 60 deg | boostloop |
| least A0 over the swing | out_dc and ± 100 mV (row judged at ss_cold: 91.3 dB) | 65.2 (ss_hot) | 82.9 | 92.1 (ff_cold) | >= 60 dB | swing |
| output DC shift | 200 mV p-p at 1 kHz for 200 ms | 1.1 (tt) | 1.1 | 8.5 (ff_cold) | <= 15 mV | sine |
| output DC level | 20 mismatch samples at tt | 0.4368 | 0.4406 | 0.4450 | 0.41-0.47 V | openloop |
| supply current | into vdd, iref not counted | 32.0 (ss_hot) | 33.5 | 35.2 (ff_cold) | <= 45 uA at tt | supply |
| what the boosters buy | A0 less that with fixed cascode gates | 33.1 (ss_hot) | 34.1 | 34.3 (ss_cold) | >= 20 dB | cascode |
| gain error at gain 50 | gain pin high, closedloop at gsel = 1 | 0.13 (ff_cold) | 0.14 | 0.21 (ff_hot) | <= 2 % (project) | closedloop |
| f_hp at gain 50 | | 2.44 (ss_hot) | 3.64 | 5.63 (ff_cold) | 2-8 Hz (project) | closedloop |
| gain peaking at gain 50 | | 0.000 (ss_hot) | 0.11 | 0.16 (ff_cold) | <= 1 % (project) | closedloop |
| model against transistors | gain error at 1 kHz (model bench) | 0.011 (ss_cold) | 0.014 | 0.034 (ff_hot) | <= 0.3 pp | model |

The specification's crossings (slow and cold at 1.32 V, fast and hot at 1.08 V; rows
cross_gain_err, cross_f_hp): gain error 0.24-0.40 %, f_hp 2.81-5.90 Hz (closedloop).

## Typical curves

All from the runs above (`make datasheet`); core, fbnet, bias and pbias extracted, the rest
schematic.

Closed-loop gain |out/vin| at tt, ss_cold and ff_hot (closedloop bench):

![closed-loop gain](img/gain.png)

Input-referred noise density at tt: the output noise density over the mid-band gain, the
quantity that the noise row integrates (noise bench). The low-frequency part is the shot noise
of the input pair's gate current and of the servo's equal sink current, which reaches the
output through Cfb; above 1 kHz the input pair's flicker noise.

![noise](img/noise.png)

Step response at tt: out steps to DC - 100, DC + 100 and DC - 100 mV (step bench):

![step](img/step.png)

The main figures at tt process against temperature (1.2 V) and against supply (27 C):
`signoff sim ... openloop closedloop step noise --corner tt --samples 0 --at temp=-20,0,27,55,85`
and `--at vdd=1.08,1.14,1.2,1.26,1.32` (build/datasheet/temp, build/datasheet/vdd). At 0 C no
bench found its operating point from the benches' starting guess (a transient-op fallback, which
the benches refuse): that point is a gap, marked x. At -20 C, 1.08 V and 1.32 V it is found.

![against temperature](img/temperature.png)

![against supply](img/supply.png)

## What the regulated cascodes buy

The cascode bench (benches/cascode.sp, row boost_buys_db) runs the product beside a bench copy
of the same circuit in which the output cascodes' gates sit on fixed bias: cfamp_open with its
gn and gp on the vcn and vcp of a second bias instance fed by its own iref (the bias of the
left-hand cascodes), the boosters' outputs left open. Nothing in the product is switched. Both
are measured as in the openloop and closedloop benches. Run: the datasheet's corner run
(build/datasheet/corners); core, fbnet, bias and pbias extracted.

| corner | A0 regulated (dB) | A0 fixed gates (dB) | bought (dB) | gain error regulated (%) | gain error fixed gates (%) |
|---|---|---|---|---|---|
| tt | 92.05 | 57.99 | 34.06 | 0.27 | 12.15 |
| ss_cold | 92.20 | 57.88 | 34.31 | 0.27 | 12.16 |
| ss_hot | 88.77 | 55.69 | 33.08 | 0.40 | 15.18 |
| ff_cold | 92.98 | 59.34 | 33.64 | 0.25 | 10.66 |
| ff_hot | 89.45 | 56.27 | 33.18 | 0.37 | 14.57 |

With fixed gates the loop gain at 1 kHz (A0 over a noise gain of about 107) leaves 11-15 % of
gain error, five to seven times the 2 % limit; the boosters bring it to a fifth of the limit.

## Area and layout

| cell | drawn by | area | figure |
|---|---|---|---|
| core (ota, boost_n, boost_p) | layout/core.py, by hand | 3272 um2 (61.6 x 53.2 um) | doc/img/core.png |
| fbnet (Cfb, gain-50 unit, pseudo-resistor, reset) | layout/fbnet.py, by hand | 2176 um2 (62.5 x 34.8 um) | doc/img/fbnet.png |
| bias | layout/column.py, a column of devices from the schematic | 5667 um2 | - |
| pbias | layout/column.py | 9657 um2 | - |

Areas as `signoff run` reports them (signoff/core.toml, fbnet.toml, bias.toml, pbias.toml; each
also passes DRC with the kit's KLayout deck, netgen LVS, extraction and its own row). The
columns of bias and pbias are a first drawing: each device in its own ring, wired by a channel of
Metal4 trunks, several times the area a hand layout would take. The servo, ctl and cin are not
drawn; the servo drawn as a column failed the closed loop (mid of R_int unbalanced; design
notes, "Layout: bias and pbias"). Their MIM alone takes about 6600 um2 (netlist sizes: Cin
100 x 12.96 um2, the servo's C_int 2 x 2025 um2 and C_z 1225 um2).

![core](img/core.png)

![fbnet](img/fbnet.png)

## Supply current

32.0-35.2 uA into vdd over the five corners, 33.5 uA at tt (supply bench: mean over 10 us of
transient after the operating point; limit 45 uA at tt). Of it, at tt: the OTA 25.6 uA, the
boosters 2.5 uA, the rest bias, pbias and servo (operating point, design notes "Sizing and
benches"). Not counted: the 2 uA of iref, and 2.3 uA into each of reset and acquire while held
high.

## The model

model/cfamp.py predicts the gain error at 1 kHz, 1 % settling and the input-referred noise from
parameters that its command bench (model/bench.py) takes from block runs at the same corner:
the core's complex A(f) with its load, its input noise density and gate current, Cp at inn, Cin
and Cfb as transcapacitances, fbnet's conductance and the servo's sink. Its equations and their
sources: design notes, "Model". Row model (at most 0.3 pp) compares its gain error with the
whole amplifier's on transistors in the same bench.

| corner | A0 (model) | gain error, model | gain error, transistors | difference | settling, model | noise, model |
|---|---|---|---|---|---|---|
| tt | 92.06 dB | 0.260 % | 0.274 % | 0.014 pp | 4.05 us | 60.1 uV |
| ss_cold | 92.25 dB | 0.255 % | 0.267 % | 0.011 pp | 3.87 us | 48.8 uV |
| ss_hot | 88.84 dB | 0.376 % | 0.396 % | 0.020 pp | 4.86 us | 58.4 uV |
| ff_cold | 92.99 dB | 0.235 % | 0.247 % | 0.012 pp | 3.44 us | 68.9 uV |
| ff_hot | 89.83 dB | 0.337 % | 0.371 % | 0.034 pp | 4.39 us | 84.0 uV |

Run: the datasheet's corner run (build/datasheet/corners, model bench); core, fbnet, bias and
pbias extracted. Against the transistor benches of the same run: settling 4.20, 3.93, 5.66,
3.51, 4.94 us (step) and noise 62.9, 49.4, 58.9, 79.3, 95.5 uV (noise): the model's settling is
one-pole-and-a-half and reads 1-13 % fast, its noise leaves out pbias, the servo's integrator and
the bias lines and reads 1-13 % low.

Over supply and temperature (a record, not CI: `make model-sweep`, tt process, 1.08/1.2/1.32 V
at -20/27/85 C):

| temperature, supply | A0 (model) | gain error, model | gain error, transistors | difference | settling, model |
|---|---|---|---|---|---|
| -20 C, 1.08 V | 92.23 dB | 0.256 % | 0.267 % | 0.011 pp | 3.74 us |
| -20 C, 1.2 V | 92.84 dB | 0.239 % | 0.250 % | 0.010 pp | 3.62 us |
| -20 C, 1.32 V | 93.23 dB | 0.229 % | 0.239 % | 0.010 pp | 3.54 us |
| 27 C, 1.08 V | 91.46 dB | 0.279 % | 0.293 % | 0.014 pp | 4.17 us |
| 27 C, 1.2 V | 92.06 dB | 0.260 % | 0.274 % | 0.014 pp | 4.05 us |
| 27 C, 1.32 V | 92.44 dB | 0.249 % | 0.262 % | 0.013 pp | 3.96 us |
| 85 C, 1.08 V | 89.12 dB | 0.364 % | 0.389 % | 0.025 pp | 4.70 us |
| 85 C, 1.2 V | 89.57 dB | 0.346 % | 0.370 % | 0.024 pp | 4.60 us |
| 85 C, 1.32 V | 89.77 dB | 0.338 % | 0.362 % | 0.024 pp | 4.52 us |

Every one of the nine runs gave its figures (build/model-sweep/model.csv); core, fbnet, bias
and pbias extracted.

Over mismatch (a record, not CI: the datasheet's run of 200 samples at tt, `signoff sim
signoff/cfamp.toml model --corner tt --samples 200`, build/datasheet/model): 194 samples gave
figures; 6 (samples 24, 48, 114, 128, 153, 172) did not, their whole-amplifier deck falling back
to a transient operating point from the benches' starting guess. Over the 194: the model's gain error
0.003-1.28 % (mean 0.36 %), the transistors' 0.002-1.30 % (mean 0.37 %), all under the 2 %
limit; their difference at most 0.185 pp (mean 0.022 pp), under the model row's 0.3 pp; the
model's A0 89.96-93.18 dB.

![mismatch](img/mismatch.png)

## What is not met

| row | limit | figure | where | status |
|---|---|---|---|---|
| noise | <= 40 uV | 49.4-95.5 uV | every corner | out of reach: the gate current of the thin-oxide input pair and the servo's equal sink current carry full shot noise into inn; a thick-oxide pair does not fit 1.08 V. Three attempts: doc/attempts/noise-1.md, noise-2.md, noise-3.md |
| ready_powerup (project) | <= 250 ms | 269 ms | ss_cold | pending: the acquisition loop rings where the servo's sink has least gm |
| final_powerup (project) | <= 5 mV | 43.5 mV, 261 mV | ss_cold, ss_hot | pending: at ss_hot the power-up leaves out at the low rail |
| final_overload (project) | <= 5 mV | 9.9 mV, 5.9 mV | ss_hot, ss_cold | pending |
| the servo drawn (beyond the specification) | - | - | - | pending: drawn as a column it failed the closed loop; it is simulated from its schematic |

Each stands in signoff/pending with its reason; six attempts on the power-up rows are in the
design notes ("Reset and acquisition"). The stretch rows (A0 >= 90 dB at tt: 92.05 dB, met;
noise <= 20 uV: missed) gate nothing.

Outside the sign-off's points, some operating points are not found from the benches' starting
guess (transient-op fallback, no figure): tt at 0 C (every bench of the temperature sweep), and
6 of the model's 200 mismatch samples (above). See the design notes, "Operating point at every
corner".

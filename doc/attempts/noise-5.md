# noise, attempt 5: a lean output branch, quieter bias and well lines

Rows: noise_stretch (input-referred, 10 Hz to 10 MHz, at most 20 uV rms, printed) at every corner
on the extracted core, aimed at 18 uV worst; noise_sch (the same limit, gating, every block from
its schematic: signoff/schematic.toml); noise_mc (at most 40 uV in each of 20 mismatch samples).

Change (ip/ota.spice, ip/bias.spice, ip/boost_p.spice; the bottom headroom line and boost_p's
offset in `make headroom`):
- the cascode branch from 4.8 to about 2.5 uA: folding sinks of ten units of 3.72u/8u (gm/ID ~12
  at ss_hot) in place of twelve of 1.1u/8u (gm/ID 7.3); the vrn replica at the new unit;
- the top mirror at 8u/4u in place of 8u/2u (its replica 3.2u/4u): a quarter of its flicker;
- NMOS cascodes 72u/2u in place of 24u/2u: lower Vds,sat for the bottom headroom line;
- the well divider at a quarter of its resistance, eight rhigh units of 29k in place of sixteen of
  58k (3.5 uA in place of 0.9 uA; the tail 20 units in place of 17): half the thermal noise that
  M2's gate-to-well capacitance couples into inn;
- vbp's diode five units at 5 uA in place of one: the tail copies vbp's noise 20 times;
- boost_p's pair 1.2u/0.13u on a three-unit tail in place of 0.15u/0.13u on 0.5u/2u.
Supply at tt: 34.4 uA before, 38.9 uA after (row idd, in the run of the extracted figures
below).

Figures (vn_in_uv and each part's input-referred share, uV; the bench's own summing in power).

Before, core extracted: `signoff run signoff/cfamp.toml` of 2026-12-25 (attempt 4):

| corner | total | pair | folding sinks and top mirror | rest of the core | well divider | fbnet | bias blocks |
|---|---|---|---|---|---|---|---|
| tt | 18.96 | 9.91 | 13.68 | 3.62 | 5.61 | 2.55 | 4.85 |
| ss_cold | 17.94 | 9.06 | 13.36 | 3.69 | 5.19 | 2.51 | 3.83 |
| ss_hot | 21.29 | 11.02 | 16.16 | 3.79 | 5.31 | 2.16 | 4.93 |
| ff_cold | 17.10 | 8.97 | 11.57 | 3.49 | 5.70 | 2.99 | 4.97 |
| ff_hot | 20.74 | 10.90 | 14.75 | 3.93 | 5.72 | 3.36 | 5.92 |

After, core extracted: `signoff run signoff/cfamp.toml --only spec -j 2` (rows noise and
noise_stretch at the five corners; core, fbnet, bias and pbias extracted, ctl and cin schematic):

| corner | total | pair | folding sinks and top mirror | rest of the core | well divider | fbnet | bias blocks |
|---|---|---|---|---|---|---|---|
| tt | 14.94 | 9.69 | 9.46 | 3.21 | 3.56 | 2.57 | 3.30 |
| ss_cold | 13.80 | 8.87 | 8.81 | 2.88 | 3.48 | 2.52 | 2.76 |
| ss_hot | 16.37 | 10.78 | 10.53 | 3.47 | 3.37 | 2.19 | 3.70 |
| ff_cold | 13.86 | 8.77 | 8.60 | 3.07 | 3.65 | 3.01 | 3.16 |
| ff_hot (worst) | 16.86 | 10.64 | 10.78 | 3.88 | 3.44 | 3.40 | 4.14 |

The same run, row noise_mc: 14.76-15.25 uV over its 20 mismatch samples at tt.

Before, every block from its schematic: `signoff sim signoff/cfamp.toml noise --corner CORNER
--samples 0 -j 2 --schematic` at each corner:

| corner | total | pair | folding sinks and top mirror | rest of the core | well divider | fbnet | bias blocks |
|---|---|---|---|---|---|---|---|
| tt | 20.80 | 10.21 | 14.03 | 4.84 | 6.74 | 2.48 | 7.58 |
| ss_cold | 19.37 | 9.32 | 13.66 | 4.62 | 6.26 | 2.45 | 5.96 |
| ss_hot | 22.97 | 11.31 | 16.54 | 4.92 | 6.49 | 2.09 | 7.48 |
| ff_cold | 19.16 | 9.27 | 11.89 | 4.83 | 6.81 | 2.92 | 7.87 |
| ff_hot | 22.97 | 11.24 | 15.17 | 5.45 | 6.86 | 3.27 | 9.20 |

After, every block from its schematic: `signoff run signoff/schematic.toml -j 1` (row noise_sch):

| corner | total | pair | folding sinks and top mirror | rest of the core | well divider | fbnet | bias blocks |
|---|---|---|---|---|---|---|---|
| tt | 16.01 | 9.99 | 9.65 | 4.49 | 4.23 | 2.50 | 4.42 |
| ss_cold | 14.69 | 9.14 | 8.98 | 3.93 | 4.15 | 2.46 | 3.66 |
| ss_hot | 17.34 | 11.10 | 10.74 | 4.66 | 4.04 | 2.12 | 4.52 |
| ff_cold | 15.04 | 9.06 | 8.78 | 4.46 | 4.33 | 2.93 | 4.48 |
| ff_hot (worst) | 18.04 | 11.00 | 11.04 | 5.42 | 4.10 | 3.31 | 5.16 |

The stretch limit is met at every corner, with 3.1 uV to spare extracted and 2.0 uV on the
schematic. The pair's share is now the largest and barely moved: its thermal part is set by the
load and the feedback factor (the closed loop's bandwidth grows with the pair's gm), and a
trial with 20 uA in the pair (schematic, tt) gave the same total. The folding sinks' thermal noise
is the other large part, held where it is by the bottom headroom line (their gm/ID).

Not kept (schematic, scratch copies of the noise deck, ideal elements for the diagnosis only):
filtering vcn at the core alone raised the total (20.8 to 21.6 uV at tt: vcn reaches xnl through
M5 and xn through the vrn replica, and the two cancel at out); a 3 pF MIM from wl to vss took
0.5 uV off at ff_hot with the old divider and nothing with the new one; the top mirror at 12u/8u
raised ff_hot from 18.5 to 19.3 uV (192 um2 of gate on d9 over 16 uS put the mirror's pole at a
few kHz, and the common-mode noise of tail and sinks no longer cancels at out above it).

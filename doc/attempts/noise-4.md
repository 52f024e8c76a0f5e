# noise, attempt 4: a thick-oxide input pair on a forward-biased well, and no servo

Row: noise (input-referred, 10 Hz to 10 MHz, at most 40 uV rms), at every corner.

Change: the OTA's input pair from sg13_lv_pmos 12u/0.5u to sg13_hv_pmos 400u/0.5u (ng=40), which
has no gate current in the kit's model, so neither the gate's nor the servo's shot noise reaches
inn; the servo removed. To keep the pair and its tail in saturation at 1.08 V, the pair's shared
well sits 0.26-0.34 V below its common source, held by a divider of 16 rhigh units from the tail
(ip/ota.spice); the bias PMOS unit widened to 8.8u/1u.

Run: the noise bench (benches/noise.sp) in `signoff run signoff/cfamp.toml` of 2026-12-25 at the
five corners; core, fbnet, bias and pbias extracted, ctl and cin schematic. The bench lists each
part's share (input-referred rms, the devices' integrated output noise summed in power).

Figures (vn_in_uv, uV):

| corner | total | pair | folding sinks and top mirror | rest of the core | well divider | fbnet | bias blocks |
|---|---|---|---|---|---|---|---|
| tt | 18.96 | 9.91 | 13.68 | 3.62 | 5.61 | 2.55 | 4.85 |
| ss_cold | 17.94 | 9.06 | 13.36 | 3.69 | 5.19 | 2.51 | 3.83 |
| ss_hot (worst) | 21.29 | 11.02 | 16.16 | 3.79 | 5.31 | 2.16 | 4.93 |
| ff_cold | 17.10 | 8.97 | 11.57 | 3.49 | 5.70 | 2.99 | 4.97 |
| ff_hot | 20.74 | 10.90 | 14.75 | 3.93 | 5.72 | 3.36 | 5.92 |

The row is met at every corner, with 18.7 uV to spare at the worst. The stretch row (20 uV) is
missed at ss_hot and ff_hot; the largest share is now the folding sinks and the top mirror, and
the well divider's (5.2-5.7 uV) is over the 3 uV line of the noise budget. On the schematic core
(build/w_all, the same benches with core from its schematic) the totals were 19.2-23.1 uV.

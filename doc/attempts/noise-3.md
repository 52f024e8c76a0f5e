# noise, attempt 3: the kept pair in the whole amplifier, and a thick-oxide pair weighed

Row: noise (input-referred, 10 Hz to 10 MHz, at most 40 uV rms), at every corner.

Change: the 12u/0.5u pair of attempt 2 in the whole amplifier, with the servo's sink cancelling
the gate current at DC; and, as the way out of gate tunnelling, a thick-oxide (sg13_hv) pair
weighed by a one-device run.

Run: the noise bench (benches/noise.sp) through `signoff sim signoff/cfamp.toml noise` at the
five corners (core and fbnet extracted, the rest schematic); the thick-oxide pair from a one-device operating point, W/L 48 at
8 uA (scratch deck, not kept).

Figures (noise bench, vn_in_uv; core and fbnet extracted): tt 62.7 uV, ss_cold 48.9, ss_hot
58.4, ff_cold 80.5, ff_hot 90.9 uV (the worst corner). With the servo and fbnet as they stand now:
62.6, 49.0, 58.5, 79.1, 95.3 uV. The thick-oxide pair needs Vsg of 0.71 V at tt and 0.81 V at
ss_cold, which with vcm at 0.44 V leaves no headroom for the tail at 1.08 V.

Why it stops there: the gate tunnelling of the thin-oxide pair and the servo's equal sink carry
full shot noise, about 41 uV at tt and 98 uV at ff_hot from 10 Hz by themselves; the thick-oxide
pair does not fit the supply. The row stays measured, printed and pending.

# swing, attempt 1: the output stack's bottom line

Row: swing_all (least open-loop gain at out_dc and 100 mV above and below it, at least 80 dB) at
every corner; the locked row swing asks 60 dB at ss_cold alone.

Before: 66.0 dB at ss_hot and 70.6 dB at ff_hot, 100 mV below out_dc (`signoff sim
signoff/cfamp.toml swing --corner CORNER --samples 0 -j 2 --schematic`). There xn sat at 0.297 V
for sinks with Vds,sat 0.251 V (gm/ID 7.3), so M6 had 43 mV of Vds against a Vds,sat of 0.139 V.

Change (the same as noise attempt 5): sinks at gm/ID ~12 (Vds,sat ~0.18 V at the hot corners) and
xn lowered to 0.20-0.23 V through vcn's diode; NMOS cascodes 72u/2u. The line, printed by `make
headroom` with the core's output held 100 mV below out_dc: Vds,sat(M4) + 30 mV + Vds,sat(M6) <=
out, with 3.0 mV of slack at ss_hot and 2.0 mV at ff_hot (schematic).

After, core extracted (`signoff run signoff/cfamp.toml --only spec -j 2`, row swing_all):

| corner | a_min_db | at out_dc | 100 mV above | 100 mV below |
|---|---|---|---|---|
| tt | 95.46 | 96.15 | 97.09 | 95.46 |
| ss_cold | 96.85 | 97.52 | 98.49 | 96.85 |
| ss_hot | 89.44 | 93.79 | 94.59 | 89.44 |
| ff_cold | 97.12 | 97.81 | 98.82 | 97.12 |
| ff_hot (least) | 87.91 | 90.27 | 90.87 | 87.91 |

Met at every corner, with 7.9 dB to spare; no further attempt.

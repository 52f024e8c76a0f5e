# noise, attempt 2: the input pair's size scanned

Row: noise (input-referred, 10 Hz to 10 MHz, at most 40 uV rms), at every corner.

Change: five input-pair sizes in the OTA (24u/0.5u, 12u/0.5u, 8u/0.5u, 12u/0.3u and the first
cut's), each in the whole core, to find the least noise where flicker (falling with area) meets
the gate current's shot noise (rising with area).

Run: `.noise` of the core in the gain-100 loop (scratch decks on the schematic, not kept), at tt
and at ff_hot, the worst corner.

Figures (schematic): tt 55.5-59.3 uV over the five sizes; ff_hot 84 uV (12u/0.5u), 85 uV
(8u/0.5u), 86 uV (12u/0.3u), 93 uV (24u/0.5u). 12u/0.5u kept: the least worst-corner figure, and
half the gate current of 24u/0.5u.

Why it stops there: with the figures of attempt 1 the sum of flicker and shot noise is least
near 15 um2 a device, at about 46 uV at tt before any thermal noise; a thin-oxide pair cannot
reach 40 uV.

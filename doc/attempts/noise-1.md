# noise, attempt 1: a larger input pair

Row: noise (input-referred, 10 Hz to 10 MHz, at most 40 uV rms), at every corner.

Change: the OTA's input pair from the first cut's size to 24u/0.5u (12 um2 a device), to lower
the pair's flicker noise, which sets most of the output spectrum above 1 kHz.

Run: `.noise` of the core alone in the gain-100 loop (scratch decks on the schematic, not kept),
at tt; the worst corner from the same deck at ff_hot.

Figures (schematic): tt 64 uV with the first cut's pair, 55.5 uV with 24u/0.5u; ff_hot 93 uV
with 24u/0.5u.

Why it stops there: the pair's flicker falls as 1/sqrt(area), while its gate tunnelling, and with
it the shot noise of the gate current and of the servo's equal sink current into inn, grows as
sqrt(area) (about 0.18 pA/um2 of channel and 0.24 pA per um of width at tt, three times more at
ff_hot). Integrated through Cfb from 10 Hz the shot noise alone is about 14 uV per sqrt(pA).

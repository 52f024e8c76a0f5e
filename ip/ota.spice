* ota: single-ended folded cascode, PMOS input pair, gain-boosted output cascodes.
* Rows served: A0 >= 80 dB (target 84+), PM >= 60 deg at beta = 1/107, 1% settling < 8 us,
* noise <= 40 uV rms, swing +-100 mV about 0.44 V.  From vdd at tt: 25.6 uA = tail 15.7 + 2 x 4.9
* (cascode rows).
* Figures from tools/gmid.py at tt, 27 C (|Vds| = 0.3 V unless said).
* inp: gate of M1 (drain on the mirror side); inn: gate of M2 (drain on the output side, xn).
* gn, gp: gates of the output-side cascodes M6, M10, driven by boost_n / boost_p, which hold
* xn (source of M6) at vrn and xp (source of M10) at vrp.
.subckt ota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp
* tail: 16 units of the bias PMOS unit (4.4u/1u at 1 uA, gm/ID ~19, Vdsat ~125 mV);
* weak-moderate inversion for headroom cold: Vsd,tail = vdd - vcm - Vsg,in
XM0  tail vbp  vdd  vdd  sg13_lv_pmos w=70.4u l=1u ng=16
* input pair, 7.9 uA each: gm/ID ~17 (ID/W 0.67 uA/um at L=0.5u), gm ~140 uS, Vsg ~0.42 V.
* Sized for input noise, which the gate tunnelling of M2 sets: its overlap and channel
* currents (igs, igd: ~0.25 pA per um of W at tt, 3x at ff_hot) put shot noise 2q|Ig| into
* inn, integrated on Cin from 10 Hz: ~14 uV rms per sqrt(pA).  Flicker falls as 1/(W L), gate
* noise grows with W and with L (channel part, Vsg): W = 12u, L = 0.5u (6 um2) is the least
* worst-corner noise found (ff_hot 84 uV; 24u/0.5u: 93, 8u/0.5u: 85, 12u/0.3u: 86) and halves
* the gate current into inn against 24u/0.5u.  Cgg ~30 fF on inn.  Well on tail.
XM1  xnl  inp  tail tail sg13_lv_pmos w=12u l=0.5u ng=2
XM2  xn   inn  tail tail sg13_lv_pmos w=12u l=0.5u ng=2
* folding sinks, 12.8 uA each (7.9 pair + 4.9 cascode row): 12 bias NMOS units (1.1u/8u at
* 1 uA, gm/ID ~8.7, Vdsat ~213 mV, Vgs ~0.42 V): Vgs - Vdsat ~0.2 V leaves a window for vrn
* in which both the sink and the bias replica cascode (Vds = vbn - vrn) keep 30 mV of margin.
* L = 8u for gds (V_A ~2 V at Vds 0.25) and 1/f noise (105 um2 of gate)
XM3  xnl  vbn  vss  vss  sg13_lv_nmos w=13.2u l=8u ng=6
XM4  xn   vbn  vss  vss  sg13_lv_nmos w=13.2u l=8u ng=6
* NMOS cascodes, 4.9 uA: gm/ID ~23 (ID/W 0.2 uA/um at L=2u), Vdsat ~118 mV, gm/gds ~28 at
* Vds 0.2 V (L=1u: 22); long L also lowers Vt (Vgs ~0.25 V with body), which leaves boost_n
* Vsg,b - Vgs,nc >= Vdsat + 30 mV.  M5 at the density of the bias replica XMRC (6u/2u at
* 1 uA), so that xnl ~ vrn ~ xn and M3, M4 see the same Vds
XM5  d9   vcn  xnl  vss  sg13_lv_nmos w=24u l=2u ng=4
XM6  out  gn   xn   vss  sg13_lv_nmos w=24u l=2u ng=4
* PMOS cascodes, 4.9 uA: gm/ID ~23 at L=1u (ID/W 0.1 uA/um), Vsg ~0.37 V in their own well:
* a small Vsg gives boost_p (NMOS input) Vgs,b - Vsg,pc >= Vdsat + 30 mV
XM9  d9   vcp  xpl  xpl  sg13_lv_pmos w=48u l=1u ng=4
XM10 out  gp   xp   xp   sg13_lv_pmos w=48u l=1u ng=4
* top mirror, 4.9 uA, wide-swing (gates on d9, below the cascode): gm/ID ~10 at L=2u
* (ID/W 0.6 uA/um), Vdsat 180 mV, xp = vrp ~ vdd - 0.25 V; long L for gds and 1/f noise
XM7  xpl  d9   vdd  vdd  sg13_lv_pmos w=8u l=2u ng=2
XM8  xp   d9   vdd  vdd  sg13_lv_pmos w=8u l=2u ng=2
.ends ota

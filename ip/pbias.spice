* pbias: the pA bias of the node inn's networks (fbnet's replica sinks, the servo's tail).
* Fed by inb, a ~200 nA sink in bias (a mirror of iref).  Ports: vdd vss inb vnpr.
*   inb  = gate of the PMOS diode MP0 (the servo's vpsv): the servo's tail mirrors it at W/L
*          1/2700 of MP0's, ~75 pA
*   vnpr = gate of the thick-oxide NMOS diode MN0 at ~25 pA: fbnet's replica sinks (W/L 1/6 of
*          MN0's) mirror it to ~2 pA, so f_hp follows iref rather than Vth and temperature
*          (at tt; the fast corners give 2-3.5x more, open work).
* Row served: f_hp <= 10 Hz (target 2-7 Hz at every corner).
.subckt pbias vdd vss inb vnpr
* PMOS diode, W/L = 13.5 at 200 nA: weak inversion (15 nA a square), the same L as MP1's units so
* that the ratio holds over the corners (L = 2u here let I_rep spread 7.5x over the five corners)
XMP0 inb  inb  vdd  vdd  sg13_lv_pmos w=135u l=10u ng=9
* MP1: ten 0.15u/10u units in series = W/L 1/667 of a unit -> ~25 pA into MN0 at tt
XMP1 m1   inb  vdd  vdd  sg13_lv_pmos w=0.15u l=10u
XMP2 m2   inb  m1   vdd  sg13_lv_pmos w=0.15u l=10u
XMP3 m3   inb  m2   vdd  sg13_lv_pmos w=0.15u l=10u
XMP4 m4   inb  m3   vdd  sg13_lv_pmos w=0.15u l=10u
XMP5 m5   inb  m4   vdd  sg13_lv_pmos w=0.15u l=10u
XMP6 m6   inb  m5   vdd  sg13_lv_pmos w=0.15u l=10u
XMP7 m7   inb  m6   vdd  sg13_lv_pmos w=0.15u l=10u
XMP8 m8   inb  m7   vdd  sg13_lv_pmos w=0.15u l=10u
XMP9 m9   inb  m8   vdd  sg13_lv_pmos w=0.15u l=10u
XMP10 vnpr inb m9   vdd  sg13_lv_pmos w=0.15u l=10u
* NMOS diode, thick oxide: the lv NMOS passes 1.5 nA a unit at Vgs = 0 at ff_hot, the hv one
* ~0.2 pA at 0.3u/10u; W/L 6x that of fbnet's sinks (0.3u/10u)
XMN0 vnpr vnpr vss  vss  sg13_hv_nmos w=1.8u l=10u
.ends pbias

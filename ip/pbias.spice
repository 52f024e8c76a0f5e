* pbias: pA bias of fbnet, thick oxide throughout
* every mirror is built of one unit, hv 0.3u/10u, so that its ratio holds in weak inversion
.subckt pbias vdd vss inb vnpr acqb rstb
* reference diode, 100 units at 200 nA (2 nA a unit)
XMP0  inb   inb  vdd  vdd  sg13_hv_pmos w=30u l=10u ng=100
* one long device, 10 units' length: 200 pA into the vnpr diode (a stack of ten units left
* nine pA nodes that defeated the operating-point search)
XMP1  vnpr  inb  vdd  vdd  sg13_hv_pmos w=0.3u l=100u
* vnpr diode, 64 units: 3.1 pA in each sink unit, f_hp 3-6 Hz
XMN0  vnpr  vnpr vss  vss  sg13_hv_nmos w=19.2u l=10u ng=64
* acquire: one unit, 2 nA more into the vnpr diode: 11x in every sink, f_hp ~11x
XMPA  pa    inb  vdd  vdd  sg13_hv_pmos w=0.3u l=10u
XSPA  vnpr  acqb pa   vdd  sg13_hv_pmos w=0.3u l=1u
* reset: 20 nA more into the vnpr diode, 100x in every sink; the switches off by vdd in run
XMPR  pr    inb  vdd  vdd  sg13_hv_pmos w=3u l=10u ng=10
XSPR  vnpr  rstb pr   vdd  sg13_hv_pmos w=0.3u l=1u
.ends pbias

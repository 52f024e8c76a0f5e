* ota: folded cascode, PMOS input pair, boosted output cascodes
.subckt ota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp
* tail, 16 bias PMOS units: gm/ID ~19, Vdsat ~125 mV
XM0  tail vbp  vdd  vdd  sg13_lv_pmos w=70.4u l=1u ng=16
* input pair, 7.9 uA each: gm/ID ~17; 12u/0.5u for least noise
* with the gate current into inn (6 um2 of gate); well on tail
XM1  xnl  inp  tail tail sg13_lv_pmos w=12u l=0.5u ng=2
XM2  xn   inn  tail tail sg13_lv_pmos w=12u l=0.5u ng=2
* folding sinks, 12 bias NMOS units: gm/ID ~8.7, Vdsat ~213 mV; L = 8u for gds and 1/f
XM3  xnl  vbn  vss  vss  sg13_lv_nmos w=13.2u l=8u ng=6
XM4  xn   vbn  vss  vss  sg13_lv_nmos w=13.2u l=8u ng=6
* NMOS cascodes, 4.9 uA: gm/ID ~23, Vdsat ~118 mV; M5 at the bias replica's density
XM5  d9   vcn  xnl  vss  sg13_lv_nmos w=24u l=2u ng=4
XM6  out  gn   xn   vss  sg13_lv_nmos w=24u l=2u ng=4
* PMOS cascodes, 4.9 uA: gm/ID ~23; low Vsg (~0.36 V) for boost_p's headroom
XM9  d9   vcp  xpl  xpl  sg13_lv_pmos w=48u l=1u ng=4
XM10 out  gp   xp   xp   sg13_lv_pmos w=48u l=1u ng=4
* top mirror, wide swing: gm/ID ~10, Vdsat ~180 mV; xp ~ vdd - 0.25 V
XM7  xpl  d9   vdd  vdd  sg13_lv_pmos w=8u l=2u ng=2
XM8  xp   d9   vdd  vdd  sg13_lv_pmos w=8u l=2u ng=2
.ends ota

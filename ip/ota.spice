* ota: folded cascode, PMOS input pair, boosted output cascodes
.subckt ota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp
* tail, 17 bias PMOS units: 16 uA for the pair, 1 uA for its well divider; Vdsat ~100 mV
XM0  tail vbp  vdd  vdd  sg13_lv_pmos w=149.6u l=1u ng=17
* input pair, thick oxide: no gate current into inn; 8 uA each, gm/ID ~22
* 400u/0.5u for 1/f and for Vsg at ss_cold; shared well wl, forward-biased from the tail
XM1  xnl  inp  tail wl   sg13_hv_pmos w=400u l=0.5u ng=40
XM2  xn   inn  tail wl   sg13_hv_pmos w=400u l=0.5u ng=40
* well divider, 16 rhigh units of ~58k: wl 6/16 of the tail voltage below it, ~0.9 uA
* forward bias 0.35 V at ss_cold, 0.26 V at ff_hot: it follows the pair's Vsg; a sink would
* add its flicker through the resistor, and a fixed bias runs wl into xn at ff_hot
XRA1 tail wa1  vss  rhigh w=0.5u l=19.5u
XRA2 wa1  wa2  vss  rhigh w=0.5u l=19.5u
XRA3 wa2  wa3  vss  rhigh w=0.5u l=19.5u
XRA4 wa3  wa4  vss  rhigh w=0.5u l=19.5u
XRA5 wa4  wa5  vss  rhigh w=0.5u l=19.5u
XRA6 wa5  wl   vss  rhigh w=0.5u l=19.5u
XRB1 wl   wb1  vss  rhigh w=0.5u l=19.5u
XRB2 wb1  wb2  vss  rhigh w=0.5u l=19.5u
XRB3 wb2  wb3  vss  rhigh w=0.5u l=19.5u
XRB4 wb3  wb4  vss  rhigh w=0.5u l=19.5u
XRB5 wb4  wb5  vss  rhigh w=0.5u l=19.5u
XRB6 wb5  wb6  vss  rhigh w=0.5u l=19.5u
XRB7 wb6  wb7  vss  rhigh w=0.5u l=19.5u
XRB8 wb7  wb8  vss  rhigh w=0.5u l=19.5u
XRB9 wb8  wb9  vss  rhigh w=0.5u l=19.5u
XRB10 wb9 vss  vss  rhigh w=0.5u l=19.5u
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

* ota: folded cascode, PMOS input pair, boosted output cascodes
.subckt ota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp
* tail, 20 bias PMOS units: 16.8 uA for the pair, 3.2 uA for its well divider; Vdsat ~100 mV
XM0  tail vbp  vdd  vdd  sg13_lv_pmos w=176u l=1u ng=20
* input pair, thick oxide: no gate current into inn; 8 uA each, gm/ID ~22
* 400u/0.5u for 1/f and for Vsg at ss_cold; shared well wl, forward-biased from the tail
XM1  xnl  inp  tail wl   sg13_hv_pmos w=400u l=0.5u ng=40
XM2  xn   inn  tail wl   sg13_hv_pmos w=400u l=0.5u ng=40
* well divider, 8 rhigh units of ~32k: wl 3/8 of the tail voltage below it, ~3.2 uA
* forward bias 0.34 V at ss_cold, 0.26 V at ff_hot: it follows the pair's Vsg; a sink would
* add its flicker through the resistor, and a fixed bias runs wl into xn at ff_hot
* its thermal noise reaches inn through M2's gate-to-well capacitance: 930k in all gave 5-7 uV
XRA1 tail wa1  vss  rhigh w=0.5u l=9.75u
XRA2 wa1  wa2  vss  rhigh w=0.5u l=9.75u
XRA3 wa2  wl   vss  rhigh w=0.5u l=9.75u
XRB1 wl   wb1  vss  rhigh w=0.5u l=9.75u
XRB2 wb1  wb2  vss  rhigh w=0.5u l=9.75u
XRB3 wb2  wb3  vss  rhigh w=0.5u l=9.75u
XRB4 wb3  wb4  vss  rhigh w=0.5u l=9.75u
XRB5 wb4  vss  vss  rhigh w=0.5u l=9.75u
* folding sinks, ten sink units (3.72u/8u) by width, as eight 4.65u fingers: 10.9 uA at tt, the
* pair's 8.4 uA and a 2.3-3 uA cascode branch; gm/ID ~12 at ss_hot, Vdsat ~180 mV: the bottom
* headroom line at out_dc - 100 mV
XM3  xnl  vbn  vss  vss  sg13_lv_nmos w=37.2u l=8u ng=8
XM4  xn   vbn  vss  vss  sg13_lv_nmos w=37.2u l=8u ng=8
* NMOS cascodes, 2.5 uA: gm/ID ~30, Vdsat ~130 mV hot; wide for the bottom line
XM5  d9   vcn  xnl  vss  sg13_lv_nmos w=72u l=2u ng=12
XM6  out  gn   xn   vss  sg13_lv_nmos w=72u l=2u ng=12
* PMOS cascodes, 2.5 uA: gm/ID ~26; low Vsg (~0.33 V) for boost_p's headroom
XM9  d9   vcp  xpl  xpl  sg13_lv_pmos w=48u l=1u ng=4
XM10 out  gp   xp   xp   sg13_lv_pmos w=48u l=1u ng=4
* top mirror, wide swing: gm/ID ~10, Vdsat ~180 mV; L = 4u for 1/f
* larger gates put the d9 pole under the band, where the tail's and sinks' common-mode noise
* no longer cancels at out
XM7  xpl  d9   vdd  vdd  sg13_lv_pmos w=8u l=4u ng=2
XM8  xp   d9   vdd  vdd  sg13_lv_pmos w=8u l=4u ng=2
.ends ota

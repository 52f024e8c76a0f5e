* fbnet: Cfb, its gain-50 unit and the current-set pseudo-resistor, with its reset device
.subckt fbnet in out vcm vss vnpr rstb g gb
* feedback capacitor: the whole in-out capacitance, reset junction and wiring with it, 20.0 fF
XCFB out in cap_cmim w=3.56u l=3.56u
* second unit, gain 50: s on out, else on vcm; no switch on in
XCFB2 s in cap_cmim w=3.58u l=3.58u
* s switches, lv: an hv one passes nothing at 1.08 V; L 0.5u for low Vt, 47k at ss_cold
XSO  s   g    out  vss  sg13_lv_nmos w=0.3u l=0.5u
XSV  s   gb   vcm  vss  sg13_lv_nmos w=0.3u l=0.5u
* pseudo-resistor, W/L 1/89, deep weak inversion; long for its floor at Vsg 0 hot, which set f_hp
XML  mid gl   in   vcm  sg13_hv_pmos w=0.3u l=26.8u
XMR  mid gr   out  out  sg13_hv_pmos w=0.3u l=26.8u
* mid balance: mid must swing at half of out or the pseudo-resistor rectifies (dc_shift); equal
* caps to vcm and out swamp its strip's 0.2 fF to vss. Least MIM (MIM.f), 2.17 fF. mid on the
* bottom plates: the model's 55 mOhm on a top plate, on mid's fA node, fails ngspice's op
XCMV vcm  mid  cap_cmim w=1.15u l=1.15u
XCMO out  mid  cap_cmim w=1.15u l=1.15u
* replica diodes on vcm and out, W/L 3.3
XRL  gl  gl   vcm  vcm  sg13_hv_pmos w=33u l=10u ng=3
XRR  gr  gr   out  out  sg13_hv_pmos w=33u l=10u ng=3
* replica sinks, one 0.3u/10u unit of pbias's diode each
XSL  gl  vnpr vss  vss  sg13_hv_nmos w=0.3u l=10u
XSR  gr  vnpr vss  vss  sg13_hv_nmos w=0.3u l=10u
* gain 50: second sinks, twice the replica current and conductance
XSL2 gl  vnpr xl   vss  sg13_hv_nmos w=0.3u l=10u
XSR2 gr  vnpr xr   vss  sg13_hv_nmos w=0.3u l=10u
* their source switches, a full unit: off, a unit's leakage into gl, gr
XGL  xl  g    vss  vss  sg13_hv_nmos w=0.3u l=10u
XGR  xr  g    vss  vss  sg13_hv_nmos w=0.3u l=10u
* reset: off with rstb at vdd; well on out, never on in
XMRS in  rstb out  out  sg13_hv_pmos w=0.3u l=1u
.ends fbnet

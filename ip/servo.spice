* servo: integrator that sinks from inn the DC current that leaks into it
.subckt servo vdd vss out vcm inn vbs vnpr vnacq acq acqb
* integrator resistor out -> vx: pseudo-resistor, W/L 1/1200, 13x fbnet's
XIL  mid  gl   vx   vcm  sg13_hv_pmos w=0.15u l=180u
XIR  mid  gr   out  out  sg13_hv_pmos w=0.15u l=180u
* replica diodes on vcm and out, as fbnet's
XJL  gl   gl   vcm  vcm  sg13_hv_pmos w=33u l=10u ng=3
XJR  gr   gr   out  out  sg13_hv_pmos w=33u l=10u ng=3
* replica sinks, one unit each: 3.1 pA
XKL  gl   vnpr vss  vss  sg13_hv_nmos w=0.3u l=10u
XKR  gr   vnpr vss  vss  sg13_hv_nmos w=0.3u l=10u
* acquire sinks, 0.2 nA, 65x the run current
XAL  gl   vnacq vss vss  sg13_hv_nmos w=0.3u l=10u
XAR  gr   vnacq vss vss  sg13_hv_nmos w=0.3u l=10u
* integrating capacitor, PLUS on the driven vg
XCI1 vg   vx   cap_cmim w=45u l=45u
XCI2 vg   vx   cap_cmim w=45u l=45u
* tail, 22 units of pbias's diode: 44 nA, slews C_int at 7 V/s in acquire
XA0  t    vbs  vdd  vdd  sg13_hv_pmos w=6.6u l=10u ng=22
* pair: thick oxide, no tunnelling into vx; 100 um2 each for offset, Vsg 0.45 V at ss_cold
XA1  d1   vcm  t    t    sg13_hv_pmos w=100u l=1u ng=10
XA2  vg   vx   t    t    sg13_hv_pmos w=100u l=1u ng=10
* mirror load
XA3  d1   d1   vss  vss  sg13_hv_nmos w=2u l=10u ng=2
XA4  vg   d1   vss  vss  sg13_hv_nmos w=2u l=10u ng=2
* sink, 0.65 pA at ss_cold to 25 pA at ff_hot
XMC  inn  vg   vss  vss  sg13_hv_nmos w=0.3u l=10u
* acquire paths meet at w; one switch from w to vx, its well on w
* w held at vcm in run: no junction on vx sees the output swing, which it would rectify hot
XCL  w    acq  vcm  vcm  sg13_hv_pmos w=0.3u l=1u
XSB  w    acqb vx   w    sg13_hv_pmos w=0.3u l=1u
* dummy, half width: the switch's charge on vx at release
XDS  vx   acq  vx   w    sg13_hv_pmos w=0.15u l=1u
* proportional path, 0.3 C_int; z floats in run
XCZ  out  z    cap_cmim w=35u l=35u
XSZ  z    acqb w    vcm  sg13_hv_pmos w=0.3u l=1u
* integral path, 160x R_int's W/L
XPL  m2   gl   w    vcm  sg13_hv_pmos w=3u l=22u
XPR  m2   gr   out  out  sg13_hv_pmos w=3u l=22u
* acquire: slew diodes out <-> w, off within ~0.3 V of balance; they take vg back after
* a power-up or overload has left it far out, which the pA paths cannot
XD1  w    w    out  out  sg13_hv_pmos w=1u l=1u
XD2  out  out  w    w    sg13_hv_pmos w=1u l=1u
.ends servo

* servo: integrator that sinks from inn the DC current that leaks into it
.subckt servo vdd vss out vcm inn vbs vnpr vnacq acq acqb
* integrator resistor out -> vx: pseudo-resistor, W/L 1/400, 9x fbnet's
XIL  mid  gl   vx   vcm  sg13_hv_pmos w=0.15u l=60u
XIR  mid  gr   out  out  sg13_hv_pmos w=0.15u l=60u
* replica diodes on vcm and out, as fbnet's
XJL  gl   gl   vcm  vcm  sg13_hv_pmos w=33u l=10u ng=3
XJR  gr   gr   out  out  sg13_hv_pmos w=33u l=10u ng=3
* replica sinks, one unit each: 2 pA
XKL  gl   vnpr vss  vss  sg13_hv_nmos w=0.3u l=10u
XKR  gr   vnpr vss  vss  sg13_hv_nmos w=0.3u l=10u
* acquire sinks, 100x the run current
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
* acquire: proportional path out -> vx, 0.3 C_int; t-switch off by vdd in run
* z2 held at vcm in run: a single switch let z's swing through to vx (16 mV dc_shift cold)
XCZ  out  z    cap_cmim w=35u l=35u
XSZ  z    acqb z2   vcm  sg13_hv_pmos w=0.3u l=1u
XSZ2 z2   acqb vx   out  sg13_hv_pmos w=0.3u l=1u
XCL  z2   acq  vcm  vcm  sg13_hv_pmos w=0.3u l=1u
* acquire: integral path, 27x R_int's W/L; switch off by vdd in run
XPL  m2   gl   sx   vcm  sg13_hv_pmos w=3u l=22u
XPR  m2   gr   out  out  sg13_hv_pmos w=3u l=22u
XSI  sx   acqb vx   out  sg13_hv_pmos w=0.6u l=1u
* dummy, half the switches' width: their charge on vx at release
* wells on out: junctions from vx to vcm shunt the integrator at 85 C
XDS  vx   acq  vx   out  sg13_hv_pmos w=0.45u l=1u
.ends servo

* servo: integrator that sinks from inn the DC current that leaks into it
.subckt servo vdd vss out vcm inn vbs vnpr vnacq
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
* tail, 2 units of pbias's diode: 4 nA
XA0  t    vbs  vdd  vdd  sg13_hv_pmos w=0.6u l=10u ng=2
* pair: thick oxide, no tunnelling into vx; 100 um2 each for offset, Vsg 0.45 V at ss_cold
XA1  d1   vcm  t    t    sg13_hv_pmos w=100u l=1u ng=10
XA2  vg   vx   t    t    sg13_hv_pmos w=100u l=1u ng=10
* mirror load
XA3  d1   d1   vss  vss  sg13_hv_nmos w=2u l=10u ng=2
XA4  vg   d1   vss  vss  sg13_hv_nmos w=2u l=10u ng=2
* sink, 0.65 pA at ss_cold to 25 pA at ff_hot
XMC  inn  vg   vss  vss  sg13_hv_nmos w=0.3u l=10u
.ends servo

* boost_n: booster of the NMOS output cascode (M6)
.subckt boost_n vdd vss inp inm out vb
* tail, 1 bias PMOS unit: 1 uA
XM0  t    vb   vdd  vdd  sg13_lv_pmos w=8.8u l=1u
* pair, 0.5 uA each: gm/ID ~13, L = 4u for gm/gds
* well on vdd, not on t: body effect lifts Vsg to ~0.53 V, which keeps M2 saturated
XM1  d1   inp  t    vdd  sg13_lv_pmos w=2.8u l=4u
XM2  out  inm  t    vdd  sg13_lv_pmos w=2.8u l=4u
* mirror load, L = 8u: gm/ID ~8; pole above the crossover
XM3  d1   d1   vss  vss  sg13_lv_nmos w=0.4u l=8u
XM4  out  d1   vss  vss  sg13_lv_nmos w=0.4u l=8u
* compensation: crossover in the 3-6 MHz window
XC1  out  vss  cap_cmim w=9u l=9u
.ends boost_n

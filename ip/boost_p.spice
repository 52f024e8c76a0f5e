* boost_p: booster of the PMOS output cascode (M10)
.subckt boost_p vdd vss inp inm out vb
* tail, ~1.5 uA from vbn: L = 2u for a lower Vdsat (~195 mV)
XM0  t    vb   vss  vss  sg13_lv_nmos w=0.5u l=2u
* pair, 0.73 uA each: minimum L for the highest Vt (reverse short-channel effect),
* which keeps M2 saturated; gm/gds only ~13
XM1  d1   inp  t    vss  sg13_lv_nmos w=0.15u l=0.13u
XM2  out  inm  t    vss  sg13_lv_nmos w=0.15u l=0.13u
* mirror load, L = 2u: gm/ID ~10
XM3  d1   d1   vdd  vdd  sg13_lv_pmos w=1.1u l=2u
XM4  out  d1   vdd  vdd  sg13_lv_pmos w=1.1u l=2u
* compensation to vdd: M10's gate follows vdd
XC1  vdd  out  cap_cmim w=17.5u l=17.5u
.ends boost_p

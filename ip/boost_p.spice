* boost_p: booster of the PMOS output cascode (M10)
.subckt boost_p vdd vss inp inm out vb
* tail, 3 sink units (3.72u/8u on vbn): 3.3 uA, for the pair's Vgs
XM0  t    vb   vss  vss  sg13_lv_nmos w=11.16u l=8u ng=3
* pair, 1.7 uA each: minimum L for the highest Vt (reverse short-channel effect), which keeps
* M2 saturated (Vgs,b - Vsg,pc >= Vdsat + 27 mV); 1.2u wide for offset (14 mV at 1 sigma)
* and 1/f: the minimum 0.15u pair moved xp by tens of mV under mismatch
XM1  d1   inp  t    vss  sg13_lv_nmos w=1.2u l=0.13u
XM2  out  inm  t    vss  sg13_lv_nmos w=1.2u l=0.13u
* mirror load, L = 2u: gm/ID ~7
XM3  d1   d1   vdd  vdd  sg13_lv_pmos w=1.1u l=2u
XM4  out  d1   vdd  vdd  sg13_lv_pmos w=1.1u l=2u
* compensation to vdd: M10's gate follows vdd
XC1  vdd  out  cap_cmim w=17.5u l=17.5u
.ends boost_p

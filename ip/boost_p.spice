* boost_p: booster of the PMOS output cascode.  Holds inm (= xp) at inp (= vrp), drives out
* (= gp_b -> gate of the OTA's M10).  NMOS-input pair, PMOS mirror load, NMOS tail (vb = vbn).
* Rows served: A0, booster loop PM >= 60 deg, booster closed-loop bandwidth 3-6 MHz.  1.5 uA.
.subckt boost_p vdd vss inp inm out vb
* tail: ~1.5 uA from vbn at L=2u (higher Vt than the 8u sinks: Vdsat ~195 mV instead of 213,
* for its drain at xp - Vgs,b ~0.41 V at tt, 0.24 V at ss_hot)
XM0  t    vb   vss  vss  sg13_lv_nmos w=0.5u l=2u
* pair, 0.73 uA each: minimum L for the highest Vt (reverse short-channel effect, ~0.5 V) and
* minimum W for current density: Vgs,b ~0.56 V with body, so that Vgs,b - Vsg,pc >= Vdsat + 30 mV
* keeps M2 saturated with out ~0.55 V.  gm/gds ~12 only: boost_p adds ~20 dB, enough because
* the PMOS side (gm/gds of M10 ~200) is not the one that limits Rout
XM1  d1   inp  t    vss  sg13_lv_nmos w=0.15u l=0.13u
XM2  out  inm  t    vss  sg13_lv_nmos w=0.15u l=0.13u
* PMOS mirror load: gm/ID ~12 at L=2u (ID/W 0.7 uA/um), gm/gds ~100
XM3  d1   d1   vdd  vdd  sg13_lv_pmos w=1.1u l=2u
XM4  out  d1   vdd  vdd  sg13_lv_pmos w=1.1u l=2u
* compensation to vdd (the PMOS cascode gate follows vdd)
XC1  vdd  out  cap_cmim w=17.5u l=17.5u
.ends boost_p

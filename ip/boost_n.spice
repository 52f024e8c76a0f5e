* boost_n: booster of the NMOS output cascode.  Holds inm (= xn) at inp (= vrn), drives out
* (= gn_b -> gate of the OTA's M6).  PMOS-input pair, NMOS mirror load, PMOS tail (vb = vbp).
* Rows served: A0 (multiplies the down-side output resistance), booster loop PM >= 60 deg,
* booster closed-loop bandwidth 3-6 MHz.  1 uA.
.subckt boost_n vdd vss inp inm out vb
* tail: 1 bias PMOS unit (4.4u/1u, 1 uA)
XM0  t    vb   vdd  vdd  sg13_lv_pmos w=4.4u l=1u
* pair, 0.5 uA each: gm/ID ~13 at L=4u (same Vsg as L=2u, twice the gm/gds: M2's gds at
* Vsd ~0.23 V sets the booster gain); well on vdd (not on t): body effect lifts Vsg,b to
* ~0.53 V so that Vsg,b - Vgs,nc >= Vdsat + 30 mV keeps M2 saturated with out ~0.5 V
XM1  d1   inp  t    vdd  sg13_lv_pmos w=2.8u l=4u
XM2  out  inm  t    vdd  sg13_lv_pmos w=2.8u l=4u
* NMOS mirror load at L=8u, gm/ID ~8 (V_A ~7.7 V at Vds 0.5 V); 3 um2 of gate each keeps the mirror pole
* (gm3 / C_d1) near 10 MHz, above the 3-6 MHz crossover
XM3  d1   d1   vss  vss  sg13_lv_nmos w=0.4u l=8u
XM4  out  d1   vss  vss  sg13_lv_nmos w=0.4u l=8u
* compensation: sets the loop crossover (booster gm / (Cc + Cgs,M6)) in the 3-6 MHz window
* (3.9 MHz, PM 75 deg at tt; 3.0-4.7 MHz over the corners)
XC1  out  vss  cap_cmim w=9u l=9u
.ends boost_n

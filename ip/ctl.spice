* ctl: reset and acquire inputs, held low when left open
.subckt ctl vdd vss reset acquire rstb acqb
* pull-downs, ~2.3 uA from a pin driven high
XPR  reset   vdd vss vss sg13_lv_nmos w=0.15u l=10u
XPA  acquire vdd vss vss sg13_lv_nmos w=0.15u l=10u
* inverters
XR1  rstb reset   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XR2  rstb reset   vss vss sg13_lv_nmos w=0.15u l=0.13u
XQ1  acqb acquire vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ2  acqb acquire vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ctl

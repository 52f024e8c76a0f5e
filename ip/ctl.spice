* ctl: reset, acquire and gain inputs, held low when left open
.subckt ctl vdd vss reset acquire gain rstb acqb g gb
* pull-downs, ~2.3 uA from a pin driven high
XPR  reset   vdd vss vss sg13_lv_nmos w=0.15u l=10u
XPA  acquire vdd vss vss sg13_lv_nmos w=0.15u l=10u
XPG  gain    vdd vss vss sg13_lv_nmos w=0.15u l=10u
* inverters
XR1  rstb reset   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XR2  rstb reset   vss vss sg13_lv_nmos w=0.15u l=0.13u
XQ1  acqb acquire vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ2  acqb acquire vss vss sg13_lv_nmos w=0.15u l=0.13u
XG1  gb   gain    vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG2  gb   gain    vss vss sg13_lv_nmos w=0.15u l=0.13u
* g from gb: both switch gates inverter-driven
XG3  g    gb      vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG4  g    gb      vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ctl

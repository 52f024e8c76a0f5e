* ctl: reset, acquire and gain inputs, held low when left open; power-on reset
.subckt ctl vdd vss vnpr reset acquire gain rstb acqb g gb
* pull-downs, ~2.3 uA from a pin driven high
XPR  reset   vdd vss vss sg13_lv_nmos w=0.15u l=10u
XPA  acquire vdd vss vss sg13_lv_nmos w=0.15u l=10u
XPG  gain    vdd vss vss sg13_lv_nmos w=0.15u l=10u
* power-on reset: cp holds vp at vdd through the ramp; two fbnet sink units on pbias's vnpr
* discharge it once iref and pbias are up: 0.6 nA while reset boosts vnpr, ~2 ms. The reset must
* outlast the core's settling: inn's error at release comes back at out times Ctot/Cfb (~125)
XCP  vdd  vp      cap_cmim w=36.5u l=36.5u
XQN  vp   vnpr    vss vss sg13_hv_nmos w=0.6u l=10u ng=2
* two inverters, long first stage against the slow ramp's crowbar current: por high while vp is high
XQ1  pa   vp      vdd vdd sg13_lv_pmos w=0.3u l=2u
XQ2  pa   vp      vss vss sg13_lv_nmos w=0.15u l=2u
XQ3  por  pa      vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ4  por  pa      vss vss sg13_lv_nmos w=0.15u l=0.13u
* snap: pa pulls vp down once it starts to rise; without it vp stalled at the trip point, since
* the release itself drops vnpr's reset boost and with it vp's discharge
XQF  vp   pa      vss vss sg13_lv_nmos w=0.15u l=1u
* rstb = not (reset or por)
XR1  rn   reset   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR2  rstb por     rn  vdd sg13_lv_pmos w=0.6u l=0.13u
XR3  rstb reset   vss vss sg13_lv_nmos w=0.15u l=0.13u
XR4  rstb por     vss vss sg13_lv_nmos w=0.15u l=0.13u
XA1  acqb acquire vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XA2  acqb acquire vss vss sg13_lv_nmos w=0.15u l=0.13u
XG1  gb   gain    vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG2  gb   gain    vss vss sg13_lv_nmos w=0.15u l=0.13u
* g from gb: both switch gates inverter-driven
XG3  g    gb      vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG4  g    gb      vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ctl

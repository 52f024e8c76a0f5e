* written by the project as a test input for benches/figures.py's noise shares: cfamp_open with
* a core of one ota (pair, sink, mirror, cascode, well resistor) and a booster, fbnet, cin
.subckt ota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp
XM1 xnl inp tail wl sg13_hv_pmos w=400u l=0.5u ng=40
XM3 xnl vbn vss vss sg13_lv_nmos w=13.2u l=8u ng=6
XM7 xpl d9 vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XM6 out gn xn vss sg13_lv_nmos w=24u l=2u ng=4
XRA1 tail wa1 vss rhigh w=0.5u l=19.5u
.ends ota
.subckt boost_p vdd vss inp inm out vb
XM0 t vb vss vss sg13_lv_nmos w=0.5u l=2u
.ends boost_p
.subckt core vdd vss inp inn out vbp vcp vbn vcn vrn vrp gn gn_b gp gp_b
Xota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp ota
Xbp vdd vss vrp xp gp_b vbn boost_p
.ends core
.subckt cfamp_open vdd vss vin vcm iref reset acquire gain out oa gn gn_b gp gp_b
xcore vdd vss vcm inn oa vbp vcp vbn vcn vrn vrp gn gn_b gp gp_b core
xfb inn out vcm vss vnpr rstb g gb fbnet
.ends cfamp_open

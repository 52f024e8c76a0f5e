* core: ota and its two boosters
* booster outputs and cascode gates are separate ports, joined at the top: benches break them
.include ota.spice
.include boost_n.spice
.include boost_p.spice
.subckt core vdd vss inp inn out vbp vcp vbn vcn vrn vrp gn gn_b gp gp_b
Xota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp ota
Xbn  vdd vss vrn xn gn_b vbp boost_n
Xbp  vdd vss vrp xp gp_b vbn boost_p
.ends core

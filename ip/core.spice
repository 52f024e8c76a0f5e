* core: ota + its two boosters.  gn_b/gn and gp_b/gp are separate ports, joined at the top,
* so that a bench can break each booster loop between them.
.include ota.spice
.include boost_n.spice
.include boost_p.spice
.subckt core vdd vss inp inn out vbp vcp vbn vcn vrn vrp gn gn_b gp gp_b
Xota vdd vss inp inn out vbp vcp vbn vcn gn gp xn xp ota
Xbn  vdd vss vrn xn gn_b vbp boost_n
Xbp  vdd vss vrp xp gp_b vbn boost_p
.ends core

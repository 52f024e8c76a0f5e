* cfamp: gain-boosted capacitive-feedback sensor amplifier, gain -Cin/Cfb = -100 (-50: gain high)
* never drawn: joins the blocks and holds the estimated wire loads between them
.include core.spice
.include bias.spice
.include pbias.spice
.include fbnet.spice
.include ctl.spice
.include cin.spice

* the three loops brought out (oa, gn_b, gp_b) for the loop benches; cfamp joins them
.subckt cfamp_open vdd vss vin vcm iref reset acquire gain out oa gn gn_b gp gp_b
xbias  vdd vss iref vbp vcp vbn vcn vrn vrp inb bias
xpbias vdd vss inb vnpr acqb rstb pbias
xctl   vdd vss vnpr inb out vcm reset acquire gain rstb acqb g gb ctl
xcore  vdd vss vcm inn oa vbp vcp vbn vcn vrn vrp gn gn_b gp gp_b core
xcin   vin inn cin
xfb    inn out vcm vss vnpr rstb g gb fbnet
* estimated wire loads, to substrate
cw_inn inn vss 8f
cw_out out vss 10f
cw_vbp vbp vss 5f
cw_vcp vcp vss 5f
cw_vbn vbn vss 5f
cw_vcn vcn vss 5f
cw_vrn vrn vss 5f
cw_vrp vrp vss 5f
.ends cfamp_open

.subckt cfamp vdd vss vin vcm iref reset acquire gain out
x1 vdd vss vin vcm iref reset acquire gain out out gn gn gp gp cfamp_open
.ends cfamp

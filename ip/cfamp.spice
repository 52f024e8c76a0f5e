* cfamp: gain-boosted capacitive-feedback sensor amplifier, gain -Cin/Cfb = -100.
* IHP SG13G2, sg13_lv MOS and cap_cmim, 1.08-1.32 V, -20..85 C. Never drawn: this level joins
* the blocks and holds the estimated wire loads of the nets between them.
*
* Pins: vdd vss supply; vin sensor input (AC-coupled through Cin); vcm 0.44 V common-mode
* reference (draws only the pseudo-resistor replica and servo-gate currents, a few pA);
* iref 2 uA into the pin; out drives 1 pF.
*
* Estimated wire loads (no layout yet; each replaced by extraction once its blocks are drawn):
*   inn  : Cin top plates + Cfb + servo sink + input gate, ~120 um of Metal2 near TopMetal1: 8 fF
*   out  : to fbnet, servo and the pin, ~150 um of Metal2: 10 fF
*   gn,gp: booster output to cascode gates inside the core, ~40 um each: 3 fF
*   bias nets vbp..vrp: ~100 um each: 5 fF (they are AC-quiet; the load only slows start-up)

.include core.spice
.include bias.spice
.include pbias.spice
.include fbnet.spice
.include servo.spice
.include cin.spice

* The whole amplifier with its three loops brought out: cfamp joins the core's output oa to out,
* gn_b to gn and gp_b to gp; the loop and boostloop benches break them here to inject.
.subckt cfamp_open vdd vss vin vcm iref out oa gn gn_b gp gp_b
xbias  vdd vss iref vbp vcp vbn vcn vrn vrp inb bias
xpbias vdd vss inb vnpr pbias
xcore  vdd vss vcm inn oa vbp vcp vbn vcn vrn vrp gn gn_b gp gp_b core
xcin   vin inn cin
xfb    inn out vcm vss vnpr fbnet
xservo vdd vss out vcm inn inb servo
* estimated wire loads (kit MIM would be wrong here: these are wiring to substrate)
cw_inn inn vss 8f
cw_out out vss 10f
cw_gn  gn  vss 3f
cw_gp  gp  vss 3f
cw_vbp vbp vss 5f
cw_vcp vcp vss 5f
cw_vbn vbn vss 5f
cw_vcn vcn vss 5f
cw_vrn vrn vss 5f
cw_vrp vrp vss 5f
.ends cfamp_open

.subckt cfamp vdd vss vin vcm iref out
x1 vdd vss vin vcm iref out out gn gn gp gp cfamp_open
.ends cfamp

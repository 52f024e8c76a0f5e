* cfamp boostloop: phase margin and crossover of each booster loop
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
* control inputs low: run
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
rgn  ct0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out out gn gn_b gp gp_b cfamp_open
* the probes: + on the cascode gate, - on the booster's output
* main loop closed: with out floating a booster loop reads wrong
vtn  gn   gn_b dc 0 ac 0
itn  0    gn_b dc 0 ac 0
vtp  gp   gp_b dc 0 ac 0
itp  0    gp_b dc 0 ac 0

* starting guess of the operating point (tools/nodeset.py)
.include nodeset_open.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: boostloop"
save v(out) v(vcm) v(xdut.inn) v(gn) v(gn_b) v(gp) v(gp_b) i(vtn) i(vtp)
op
let out_dc = v(out)
let inn_dc = v(xdut.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
* NMOS-cascode booster
alter vtn acmag = 1
ac dec 20 1k 1g
let tv = -v(gn_b) / v(gn)
set p1 = $curplot
alter vtn acmag = 0
alter itn acmag = 1
ac dec 20 1k 1g
let ti = -(i(vtn) + 1) / i(vtn)
let tl = ({$p1}.tv * ti - 1) / ({$p1}.tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl) * 180 / pi
meas ac fcn when tmag=1 fall=1
meas ac phn find tph at=$&fcn
let fig_fc_n_hz = fcn
let fig_ph0_n_deg = tph[0]
let fig_phc_n_deg = phn
print fig_fc_n_hz fig_ph0_n_deg fig_phc_n_deg
alter itn acmag = 0
* PMOS-cascode booster
alter vtp acmag = 1
ac dec 20 1k 1g
let tv = -v(gp_b) / v(gp)
set p3 = $curplot
alter vtp acmag = 0
alter itp acmag = 1
ac dec 20 1k 1g
let ti = -(i(vtp) + 1) / i(vtp)
let tl = ({$p3}.tv * ti - 1) / ({$p3}.tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl) * 180 / pi
meas ac fcp when tmag=1 fall=1
meas ac php find tph at=$&fcp
let fig_fc_p_hz = fcp
let fig_ph0_p_deg = tph[0]
let fig_phc_p_deg = php
print fig_fc_p_hz fig_ph0_p_deg fig_phc_p_deg
.endc
.end

* cfamp swing: least open-loop gain at out_dc and +-100 mV
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 ac 1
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
xdut vdd 0 vin vcm iref rst acq gain out oa gn gn gp gp cfamp_open
* DC shift of the core's output alone: fbnet and inn stay put
vsh  out  oa   dc 0

* starting guess of the operating point (tools/nodeset.py)
.include nodeset_open.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: swing"
save v(out) v(oa) v(vcm) v(xdut.inn)
op
let out_dc = v(out)
let inn_dc = v(xdut.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
ac lin 1 1 1
let fig_a_mid_db = db(v(oa) / (v(vcm) - v(xdut.inn)))
print fig_a_mid_db
alter vsh dc = -0.1
op
let fig_out_hi = v(oa)
print fig_out_hi
ac lin 1 1 1
let fig_a_hi_db = db(v(oa) / (v(vcm) - v(xdut.inn)))
print fig_a_hi_db
alter vsh dc = 0.1
op
let fig_out_lo = v(oa)
print fig_out_lo
ac lin 1 1 1
let fig_a_lo_db = db(v(oa) / (v(vcm) - v(xdut.inn)))
print fig_a_lo_db
.endc
.end

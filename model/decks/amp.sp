* model: whole amplifier, operating point and gain at 1 khz
.include kit.inc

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
rgs  ct0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* starting guess: the hold deck's solution
.include held.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1
echo "model deck: amp"
save v(out) v(vin) v(vcm) v(xdut.x1.inn) v(xdut.x1.vnpr) v(xdut.x1.rstb)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
let vin_dc = v(vin)
let vnpr_dc = v(xdut.x1.vnpr)
let rstb_dc = v(xdut.x1.rstb)
print out_dc inn_dc vcm_dc vin_dc vnpr_dc rstb_dc
* the amplifier's own MIM values (mim_cin, mim_cfb), from model/bench.py
.include mims_amp.inc
ac lin 1 1k 1k
let gain_1k = mag(v(out) / v(vin))
print gain_1k
.endc
.end

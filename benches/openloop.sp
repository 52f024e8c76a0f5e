* cfamp openloop: open-loop DC gain a0_db = 20 log |out / (inp - inn)| at 1 Hz
* The whole amplifier in its gain-100 loop. inp is the vcm pin, inn the OTA's inverting input;
* the ratio of the output to the OTA's own input difference is its open-loop gain with its real
* load (fbnet, servo, 1 pF), whatever closes the loop. 1 Hz lies far below the dominant pole
* (GBW / A0 ~ 300 Hz), so it is the DC gain at the output's own DC level (mid-output).
* Row: a0 (>= 80 dB), a0_mc, a0_stretch.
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
xdut vdd 0 vin vcm iref rst acq out cfamp

* starting guess of the operating point: cfamp's own at tt, written by tools/nodeset.py
.include nodeset.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: openloop"
save v(out) v(vcm) v(xdut.x1.inn)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
ac lin 1 1 1
let fig_a0_db = db(v(out) / (v(vcm) - v(xdut.x1.inn)))
print fig_a0_db
.endc
.end

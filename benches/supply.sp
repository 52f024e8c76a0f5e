* cfamp supply: idle current into the vdd pin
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
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* starting guess of the operating point (tools/nodeset.py)
.include nodeset.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: supply"
save v(out) v(vcm) v(xdut.x1.inn) i(vdd) i(vcm0)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
* vcm pin current, out of the IP (printed, no row)
let fig_ivcm_pa = i(vcm0) * 1e12
print fig_ivcm_pa
tran 10n 10u
meas tran iavg avg i(vdd) from=0 to=10u
let fig_idd_ua = -iavg * 1e6
print fig_idd_ua
.endc
.end

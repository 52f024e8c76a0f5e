* cfamp sine: 1 mV at 1 kHz in (2 mV at gain 50), 200 mV p-p out
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 sin(0.44 {1m*(1+gsel)} 1k)
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
* control inputs low: run
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
* gain input: gsel 1 for gain 50
.param gsel=0
vgn  gn0  0    {gsel*vdd}
rgn  gn0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* starting guess of the operating point (tools/nodeset.py), gain 50's own
.if (gsel > 0.5)
.include nodeset_g50.inc
.else
.include nodeset.inc
.endif
.options method=gear reltol=1e-4 abstol=1e-15
.csparam gsel={gsel}

.control
echo "cfamp bench: sine"
let fig_gsel = gsel
print fig_gsel
save v(out) v(vin) v(vcm) v(xdut.x1.inn)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
set odc = $&out_dc
tran 0.5u 5m 0 1u
* 1 kHz Fourier components over four whole periods, 1-5 ms
let wt = 2 * pi * 1k * time
let os = (v(out) - $odc) * sin(wt)
let oc = (v(out) - $odc) * cos(wt)
let is = (v(vin) - 0.44) * sin(wt)
let ic = (v(vin) - 0.44) * cos(wt)
meas tran ios integ os from=1m to=5m
meas tran ioc integ oc from=1m to=5m
meas tran iis integ is from=1m to=5m
meas tran iic integ ic from=1m to=5m
meas tran opp pp v(out) from=1m to=5m
let fig_out_amp_mv = 2 / 4m * sqrt(ios^2 + ioc^2) * 1e3
let fig_in_amp_mv = 2 / 4m * sqrt(iis^2 + iic^2) * 1e3
let fig_out_pp_mv = opp * 1e3
print fig_in_amp_mv fig_out_amp_mv fig_out_pp_mv
* dc_shift: the same sine for 200 ms, mean of out at 50 and 190 ms against out_dc
tran 5u 200m 0 10u
meas tran dca avg v(out) from=50m to=60m
meas tran dcb avg v(out) from=190m to=200m
let fig_dc_shift_a_mv = (dca - $odc) * 1e3
let fig_dc_shift_b_mv = (dcb - $odc) * 1e3
print fig_dc_shift_a_mv fig_dc_shift_b_mv
.endc
.end

* cfamp step: 200 mV output step into 1 pF, both edges
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
* from its midpoint: out to DC - 100, + 100, - 100 mV at 2, 20, 40 us
* 1 mV steps, 2 mV at gain 50
.param vst={1m*(1+gsel)}
vin0 vin0 0    pwl(0 0.44 2u 0.44 2.01u {0.44+vst} 20u {0.44+vst} 20.01u {0.44-vst} 40u {0.44-vst}
+ 40.01u {0.44+vst} 60u {0.44+vst})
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

.control
echo "cfamp bench: step"
save v(out) v(vcm) v(vdd) v(xdut.x1.inn) v(xdut.x1.xctl.sacq) v(xdut.x1.xctl.srst)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
tran 10n 60u 0 20n
* waveform for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata step_out.txt v(out)
* plateaus: last 4 us of each; settling: last exit from the 1 % band
meas tran p0 avg v(out) from=16u to=19.9u
meas tran phi avg v(out) from=36u to=39.9u
meas tran plo avg v(out) from=56u to=59.9u
let band = 0.01 * abs(phi - p0)
set bnd = $&band
set hi = $&phi
set lo = $&plo
let er = abs(v(out) - $hi)
let ef = abs(v(out) - $lo)
meas tran tr when er=$bnd fall=last from=20u to=40u
meas tran tf when ef=$bnd fall=last from=40u to=60u
let fig_plateau_hi = phi
let fig_plateau_lo = plo
let fig_ts_rise_us = (tr - 20u) * 1e6
let fig_ts_fall_us = (tf - 40u) * 1e6
* supervisor trips: rising edges of its two requests, and either one high from the start
let n = length(time)
let sa = v(xdut.x1.xctl.sacq) gt 0.5 * v(vdd)
let sr = v(xdut.x1.xctl.srst) gt 0.5 * v(vdd)
let fig_trips = sa[0] + sr[0] + mean(((sa[1,n-1] - sa[0,n-2]) gt 0.5) + ((sr[1,n-1] - sr[0,n-2]) gt 0.5)) * (n - 1)
print fig_plateau_lo fig_plateau_hi fig_ts_rise_us fig_ts_fall_us fig_trips
.endc
.end

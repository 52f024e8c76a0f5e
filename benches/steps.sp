* cfamp steps: an input step of vstep held for tseg, then the step back, reset and acquire low
.include ../ip/cfamp.spice
.param vstep=2m tseg=350m tmax=50u
.csparam vstep={vstep}
.csparam tseg={tseg}
.csparam tstop={2m+2*tseg}
.csparam tmax={tmax}

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
* 100 us edges, as the overload bench's
vin0 vin0 0    dc 0.44 pwl(0 0.44 2m 0.44 2.1m {0.44+vstep} {2m+tseg} {0.44+vstep}
+ {2.1m+tseg} 0.44)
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

.include nodeset.inc
* trtol 1 and chgtol 1e-16, as the overload bench's: with the default chgtol ngspice stopped at the
* internal reset's edge (timestep too small)
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1 chgtol=1e-16

.control
echo "cfamp bench: steps"
save v(out) v(vcm) v(vdd) v(xdut.x1.inn) v(xdut.x1.xctl.sacq) v(xdut.x1.xctl.srst)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
set odc = $&out_dc
tran 1u $&tstop 0 $&tmax
* each segment from its step: out's largest excursion, the last time it was 5 mV off out_dc,
* and its largest error over the segment's last 5 ms
let err = abs(v(out) - $odc)
let t1 = 2m + tseg
let w1 = (time gt 2m) * (time lt t1)
let w2 = time gt t1
let f1 = (time gt (t1 - 5m)) * w1
let f2 = time gt (tstop - 5m)
let fig_vstep_mv = vstep * 1e3
let fig_tseg_ms = tseg * 1e3
let fig_dev_1_mv = vecmax(err * w1) * 1e3
let fig_dev_2_mv = vecmax(err * w2) * 1e3
let fig_t_ready_1_ms = vecmax((time - 2m) * w1 * (err gt 5m)) * 1e3
let fig_t_ready_2_ms = vecmax((time - t1) * w2 * (err gt 5m)) * 1e3
let fig_final_1_mv = vecmax(err * f1) * 1e3
let fig_final_2_mv = vecmax(err * f2) * 1e3
* supervisor trips: rising edges of its two requests, and either one high from the start
let n = length(time)
let sa = v(xdut.x1.xctl.sacq) gt 0.5 * v(vdd)
let sr = v(xdut.x1.xctl.srst) gt 0.5 * v(vdd)
let fig_trips = sa[0] + sr[0] + mean(((sa[1,n-1] - sa[0,n-2]) gt 0.5) + ((sr[1,n-1] - sr[0,n-2]) gt 0.5)) * (n - 1)
print fig_vstep_mv fig_tseg_ms fig_dev_1_mv fig_dev_2_mv fig_t_ready_1_ms fig_t_ready_2_ms
print fig_final_1_mv fig_final_2_mv fig_trips
.endc
.end

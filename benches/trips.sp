* cfamp trips: the supervisor held still by a 200 mV p-p output sine at fsig, run mode
.include ../ip/cfamp.spice
* 1 mV in (2 mV at gain 50); two periods, and at least 60 ms for the high-pass's start
.param fsig=10 gsel=0 acq=0
.csparam fsig={fsig}
.csparam tstop={max(2/fsig, 60m)}
.csparam tmax={min(0.01/fsig, 50u)}

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 sin(0.44 {1m*(1+gsel)} {fsig})
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
* reset low; acquire and gain from a driver at vdd through 10 k
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
vaq  aq0  0    {acq*vdd}
racq aq0  acq  10k noisy=0
vgn  gn0  0    {gsel*vdd}
rgn  gn0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* starting guess: gain 50's and acquire's own sets
.if (gsel > 0.5)
.include nodeset_g50.inc
.elseif (acq > 0.5)
.include nodeset_acq.inc
.else
.include nodeset.inc
.endif
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1

.control
echo "cfamp bench: trips"
save v(out) v(vcm) v(vdd) v(xdut.x1.inn) v(xdut.x1.xctl.sacq) v(xdut.x1.xctl.srst)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
set odc = $&out_dc
tran 1u $&tstop 0 $&tmax
let fig_fsig = fsig
let fig_dev_hi_mv = (vecmax(v(out)) - $odc) * 1e3
let fig_dev_lo_mv = ($odc - vecmin(v(out))) * 1e3
* supervisor trips: rising edges of its two requests, and either one high from the start
let n = length(time)
let sa = v(xdut.x1.xctl.sacq) gt 0.5 * v(vdd)
let sr = v(xdut.x1.xctl.srst) gt 0.5 * v(vdd)
let fig_trips = sa[0] + sr[0] + mean(((sa[1,n-1] - sa[0,n-2]) gt 0.5) + ((sr[1,n-1] - sr[0,n-2]) gt 0.5)) * (n - 1)
print fig_fsig fig_dev_hi_mv fig_dev_lo_mv fig_trips
.endc
.end

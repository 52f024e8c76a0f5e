* cfamp powerup: supply ramp, reset, acquire, run; or a supply dip during run
.include ../ip/cfamp.spice
* sequence: reset 1 ms from the ramp's end, acquire from 0.5 ms before reset falls to 50 ms after
.param tramp=10u trst=20u tacq=0.52m trel=1.02m trun=51.02m
* seq 0: reset and acquire held low, as a user who leaves them open gets (power-on reset alone)
.param seq=1
* pre 1: vcm, vin and iref up in 10 us from 0, the supply's ramp 100 us later; pre 0: all ramp
* together. A start with the supply at 0 and vcm and iref already up found no operating point
.param pre=0
* dip 1: supply full from the start, down to 0.5 V in 10 us at 30 ms, held 1 ms, back in 10 us
.param dip=0
.param tend=300m tmax=10u
* the supply's start: 1 ns, not 0, keeps the PWL points increasing
.param tdel={max(pre*100u, 1n)} tref={pre > 0.5 ? 10u : tramp}
.csparam tend={tend}
.csparam tmax={tmax}
.csparam tev={dip*30m}
.csparam tdel={tdel}

vsu  vsu  0    dc {vdd} pwl(0 {dip*vdd} {tdel} {dip*vdd} {tdel+tramp} {vdd})
vdi  vdd  vsu  dc 0 pwl(0 0 30m 0 30.01m {dip*(0.5-vdd)} 31.01m {dip*(0.5-vdd)} 31.02m 0)
vcm0 vcm0 0    dc 0.44 pwl(0 {dip*0.44} {tref} 0.44)
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 pwl(0 {dip*0.44} {tref} 0.44)
rin  vin0 vin  10k noisy=0
* iref's source and current with vcm
vrf  nref 0    dc {vdd} pwl(0 {dip*vdd} {tref} {vdd})
iref nref iref dc 2u pwl(0 {dip*2u} {tref} 2u)
rref nref iref 100meg noisy=0
cl   out  0    1p
* controls from a driver at vdd, 10 ns edges through 10 k
vrs  rs0  0    dc 0 pwl(0 0 {trst} 0 {trst+10n} {seq*vdd} {trel} {seq*vdd} {trel+10n} 0)
vaq  aq0  0    dc 0 pwl(0 0 {tacq} 0 {tacq+10n} {seq*vdd} {trun} {seq*vdd} {trun+10n} 0)
rrst rs0  rst  10k noisy=0
racq aq0  acq  10k noisy=0
* gain low: gain 100
rgn  0    gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

.include nodeset.inc
* trtol 1, not 7: at ss_cold ngspice stopped at the power-on reset's release (timestep too small);
* chgtol 1e-16: the 10 ms ramp at ss_cold stopped at 57 ms with the default
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1 chgtol=1e-16

.control
echo "cfamp bench: powerup"
save v(out) v(vcm) v(vdd) v(xdut.x1.inn) v(xdut.x1.rstb) v(xdut.x1.xctl.sacq) v(xdut.x1.xctl.srst)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
* from the supply at 0 V: no uic, whose first point put the power-on reset's vp at -0.8 V;
* steps of 10 us at most: with 100 us ngspice stopped (timestep too small) at its release
tran 1u $&tend 0 $&tmax
* from the ramp's start or the dip: the last time out was 5 mV off its final level (the mean of
* the last 10 ms)
let tfin = tend - 10m
meas tran o_final avg v(out) from=$&tfin to=$&tend
let err = abs(v(out) - o_final)
let late = (time - tev - tdel) * (time gt tev) * (err gt 5m)
let fig_t_ready_ms = vecmax(late) * 1e3
let fig_out_final = o_final
let fig_tend_ms = tend * 1e3
* internal reset's last release: rstb's last rise through 0.5 V, 0 if none
let n = length(time)
let rs = v(xdut.x1.rstb) gt 0.5
let fig_t_release_ms = vecmax(time[1,n-1] * ((rs[1,n-1] - rs[0,n-2]) gt 0.5)) * 1e3
* steps: 80 us after each release against 1 us before
meas tran o_rst0 find v(out) at=1.019m
meas tran o_rst1 find v(out) at=1.1m
meas tran o_acq0 find v(out) at=51.019m
meas tran o_acq1 find v(out) at=51.1m
let fig_step_rst_mv = (o_rst1 - o_rst0) * 1e3
let fig_step_acq_mv = (o_acq1 - o_acq0) * 1e3
* supervisor trips: rising edges of its two requests, and either one high from the start
* counted with the supply above 1 V: the requests are undefined on the ramp
let sa = (v(xdut.x1.xctl.sacq) gt 0.5 * v(vdd)) * (v(vdd) gt 1)
let sr = (v(xdut.x1.xctl.srst) gt 0.5 * v(vdd)) * (v(vdd) gt 1)
let fig_trips = sa[0] + sr[0] + mean(((sa[1,n-1] - sa[0,n-2]) gt 0.5) + ((sr[1,n-1] - sr[0,n-2]) gt 0.5)) * (n - 1)
print fig_out_final fig_t_ready_ms fig_step_rst_mv fig_step_acq_mv fig_t_release_ms
print fig_tend_ms fig_trips
.endc
.end

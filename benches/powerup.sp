* cfamp powerup: supply ramp, reset, acquire, run
.include ../ip/cfamp.spice
* sequence: reset 1 ms from the ramp's end, acquire from 0.5 ms before reset falls to 50 ms after
.param tramp=10u trst=20u tacq=0.52m trel=1.02m trun=51.02m
* seq 0: reset and acquire held low, as a user who leaves them open gets (power-on reset alone)
.param seq=1

* supply ramped from 0; op uses the dc values
vdd  vdd  0    dc {vdd} pwl(0 0 {tramp} {vdd})
vcm0 vcm0 0    dc 0.44 pwl(0 0 {tramp} 0.44)
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 pwl(0 0 {tramp} 0.44)
rin  vin0 vin  10k noisy=0
vrf  nref 0    dc {vdd} pwl(0 0 {tramp} {vdd})
iref nref iref 2u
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
* trtol 1, not 7: at ss_cold ngspice stopped at the power-on reset's release (timestep too small)
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1

.control
echo "cfamp bench: powerup"
save v(out) v(vcm) v(xdut.x1.inn) v(xdut.x1.rstb)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
* from the supply at 0 V: no uic, whose first point put the power-on reset's vp at -0.8 V;
* steps of 10 us at most: with 100 us ngspice stopped (timestep too small) at its release
tran 1u 300m 0 10u
meas tran o_final avg v(out) from=290m to=300m
let err = abs(v(out) - o_final)
let late = time * (err gt 5m)
let fig_t_ready_ms = vecmax(late) * 1e3
let fig_out_final = o_final
* internal reset's release: rstb's last rise through 0.5 V
meas tran t_rel when v(xdut.x1.rstb)=0.5 rise=last
let fig_t_release_ms = t_rel * 1e3
* steps: 80 us after each release against 1 us before
meas tran o_rst0 find v(out) at=1.019m
meas tran o_rst1 find v(out) at=1.1m
meas tran o_acq0 find v(out) at=51.019m
meas tran o_acq1 find v(out) at=51.1m
let fig_step_rst_mv = (o_rst1 - o_rst0) * 1e3
let fig_step_acq_mv = (o_acq1 - o_acq0) * 1e3
print fig_out_final fig_t_ready_ms fig_step_rst_mv fig_step_acq_mv fig_t_release_ms
.endc
.end

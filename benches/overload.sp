* cfamp overload: a 20 mV step at vin drives out to the low rail, then the sequence; at 300 ms
* the step back drives it to the high rail, then the sequence again
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
* 100 us edges: with 10 us ones the second step stopped ngspice at ff_cold (timestep too small)
vin0 vin0 0    dc 0.44 pwl(0 0.44 1m 0.44 1.1m 0.46 301m 0.46 301.1m 0.44)
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
* controls: reset 2-3 ms, acquire 2.5-53 ms after each step; 10 ns edges through 10 k
vrs  rs0  0    dc 0 pwl(0 0 2m 0 2.00001m {vdd} 3m {vdd} 3.00001m 0
+ 302m 0 302.00001m {vdd} 303m {vdd} 303.00001m 0)
vaq  aq0  0    dc 0 pwl(0 0 2.5m 0 2.50001m {vdd} 53m {vdd} 53.00001m 0
+ 302.5m 0 302.50001m {vdd} 353m {vdd} 353.00001m 0)
rrst rs0  rst  10k noisy=0
racq aq0  acq  10k noisy=0
* gain low: gain 100
rgn  0    gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

.include nodeset.inc
* trtol 1, not 7: at ff_cold the step to the high rail stopped ngspice (timestep too small);
* chgtol 1e-16 for the same stop at ss_cold with the core's eight-unit well divider
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1 chgtol=1e-16

.control
echo "cfamp bench: overload"
save v(out) v(vcm) v(xdut.x1.inn)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
tran 1u 600m 0 5u
* each event: out's extreme, its final level, the last time out was 5 mV off it, counted from
* the step, and the steps in out 80 us after each release against 1 us before
meas tran o_lo min v(out) from=1m to=2m
meas tran o_hi max v(out) from=301m to=302m
meas tran o_fin_lo avg v(out) from=290m to=300m
meas tran o_fin_hi avg v(out) from=590m to=600m
let w1 = (time gt 1m) * (time lt 300m)
let w2 = time gt 301m
let late1 = (time - 1m) * w1 * (abs(v(out) - o_fin_lo) gt 5m)
let late2 = (time - 301m) * w2 * (abs(v(out) - o_fin_hi) gt 5m)
meas tran r1a find v(out) at=2.999m
meas tran r1b find v(out) at=3.08m
meas tran a1a find v(out) at=52.999m
meas tran a1b find v(out) at=53.08m
meas tran r2a find v(out) at=302.999m
meas tran r2b find v(out) at=303.08m
meas tran a2a find v(out) at=352.999m
meas tran a2b find v(out) at=353.08m
let fig_out_lo = o_lo
let fig_out_hi = o_hi
let fig_final_lo = o_fin_lo
let fig_final_hi = o_fin_hi
let fig_t_ready_lo_ms = vecmax(late1) * 1e3
let fig_t_ready_hi_ms = vecmax(late2) * 1e3
let fig_step_rst_lo_mv = (r1b - r1a) * 1e3
let fig_step_acq_lo_mv = (a1b - a1a) * 1e3
let fig_step_rst_hi_mv = (r2b - r2a) * 1e3
let fig_step_acq_hi_mv = (a2b - a2a) * 1e3
print fig_out_lo fig_out_hi fig_final_lo fig_final_hi fig_t_ready_lo_ms fig_t_ready_hi_ms
print fig_step_rst_lo_mv fig_step_acq_lo_mv fig_step_rst_hi_mv fig_step_acq_hi_mv
.endc
.end

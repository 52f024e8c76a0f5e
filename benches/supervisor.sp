* cfamp supervisor: reset and acquire held low; a -3 mV step at vin drives out ~300 mV up, past
* the outer window (reset, then acquire); at 60 ms a further -2 mV, ~200 mV up, past the inner
* window only (acquire)
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
* 100 us edges, as in the overload bench
vin0 vin0 0    dc 0.44 pwl(0 0.44 1m 0.44 1.1m 0.437 60m 0.437 60.1m 0.435)
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
rgn  ct0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

.include nodeset.inc
.options method=gear reltol=1e-4 abstol=1e-15 trtol=1

.control
echo "cfamp bench: supervisor"
save v(out) v(vcm) v(vdd) v(xdut.x1.inn) v(xdut.x1.xctl.sacq) v(xdut.x1.xctl.srst)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
* trip level, half the supply; out's own level
let half = 0.5 * v(vdd)
set vh = "$&half"
set odc = "$&out_dc"
* steps of 5 us at most: with 20 us ngspice stopped at the supervisor's edges at the cold
* corners (timestep too small)
tran 1u 105m 0 5u
* times from the start of each input edge: the reset's trip and release and the acquire that
* follows it; then acquire's trip, and no reset, for the smaller step
meas tran tr1 when v(xdut.x1.xctl.srst)=$vh rise=1 from=1m to=60m
meas tran tr0 when v(xdut.x1.xctl.srst)=$vh fall=1 from=1m to=60m
meas tran ta0 when v(xdut.x1.xctl.sacq)=$vh fall=1 from=1m to=60m
meas tran ta1 when v(xdut.x1.xctl.sacq)=$vh rise=1 from=60m to=105m
meas tran sr2 max v(xdut.x1.xctl.srst) from=60m to=105m
meas tran o_hi1 max v(out) from=1m to=5m
meas tran o_hi2 max v(out) from=60m to=65m
meas tran o_end avg v(out) from=104m to=105m
* out's recovery: the last time out was 5 mV off out_dc, from each edge
let w1 = (time gt 1m) * (time lt 60m)
let w2 = time gt 60m
let late1 = (time - 1m) * w1 * (abs(v(out) - $odc) gt 5m)
let late2 = (time - 60m) * w2 * (abs(v(out) - $odc) gt 5m)
let fig_out_hi1_mv = (o_hi1 - $odc) * 1e3
let fig_out_hi2_mv = (o_hi2 - $odc) * 1e3
let fig_end_mv = (o_end - $odc) * 1e3
let fig_srst_max2 = sr2 / $vh
let fig_t_rst_ms = (tr1 - 1m) * 1e3
let fig_t_rst_off_ms = (tr0 - 1m) * 1e3
let fig_t_acq_off_ms = (ta0 - 1m) * 1e3
let fig_t_acq_ms = (ta1 - 60m) * 1e3
let fig_t_ready1_ms = vecmax(late1) * 1e3
let fig_t_ready2_ms = vecmax(late2) * 1e3
print fig_out_hi1_mv fig_out_hi2_mv fig_end_mv fig_srst_max2
print fig_t_rst_ms fig_t_rst_off_ms fig_t_acq_off_ms fig_t_acq_ms fig_t_ready1_ms fig_t_ready2_ms
.endc
.end

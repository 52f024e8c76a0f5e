* cfamp step: 1 % settling of a 200 mV output step into 1 pF, both edges (R5)
* vin is a PWL that starts at its midpoint (0.44 V), so the operating point is the amplifier's
* own; it then steps +1 mV (out to DC - 100 mV), -2 mV at 20 us (out DC - 100 -> DC + 100 mV)
* and +2 mV at 40 us (out DC + 100 -> DC - 100 mV), 10 ns edges through 10 k.
* Each full edge settles to the mean of the last 4 us of its plateau; t_settle = the last time
* |out - plateau| falls through 1 % of the step, less the edge's start. figures.py prints the
* worse edge as t_settle_us and refuses plateaus that are not DC -+ 100 mV. Row: settle (<= 8 us).
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    pwl(0 0.44 2u 0.44 2.01u 0.441 20u 0.441 20.01u 0.439 40u 0.439 40.01u 0.441 60u 0.441)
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
echo "cfamp bench: step"
save v(out) v(vcm) v(xdut.x1.inn)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
tran 10n 60u 0 20n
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
print fig_plateau_lo fig_plateau_hi fig_ts_rise_us fig_ts_fall_us
.endc
.end

* core a0: open-loop DC gain of the core at 1 Hz
.include ../ip/bias.spice

vdd  vdd  0    {vdd}
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
* inb (pbias's sink) to vdd
xb   vdd 0 iref vbp vcp vbn vcn vrn vrp vdd bias
vinp inp  0    dc 0.44 ac 1
* DC loop: open above ~1e-10 Hz
rdc  out  inn  1g noisy=0
cdc  inn  0    1
cl   out  0    1p
cw   out  0    20f
xdut vdd 0 inp inn out vbp vcp vbn vcn vrn vrp gn gn gp gp core

.nodeset v(inn)=0.44 v(out)=0.44
.options method=gear reltol=1e-4 abstol=1e-15

.control
op
let out_dc = v(out)
print out_dc
ac lin 1 1 1
let a0_db = db(v(out) / (v(inp) - v(inn)))
print a0_db
.endc
.end

* pbias ref: the pA sink current it sets, from 200 nA out of inb
.include ../ip/pbias.spice

vdd  vdd  0    {vdd}
iinb inb  0    200n
* run: reset and acquire off
vrb  rstb 0    {vdd}
vab  acqb 0    {vdd}
xdut vdd 0 inb vnpr acqb rstb pbias
* one sink unit as fbnet uses it, drain at vcm
xsk  dk   vnpr 0    0    sg13_hv_nmos w=0.3u l=10u
vdk  vdk0 0    dc 0.44
vik  vdk0 dk   dc 0

.options method=gear reltol=1e-4 abstol=1e-18

.control
echo "pbias bench: ref"
op
let i_sink_pa = i(vik) * 1e12
let vnpr = v(vnpr)

print i_sink_pa vnpr
.endc
.end

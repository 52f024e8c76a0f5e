* bias ref: the currents it sets, from 2 uA into iref
.include ../ip/bias.spice

vdd  vdd  0    {vdd}
iref vdd  iref 2u
* inb held where pbias's diode holds it
vinb vdd  inb  dc 0.6
* each bias voltage mirrored once, as the core uses it
xdut vdd 0 iref vbp vcp vbn vcn vrn vrp inb bias
xmp  dp   vbp  vdd  vdd  sg13_lv_pmos w=4.4u l=1u
vdp  dp   0    dc 0.6
xmn  dn   vbn  0    0    sg13_lv_nmos w=1.1u l=8u
vdn  vdd  dn   dc 0.6

.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "bias bench: ref"
op
let i_inb_na = i(vinb) * 1e9
let i_bp_ua = i(vdp) * 1e6
let i_bn_ua = i(vdn) * 1e6
let vcn = v(vcn)
let vcp = v(vcp)
print i_inb_na i_bp_ua i_bn_ua vcn vcp
.endc
.end

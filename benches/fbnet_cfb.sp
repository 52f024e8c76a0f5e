* fbnet cfb: in-out transcapacitance at 1 kHz, at gain 100 and at gain 50
.include ../ip/fbnet.spice

vfi  in   0    dc 0.44
vfo  out  0    dc 0.44 ac 1
vfc  vcm  0    dc 0.44
* about pbias's vnpr at tt
vfn  vnpr 0    dc 0.3
* reset off
vrs  rstb 0    {vdd}
* gain 100
vg   g    0    0
vgb  gb   0    {vdd}
xdut in out vcm 0 vnpr rstb g gb fbnet

.options method=gear reltol=1e-4 abstol=1e-15
.csparam vgh={vdd}

.control
echo "fbnet bench: cfb"
op
ac lin 1 1k 1k
let cfb_ff = imag(i(vfi)) / (2 * pi * real(frequency)) * 1e15
print cfb_ff
* gain 50: the second unit's share
alter vg dc = $&vgh
alter vgb dc = 0
op
ac lin 1 1k 1k
let cfb50_ff = imag(i(vfi)) / (2 * pi * real(frequency)) * 1e15
print cfb50_ff
.endc
.end

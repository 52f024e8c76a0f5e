* model: Cin, Cfb and what fbnet hangs on inn and out, at the amplifier's levels
.include kit.inc
.include op.inc

* cin: top plate driven, bottom plate at inn_dc
vra  ra   0    dc {vin_dc} ac 1
vrb  rb   0    dc {inn_dc}
xcr  ra rb cin
* fbnet: in at inn_dc, out at out_dc, gain 100 (g low, gb high)
vfi  fi   0    dc {inn_dc}
vfo  fo   0    dc {out_dc} ac 1
vfc  fc   0    dc {vcm_dc}
vfn  fn   0    dc {vnpr_dc}
vfr  fr   0    dc {rstb_dc}
xfr  fi fo fc 0 fn fr 0 fr fbnet
.options method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1
echo "model deck: caps"
op
* the reference instances' MIM values (mim_cin, mim_cfb), from model/bench.py
.include mims_caps.inc
* out driven
ac lin 1 1k 1k
let w = 2 * pi * real(frequency)
let cin_ff = imag(i(vrb)) / w * 1e15
let cfb_ff = imag(i(vfi)) / w * 1e15
let c_fb_out_ff = -imag(i(vfo)) / w * 1e15
print cin_ff cfb_ff c_fb_out_ff
* inn driven
alter @vfo[acmag] = 0
alter @vra[acmag] = 0
alter @vfi[acmag] = 1
ac lin 1 1k 1k
let w = 2 * pi * real(frequency)
* in-side total, Cfb with it
let c_fb_in_ff = -imag(i(vfi)) / w * 1e15
print c_fb_in_ff
* pseudo-resistor: its mid caps are open at 0.1 Hz
ac lin 1 0.1 0.1
let g_fb = real(i(vfo))
print g_fb
.endc
.end

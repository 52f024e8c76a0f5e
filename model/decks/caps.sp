* model: Cin, Cfb and what fbnet and the servo hang on inn and out, at the amplifier's levels
.include kit.inc
.include op.inc

vdd  vdd  0    {vdd}
* cin: top plate driven, bottom plate at inn_dc
vra  ra   0    dc {vin_dc} ac 1
vrb  rb   0    dc {inn_dc}
xcr  ra rb cin
* fbnet: in at inn_dc, out at out_dc
vfi  fi   0    dc {inn_dc}
vfo  fo   0    dc {out_dc} ac 1
vfc  fc   0    dc {vcm_dc}
vfn  fn   0    dc {vnpr_dc}
vfr  fr   0    dc {rstb_dc}
xfr  fi fo fc 0 fn fr 0 fr fbnet
* servo: pins at the amplifier's levels
vso  so   0    dc {out_dc} ac 1
vsc  sc   0    dc {vcm_dc}
vsi  si   0    dc {inn_dc}
vsb  sb   0    dc {inb_dc}
vsn  sn   0    dc {vnpr_dc}
vsa  sa   0    dc {vnacq_dc}
vsq  sq   0    dc {acq_dc}
vsqb sqb  0    dc {acqb_dc}
xs   vdd 0 so sc si sb sn sa sq sqb servo
* the integrator has no DC level of its own here, and Newton fails from the amplifier's levels
* alone: its gate and input are held where the amplifier put them (AC ground at 1 kHz there too)
vsg  xs.vg 0   dc {vg_dc}
vsx  xs.vx 0   dc {sv_vx}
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
let c_servo_out_ff = -imag(i(vso)) / w * 1e15
print cin_ff cfb_ff c_fb_out_ff c_servo_out_ff
* inn driven
alter @vfo[acmag] = 0
alter @vso[acmag] = 0
alter @vra[acmag] = 0
alter @vfi[acmag] = 1
alter @vsi[acmag] = 1
ac lin 1 1k 1k
let w = 2 * pi * real(frequency)
* in-side total, Cfb with it
let c_fb_in_ff = -imag(i(vfi)) / w * 1e15
let c_servo_in_ff = -imag(i(vsi)) / w * 1e15
print c_fb_in_ff c_servo_in_ff
* pseudo-resistor: its mid caps are open at 0.1 Hz
ac lin 1 0.1 0.1
let g_fb = real(i(vfo))
print g_fb
.endc
.end

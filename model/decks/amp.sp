* model: whole amplifier, operating point and gain at 1 kHz
.include kit.inc

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 ac 1
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
* control inputs low: run
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
rgs  ct0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* starting guess of the operating point
.include start.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1
echo "model deck: amp"
save v(out) v(vin) v(vcm) v(acq) v(xdut.x1.inn) v(xdut.x1.vnpr) v(xdut.x1.vnacq) v(xdut.x1.inb)
+ v(xdut.x1.rstb) v(xdut.x1.acqb) v(xdut.x1.xservo.vg)
+ v(xdut.x1.xservo.d1) v(xdut.x1.xservo.gl) v(xdut.x1.xservo.gr) v(xdut.x1.xservo.m2)
+ v(xdut.x1.xservo.mid) v(xdut.x1.xservo.t) v(xdut.x1.xservo.vx) v(xdut.x1.xservo.w)
+ v(xdut.x1.xservo.z) v(xdut.x1.xservo.xci1.1) v(xdut.x1.xservo.xci2.1) v(xdut.x1.xservo.xcz.1)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
let vin_dc = v(vin)
let vnpr_dc = v(xdut.x1.vnpr)
let vnacq_dc = v(xdut.x1.vnacq)
let inb_dc = v(xdut.x1.inb)
let rstb_dc = v(xdut.x1.rstb)
let acq_dc = v(acq)
let acqb_dc = v(xdut.x1.acqb)
let vg_dc = v(xdut.x1.xservo.vg)
print out_dc inn_dc vcm_dc vin_dc vnpr_dc vnacq_dc inb_dc rstb_dc acq_dc acqb_dc vg_dc
* the servo's inner nodes: starting guess of its instance in the caps deck
let sv_d1 = v(xdut.x1.xservo.d1)
let sv_gl = v(xdut.x1.xservo.gl)
let sv_gr = v(xdut.x1.xservo.gr)
let sv_m2 = v(xdut.x1.xservo.m2)
let sv_mid = v(xdut.x1.xservo.mid)
let sv_t = v(xdut.x1.xservo.t)
let sv_vx = v(xdut.x1.xservo.vx)
let sv_w = v(xdut.x1.xservo.w)
let sv_z = v(xdut.x1.xservo.z)
let sv_xci1_1 = v(xdut.x1.xservo.xci1.1)
let sv_xci2_1 = v(xdut.x1.xservo.xci2.1)
let sv_xcz_1 = v(xdut.x1.xservo.xcz.1)
print sv_d1 sv_gl sv_gr sv_m2 sv_mid sv_t sv_vx sv_w sv_z sv_xci1_1 sv_xci2_1 sv_xcz_1
* the servo's sink, drain on inn
let i_sink = @n.xdut.x1.xservo.xmc.nsg13_hv_nmos[ids]
let gm_sink = @n.xdut.x1.xservo.xmc.nsg13_hv_nmos[gm]
print i_sink gm_sink
* the amplifier's own MIM values (mim_cin, mim_cfb), from model/bench.py
.include mims_amp.inc
ac lin 1 1k 1k
let gain_1k = mag(v(out) / v(vin))
print gain_1k
.endc
.end

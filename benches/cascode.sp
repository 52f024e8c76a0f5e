* cfamp cascode: A0 and gain error with the output cascodes regulated and with their gates fixed
.include ../ip/cfamp.spice
.include cfamp_fixed.spice

vdd  vdd  0    {vdd}
vct  ct0  0    0

* the product: cascodes regulated by the boosters
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 ac 1
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
rgs  ct0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* the bench copy, cascode gates on fixed bias
vcmf vcm0f 0   0.44
rcmf vcm0f vcmf 1k noisy=0
vinf vin0f 0   dc 0.44 ac 1
rinf vin0f vinf 10k noisy=0
vrff nreff 0   {vdd}
ireff nreff ireff 2u
rreff nreff ireff 100meg noisy=0
clf  outf 0    1p
rrsf ct0  rstf 10k noisy=0
racf ct0  acqf 10k noisy=0
rgsf ct0  gainf 10k noisy=0
xfix vdd 0 vinf vcmf ireff rstf acqf gainf outf cfamp_fixed

* reference cin and fbnet of each amplifier, at its bias (as in the closedloop bench)
vra  ra   0    dc 0.44 ac 1
vrb  rb   0    dc 0.44
xcr  ra rb cin
vfi  fi   0    dc 0.44
vfo  fo   0    dc 0.44 ac 1
vfc  fc   0    dc 0.44
vfn  fn   0    dc 0.3
vfr  fr   0    {vdd}
xfr  fi fo fc 0 fn fr 0 fr fbnet
vraf raf  0    dc 0.44 ac 1
vrbf rbf  0    dc 0.44
xcrf raf rbf cin
vfif fif  0    dc 0.44
vfof fof  0    dc 0.44 ac 1
vfcf fcf  0    dc 0.44
vfnf fnf  0    dc 0.3
vfrf frf  0    {vdd}
xfrf fif fof fcf 0 fnf frf 0 frf fbnet

* starting guess of the operating point (tools/nodeset.py), the copy's from the product's
.include nodeset.inc
.include nodeset_fixed.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: cascode"
save v(out) v(vin) v(vcm) v(xdut.x1.inn) v(xdut.x1.vnpr) i(vrb) i(vfi)
save v(outf) v(vinf) v(vcmf) v(xfix.x1.inn) v(xfix.x1.vnpr) i(vrbf) i(vfif)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
let fig_out_fix = v(outf)
let fig_inn_fix = v(xfix.x1.inn)
let fig_vcm_fix = v(vcmf)
print fig_out_fix fig_inn_fix fig_vcm_fix
let vin_dc = v(vin)
let vnpr_dc = v(xdut.x1.vnpr)
let vinf_dc = v(vinf)
let vnprf_dc = v(xfix.x1.vnpr)
alter vra dc = $&vin_dc
alter vrb dc = $&inn_dc
alter vfi dc = $&inn_dc
alter vfo dc = $&out_dc
alter vfc dc = $&vcm_dc
alter vfn dc = $&vnpr_dc
alter vraf dc = $&vinf_dc
alter vrbf dc = $&fig_inn_fix
alter vfif dc = $&fig_inn_fix
alter vfof dc = $&fig_out_fix
alter vfcf dc = $&fig_vcm_fix
alter vfnf dc = $&vnprf_dc
ac lin 1 1 1
let fig_a0_db = db(v(out) / (v(vcm) - v(xdut.x1.inn)))
let fig_a0_fix_db = db(v(outf) / (v(vcmf) - v(xfix.x1.inn)))
print fig_a0_db fig_a0_fix_db
ac lin 1 1k 1k
let fig_gain_1k = mag(v(out) / v(vin))
let fig_cin_ff = imag(i(vrb)) / (2 * pi * real(frequency)) * 1e15
let fig_cfb_ff = imag(i(vfi)) / (2 * pi * real(frequency)) * 1e15
let fig_gain_fix_1k = mag(v(outf) / v(vinf))
let fig_cin_fix_ff = imag(i(vrbf)) / (2 * pi * real(frequency)) * 1e15
let fig_cfb_fix_ff = imag(i(vfif)) / (2 * pi * real(frequency)) * 1e15
print fig_gain_1k fig_cin_ff fig_cfb_ff fig_gain_fix_1k fig_cin_fix_ff fig_cfb_fix_ff
.endc
.end

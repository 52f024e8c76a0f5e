* cfamp closedloop: gain at 1 kHz against Cin / Cfb, high-pass corner
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
* vcm a parameter: row f_hp_vcm moves it +-20 mV
.param vcm=0.44
vcm0 vcm0 0    {vcm}
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 ac 1
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
* control inputs low: run; acq 1 for the acquire mode's fast high-pass
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
.param acq=0
vaq  aq0  0    {acq*vdd}
racq aq0  acq  10k noisy=0
* gain input: gsel 1 for gain 50
.param gsel=0
vgn  gn0  0    {gsel*vdd}
rgn  gn0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* reference cin: top plate driven, bottom plate at inn_dc; current i(vrb)
vra  ra   0    dc 0.44 ac 1
vrb  rb   0    dc 0.44
xcr  ra rb cin
* reference fbnet: out driven at out_dc, in at inn_dc; current i(vfi)
vfi  fi   0    dc 0.44
vfo  fo   0    dc 0.44 ac 1
vfc  fc   0    dc 0.44
vfn  fn   0    dc 0.3
vfr  fr   0    {vdd}
* at the same gain setting
vfg  fg   0    {gsel*vdd}
vfb  fgb  0    {vdd-gsel*vdd}
xfr  fi fo fc 0 fn fr fg fgb fbnet

* starting guess of the operating point (tools/nodeset.py), acquire's and gain 50's own
.if (acq > 0.5)
.include nodeset_acq.inc
.elseif (gsel > 0.5)
.include nodeset_g50.inc
.else
.include nodeset.inc
.endif
.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: closedloop"
save v(out) v(vin) v(vcm) v(xdut.x1.inn) v(xdut.x1.vnpr) i(vrb) i(vfi)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
let vin_dc = v(vin)
let vnpr_dc = v(xdut.x1.vnpr)
print out_dc inn_dc vcm_dc vnpr_dc
* the reference instances at the amplifier's bias
alter vra dc = $&vin_dc
alter vrb dc = $&inn_dc
alter vfi dc = $&inn_dc
alter vfo dc = $&out_dc
alter vfc dc = $&vcm_dc
alter vfn dc = $&vnpr_dc
ac lin 1 1k 1k
let fig_gain_1k = mag(v(out) / v(vin))
let fig_cin_ff = imag(i(vrb)) / (2 * pi * real(frequency)) * 1e15
let fig_cfb_ff = imag(i(vfi)) / (2 * pi * real(frequency)) * 1e15
print fig_gain_1k fig_cin_ff fig_cfb_ff
set g1k = $&fig_gain_1k
let g3db = fig_gain_1k / sqrt(2)
set g3 = $&g3db
ac dec 50 1e-4 10meg
let g = mag(v(out) / v(vin))
* gain curve for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata closedloop_gain.txt g
* own name, used by no other line: a failed f_hp leaves the gain error standing
meas ac fig_f_hp_hz when g=$g3 rise=1
* high-pass peaking below 1 kHz
meas ac gpk max g from=1 to=1k
let fig_peak_pct = (gpk / $g1k - 1) * 100
print fig_peak_pct
.endc
.end

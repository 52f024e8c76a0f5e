* cfamp closedloop: gain error at 1 kHz against Cin / Cfb, and the high-pass corner
* The whole amplifier, AC from 1e-4 Hz (R2, R8: below the slowest pseudo-resistor corner) to
* 10 MHz. Gain = |v(out) / v(vin)| at the vin pin. The reference is Cin over Cfb, each the
* transcapacitance Im(Y)/(2 pi f) at 1 kHz of a separate instance of cin and of fbnet biased at
* the amplifier's operating point (R3: fbnet's whole in-out capacitance, pseudo-resistor bridge
* included). Under mismatch these instances draw their own capacitor mismatch, so gain_err_mc is
* pessimistic by about sqrt(2) (R10).
* f_hp: the lowest frequency where the gain rises through its 1 kHz value / sqrt(2).
* Rows: gain_err (<= 2 %), gain_err_mc, f_hp (<= 10 Hz). figures.py computes gain_err_pct, and
* prints the rest without f_hp_hz when that measure alone failed.
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
* vcm as a parameter: row f_hp_vcm moves it by +-20 mV (second review, case 2)
.param vcm=0.44
vcm0 vcm0 0    {vcm}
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
xdut vdd 0 vin vcm iref rst acq out cfamp

* reference cin: bottom plate driven, top plate held at inn_dc; i(vrb) is its current
vra  ra   0    dc 0.44 ac 1
vrb  rb   0    dc 0.44
xcr  ra rb cin
* reference fbnet: out driven at out_dc, in held at inn_dc; i(vfi) is its current
vfi  fi   0    dc 0.44
vfo  fo   0    dc 0.44 ac 1
vfc  fc   0    dc 0.44
vfn  fn   0    dc 0.3
vfr  fr   0    {vdd}
xfr  fi fo fc 0 fn fr fbnet

* starting guess of the operating point: cfamp's own at tt, written by tools/nodeset.py
.include nodeset.inc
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
* measured under its own name and used by no other line: a corner below the sweep fails this
* measure alone and leaves the gain error standing (R8)
meas ac fig_f_hp_hz when g=$g3 rise=1
* peaking of the second-order high-pass (fbnet and the servo) below 1 kHz
meas ac gpk max g from=1 to=1k
let fig_peak_pct = (gpk / $g1k - 1) * 100
print fig_peak_pct
.endc
.end

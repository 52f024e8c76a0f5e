* cfamp loop: phase margin of the gain-100 loop (gain 50 at gsel 1)
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p

* control inputs low: run
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
* gain input: gsel 1 for gain 50
.param gsel=0
vgn  gn0  0    {gsel*vdd}
rgn  gn0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out oa gn gn gp gp cfamp_open

* the probe: double injection at out (Tian / Middlebrook)
vt   out  oa   dc 0 ac 0
it   0    oa   dc 0 ac 0

* starting guess of the operating point (tools/nodeset.py), gain 50's own
.if (gsel > 0.5)
.include nodeset_open_g50.inc
.else
.include nodeset_open.inc
.endif

.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: loop"
save v(out) v(oa) v(vcm) v(xdut.inn) i(vt)
op
let out_dc = v(out)
let inn_dc = v(xdut.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
alter vt acmag = 1
alter it acmag = 0
ac dec 20 10 1g
let tv = -v(oa) / v(out)
set p1 = $curplot
alter vt acmag = 0
alter it acmag = 1
ac dec 20 10 1g
let ti = -(i(vt) + 1) / i(vt)
let tl = ({$p1}.tv * ti - 1) / ({$p1}.tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl) * 180 / pi
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=$&fc
let fig_fc_hz = fc
let fig_ph0_deg = tph[0]
let fig_phc_deg = phc
print fig_fc_hz fig_ph0_deg fig_phc_deg
.endc
.end

* cfamp loop: phase margin of the gain-100 loop, Tian / Middlebrook double injection at out
* cfamp_open brings out the core's output (oa) apart from the rest of the net out (fbnet, servo,
* wire load, 1 pF), which cfamp joins; here the probe vt (0 V DC) joins them. Two AC runs:
*   1: vt = 1 V AC:  Tv = -v(oa) / v(out)
*   2: it = 1 A AC into oa:  i_x = -i(vt) (oa -> out), i_y = i_x - 1 (from the core),
*      Ti = -i_y / i_x
*   T = (Tv Ti - 1) / (Tv + Ti + 2)  (Middlebrook's general feedback theorem; Tian's result),
* exact for the loop through this node with both sides' impedances. The deck prints the
* crossover fc (|T| falls through 1), T's continuous phase at 10 Hz and at fc; figures.py refuses
* a loop whose low-frequency T is not positive (positive feedback) and prints
* pm_deg = 180 + phase(fc), the phase taken from its low-frequency value. Row: pm (>= 60 deg).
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
xdut vdd 0 vin vcm iref rst acq out oa gn gn gp gp cfamp_open

* the probe
vt   out  oa   dc 0 ac 0
it   0    oa   dc 0 ac 0

* starting guess of the operating point: cfamp's own at tt, written by tools/nodeset.py
.include nodeset_open.inc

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

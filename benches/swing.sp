* cfamp swing: least open-loop gain over a 200 mV output swing about the output DC level
* Three operating points: the amplifier's own (out_dc), and the output held at out_dc + 100 mV
* and out_dc - 100 mV by a bench current into inn (outside the IP) through rsv = 10 G from the
* bench source vsv, which the pseudo-resistor and the IP's servo carry to out. rsv is 1e30 ohm
* (absent) for the amplifier's own level. Its 100 pS also gives inn a DC conductance: above vcm
* the IP's servo shuts off, inn is left with fA-level devices, and a plain current source there
* made ngspice fall back to a transient operating point. vsv comes from 12 steps of the Illinois
* method (regula falsi that halves the kept end) from inn_dc and inn_dc -+ 100 mV (10 pA), a
* count with no tolerance, each step echoed: above vcm out(vsv) turns nearly vertical where the
* pseudo-resistor's current saturates, and plain secant steps bounced across it. At each point
* A = out / (inp - inn) at 1 Hz, the ratio of the output to the OTA's own input difference: the
* open-loop gain, whatever else drives or loads inn. Row: swing (>= 60 dB, at ss_cold).
* figures.py prints a_min_db, the least of the three, and refuses a run whose held level
* missed its target by more than 5 mV.
.include ../ip/cfamp.spice

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    dc 0.44 ac 1
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
xdut vdd 0 vin vcm iref out cfamp
* bench current into inn (none for the amplifier's own level)
vsv  sv   0    0.44
rsv  sv   xdut.x1.inn 1e30 noisy=0

* starting guess of the operating point: cfamp's own at tt, written by tools/nodeset.py
.include nodeset.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
echo "cfamp bench: swing"
save v(out) v(vcm) v(xdut.x1.inn)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
set vdc = $&out_dc
set vinn = $&inn_dc
ac lin 1 1 1
let fig_a_mid_db = db(v(out) / (v(vcm) - v(xdut.x1.inn)))
print fig_a_mid_db
alter rsv = 10g
* out_dc + 100 mV: current out of inn
let tg = $vdc + 0.1
set tgt = $&tg
let fa0 = $vdc - $tgt
set a = $vinn
set fa = $&fa0
let vb0 = $vinn - 0.1
set b = $&vb0
alter vsv dc = $b
op
let fb0 = v(out) - $tgt
set fb = $&fb0
echo "swing step: vsv $b out - target $fb"
repeat 12
  let c = $b - $fb * ($b - $a) / ($fb - $fa)
  set c = $&c
  alter vsv dc = $c
  op
  let fc = v(out) - $tgt
  echo "swing step: vsv $c out - target $&fc"
  let prod = fc * $fb
  if prod < 0
    set a = $b
    set fa = $fb
  else
    let fh = $fa / 2
    set fa = $&fh
  end
  set b = $c
  set fb = $&fc
end
ac lin 1 1 1
let fig_a_hi_db = db(v(out) / (v(vcm) - v(xdut.x1.inn)))
let fig_out_hi = $fb + $tgt
let vsv_hi = $b
print fig_out_hi vsv_hi fig_a_hi_db
* out_dc - 100 mV: current into inn
let tg = $vdc - 0.1
set tgt = $&tg
let fa0 = $vdc - $tgt
set a = $vinn
set fa = $&fa0
let vb0 = $vinn + 0.1
set b = $&vb0
alter vsv dc = $b
op
let fb0 = v(out) - $tgt
set fb = $&fb0
echo "swing step: vsv $b out - target $fb"
repeat 12
  let c = $b - $fb * ($b - $a) / ($fb - $fa)
  set c = $&c
  alter vsv dc = $c
  op
  let fc = v(out) - $tgt
  echo "swing step: vsv $c out - target $&fc"
  let prod = fc * $fb
  if prod < 0
    set a = $b
    set fa = $fb
  else
    let fh = $fa / 2
    set fa = $&fh
  end
  set b = $c
  set fb = $&fc
end
ac lin 1 1 1
let fig_a_lo_db = db(v(out) / (v(vcm) - v(xdut.x1.inn)))
let fig_out_lo = $fb + $tgt
let vsv_lo = $b
print fig_out_lo vsv_lo fig_a_lo_db
.endc
.end

* model: whole amplifier, inn and out held at vcm: the amplifier deck's starting guess
.include kit.inc

vdd  vdd  0    {vdd}
vcm0 vcm0 0    0.44
rcm  vcm0 vcm  1k noisy=0
vin0 vin0 0    0.44
rin  vin0 vin  10k noisy=0
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
cl   out  0    1p
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
rgs  ct0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp
vhi  xdut.x1.inn 0 0.44
vho  out  0    0.44

* the benches' starting guess
.include start.inc
.options method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1
echo "model deck: hold"
op
wrnodev hold.ic
.endc
.end

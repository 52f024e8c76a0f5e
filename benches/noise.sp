* cfamp noise: output noise 10 Hz-10 MHz over the mid-band gain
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
* control inputs low: run
vct  ct0  0    0
rrst ct0  rst  10k noisy=0
racq ct0  acq  10k noisy=0
rgn  ct0  gain 10k noisy=0
xdut vdd 0 vin vcm iref rst acq gain out cfamp

* starting guess of the operating point (tools/nodeset.py)
.include nodeset.inc
* sparse: KLU breaks .noise
.options method=gear reltol=1e-4 abstol=1e-15 sparse

.control
echo "cfamp bench: noise"
save v(out) v(vin) v(vcm) v(xdut.x1.inn)
op
let out_dc = v(out)
let inn_dc = v(xdut.x1.inn)
let vcm_dc = v(vcm)
print out_dc inn_dc vcm_dc
ac lin 1 1k 1k
let fig_gain_mid = mag(v(out) / v(vin))
print fig_gain_mid
* .noise saves nothing under a save list
save all
noise v(out) vin0 dec 20 10 10meg
let fig_vn_out_uv = onoise_total * 1e6
print fig_vn_out_uv
* spectra for the datasheet, in the run folder
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
* again with a summary point count past the sweep's: each device's integrated noise (the
* spectrum plot then holds one point), printed for the post script's shares
noise v(out) vin0 dec 20 10 10meg 1000
print all > noise_parts.txt
.endc
.end

* model: core and bias, open-loop gain with its load, input noise and capacitance
.include kit.inc
.include op.inc

vdd  vdd  0    {vdd}
vrf  nref 0    {vdd}
iref nref iref 2u
rref nref iref 100meg noisy=0
* inb (pbias's sink) to vdd
xb   vdd 0 iref vbp vcp vbn vcn vrn vrp vdd bias
vinp inp  0    dc {vcm_dc} ac 1
* DC loop through an inductor: a resistor here loads out (1 Gohm costs ~2 dB of A0)
* vdl puts out at the amplifier's out_dc while inn sits at its inn_dc
ldc  out  ld   1e12
vdl  ld   innx dc {out_dc - inn_dc}
cdc  innx nd   1
vdn  nd   0    dc 0 ac 0
* current into inn: none by dc (thick-oxide pair); the input capacitance by ac
vig  innx inn  0
* load: bench, wire, and what fbnet hangs on out
cl   out  0    {c_load}
* out held (input capacitance) or driven (feedthrough) through 1 F there (altered)
cho  out  no   1e-24
vno  no   0    dc 0 ac 0
xdut vdd 0 inp inn out vbp vcp vbn vcn vrn vrp gn gn gp gp core
* one bias PMOS unit on vbp, drain near the tail's level: a device of the bench, since the drawn
* bias has its devices renumbered
xpu  du   vbp  vdd  vdd  sg13_lv_pmos w=8.8u l=1u
vdu  du   0    dc 0.85

.nodeset v(inn)={inn_dc} v(out)={out_dc}
* sparse: KLU breaks .noise
.options method=gear reltol=1e-4 abstol=1e-15 sparse

.control
set num_threads=1
echo "model deck: core"
op
let out_core = v(out)
let i_inn = i(vig)
* tail: 16 of ota's 17 units go to the pair, one to its well divider
let i_unit = i(vdu)
print out_core i_inn i_unit
ac dec 20 1 100meg
let a = v(out) / (v(inp) - v(inn))
let a_re = real(a)
let a_im = imag(a)
set wr_singlescale
set wr_vecnames
wrdata a_f.dat a_re a_im
noise v(out) vinp dec 20 10 10meg
setplot noise1
wrdata vn_f.dat inoise_spectrum
* input capacitance: inn driven, inp and out at AC ground
alter @vinp[acmag] = 0
alter @vdn[acmag] = 1
alter cho = 1
ac lin 1 1k 1k
let c_core_in_ff = imag(i(vig) / v(inn)) / (2 * pi * real(frequency)) * 1e15
let out_ac = mag(v(out) / v(inn))
print c_core_in_ff out_ac
* feedthrough from out into the held inn: the pair's Cgd on the boosted xn, in parallel with Cfb
alter @vdn[acmag] = 0
alter @vno[acmag] = 1
ac lin 1 1k 1k
let c_oi_ff = -imag(i(vig) / v(out)) / (2 * pi * real(frequency)) * 1e15
let inn_ac = mag(v(inn) / v(out))
print c_oi_ff inn_ac
.endc
.end

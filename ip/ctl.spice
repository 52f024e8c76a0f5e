* ctl: reset, acquire and gain inputs, held low when left open; power-on reset; supervisor on out
.subckt ctl vdd vss vnpr inb out vcm reset acquire gain rstb acqb g gb
* pull-downs, ~2.3 uA from a pin driven high
XPR  reset   vdd vss vss sg13_lv_nmos w=0.15u l=10u
XPA  acquire vdd vss vss sg13_lv_nmos w=0.15u l=10u
XPG  gain    vdd vss vss sg13_lv_nmos w=0.15u l=10u
* power-on reset: cp holds vp at vdd through the ramp; two fbnet sink units on pbias's vnpr
* discharge it once iref and pbias are up: 0.6 nA while reset boosts vnpr, ~2 ms. The reset must
* outlast the core's settling: inn's error at release comes back at out times Ctot/Cfb (~125)
XCP  vdd  vp      cap_cmim w=36.5u l=36.5u
XQN  vp   vnpr    vss vss sg13_hv_nmos w=0.6u l=10u ng=2
* two inverters, long first stage against the slow ramp's crowbar current: por high while vp is high
XQ1  pa   vp      vdd vdd sg13_lv_pmos w=0.3u l=2u
XQ2  pa   vp      vss vss sg13_lv_nmos w=0.15u l=2u
XQ3  por  pa      vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQ4  por  pa      vss vss sg13_lv_nmos w=0.15u l=0.13u
* snap: pa pulls vp down once it starts to rise; without it vp stalled at the trip point, since
* the release itself drops vnpr's reset boost and with it vp's discharge
XQF  vp   pa      vss vss sg13_lv_nmos w=0.15u l=1u

* supervisor windows: vcm scaled by 22 equal rhigh units, tap tm held at vcm by a buffer; the
* inner window 5 units (157 mV) either side, the outer 8 (251 mV): a ratio, at every corner
XS1  vss  s1  vss rhigh w=0.5u l=80u
XS2  s1   s2  vss rhigh w=0.5u l=80u
XS3  s2   s3  vss rhigh w=0.5u l=80u
XS4  s3   s4  vss rhigh w=0.5u l=80u
XS5  s4   s5  vss rhigh w=0.5u l=80u
XS6  s5   tlo vss rhigh w=0.5u l=80u
XS7  tlo  s7  vss rhigh w=0.5u l=80u
XS8  s7   s8  vss rhigh w=0.5u l=80u
XS9  s8   tli vss rhigh w=0.5u l=80u
XS10 tli  s10 vss rhigh w=0.5u l=80u
XS11 s10  s11 vss rhigh w=0.5u l=80u
XS12 s11  s12 vss rhigh w=0.5u l=80u
XS13 s12  s13 vss rhigh w=0.5u l=80u
XS14 s13  tm  vss rhigh w=0.5u l=80u
XS15 tm   s15 vss rhigh w=0.5u l=80u
XS16 s15  s16 vss rhigh w=0.5u l=80u
XS17 s16  s17 vss rhigh w=0.5u l=80u
XS18 s17  s18 vss rhigh w=0.5u l=80u
XS19 s18  thi vss rhigh w=0.5u l=80u
XS20 thi  s20 vss rhigh w=0.5u l=80u
XS21 s20  s21 vss rhigh w=0.5u l=80u
XS22 s21  tho vss rhigh w=0.5u l=80u
* n bias line: four pbias units, 8 nA
XNB  nbn  inb     vdd vdd sg13_hv_pmos w=1.2u l=10u ng=4
XNN  nbn  nbn     vss vss sg13_lv_nmos w=1u l=20u ng=2
* string buffer: 8 nA nmos pair, the only gate on vcm; pass pmos ~120 nA; miller
XO1  bd   tm      bt  vss sg13_lv_nmos w=8u l=2u
XO2  bg   vcm     bt  vss sg13_lv_nmos w=8u l=2u
XO3  bd   bd      vdd vdd sg13_lv_pmos w=1u l=4u
XO4  bg   bd      vdd vdd sg13_lv_pmos w=1u l=4u
XO5  bt   nbn     vss vss sg13_lv_nmos w=1u l=20u ng=2
XMP  tho  bg      vdd vdd sg13_lv_pmos w=2u l=2u
XCC  tho  bg      cap_cmim w=14u l=14u
* upper comparators: nmos pairs, 8 nA tails, weak inversion; ok high while out is below the tap.
* The second stage's pmos copies the mirror diode at half the tail, so it trips at the pair's
* balance; a plain mirror output against a half-tail source read 13 mV early at ff_hot (DIBL)
XHI1 hid  out     hit vss sg13_lv_nmos w=2u l=2u
XHI2 hic  thi     hit vss sg13_lv_nmos w=2u l=2u
XHI3 hid  hid     vdd vdd sg13_lv_pmos w=1u l=4u
XHI4 hic  hid     vdd vdd sg13_lv_pmos w=1u l=4u
XHI5 hit  nbn     vss vss sg13_lv_nmos w=1u l=20u ng=2
XHI6 okhi hic     vdd vdd sg13_lv_pmos w=1u l=4u
XHI7 okhi nbn     vss vss sg13_lv_nmos w=0.5u l=20u
XHO1 hod  out     hot vss sg13_lv_nmos w=2u l=2u
XHO2 hoc  tho     hot vss sg13_lv_nmos w=2u l=2u
XHO3 hod  hod     vdd vdd sg13_lv_pmos w=1u l=4u
XHO4 hoc  hod     vdd vdd sg13_lv_pmos w=1u l=4u
XHO5 hot  nbn     vss vss sg13_lv_nmos w=1u l=20u ng=2
XHO6 okho hoc     vdd vdd sg13_lv_pmos w=1u l=4u
XHO7 okho nbn     vss vss sg13_lv_nmos w=0.5u l=20u
* lower comparators: pmos pairs in their own well; ok high while out is above the tap
* mirror 0.3u/30u: Vgs above 4 UT at ff_hot
XLI1 lic  out     lit lit sg13_lv_pmos w=2u l=2u
XLI2 lid  tli     lit lit sg13_lv_pmos w=2u l=2u
XLI3 lid  lid     vss vss sg13_lv_nmos w=0.3u l=30u
XLI4 lic  lid     vss vss sg13_lv_nmos w=0.3u l=30u
XLI5 lit  inb     vdd vdd sg13_hv_pmos w=1.2u l=10u ng=4
XLI6 okli lic     vss vss sg13_lv_nmos w=0.3u l=30u
XLI7 okli inb     vdd vdd sg13_hv_pmos w=0.6u l=10u ng=2
XLO1 loc  out     lot lot sg13_lv_pmos w=2u l=2u
XLO2 lod  tlo     lot lot sg13_lv_pmos w=2u l=2u
XLO3 lod  lod     vss vss sg13_lv_nmos w=0.3u l=30u
XLO4 loc  lod     vss vss sg13_lv_nmos w=0.3u l=30u
XLO5 lot  inb     vdd vdd sg13_hv_pmos w=1.2u l=10u ng=4
XLO6 oklo loc     vss vss sg13_lv_nmos w=0.3u l=30u
XLO7 oklo inb     vdd vdd sg13_hv_pmos w=0.6u l=10u ng=2
* acquire timer: 200 pA charges na while out is beyond the inner window, ~1.5 ms to the
* inverter; thick oxide on every pA node
XT1C na   inb     vdd vdd sg13_hv_pmos w=0.3u l=100u
XT1A na   okhi    nax vss sg13_hv_nmos w=0.3u l=2u
XT1B nax  okli    vss vss sg13_hv_nmos w=0.3u l=2u
XT1K vss  na      cap_cmim w=18u l=18u
XT1P nai  na      vdd vdd sg13_hv_pmos w=0.3u l=2u
XT1N nai  na      vss vss sg13_hv_nmos w=0.3u l=2u
* reset timer: beyond the outer window, ~1 ms
XT2C nr   inb     vdd vdd sg13_hv_pmos w=0.3u l=100u
XT2A nr   okho    nrx vss sg13_hv_nmos w=0.3u l=2u
XT2B nrx  oklo    vss vss sg13_hv_nmos w=0.3u l=2u
XT2K vss  nr      cap_cmim w=14u l=14u
XT2P nri  nr      vdd vdd sg13_hv_pmos w=0.3u l=2u
XT2N nri  nr      vss vss sg13_hv_nmos w=0.3u l=2u
XT2I dr   nri     vdd vdd sg13_lv_pmos w=0.3u l=10u
XT2J dr   nri     vss vss sg13_lv_nmos w=0.15u l=10u
* reset hold: hr held low while the reset timer is out, then charged at 200 pA; srst until it
* reaches the inverter, ~3 ms after out is back (the core settles in reset)
XHC  hr   inb     vdd vdd sg13_hv_pmos w=0.3u l=100u
XHD  hr   dr      vss vss sg13_hv_nmos w=0.3u l=4u
XHK  vss  hr      cap_cmim w=26u l=26u
XHP  hri  hr      vdd vdd sg13_hv_pmos w=0.3u l=2u
XHN  hri  hr      vss vss sg13_hv_nmos w=0.3u l=2u
XHI  srstb hri    vdd vdd sg13_lv_pmos w=0.3u l=10u
XHJ  srstb hri    vss vss sg13_lv_nmos w=0.15u l=10u
XHL  srst srstb   vdd vdd sg13_lv_pmos w=0.3u l=10u
XHM  srst srstb   vss vss sg13_lv_nmos w=0.15u l=10u
* acquire hold: sa set by the acquire timer or the reset, then discharged at ~15 pA, ~45 ms
* after out is back. Its own pA line: a vnpr unit drops 11x as acquire ends and stalls the
* release mid-rail, and a latch there stopped ngspice (timestep too small); every gate in the
* supervisor is long for that reason
XNS0 vns  inb     vdd vdd sg13_hv_pmos w=0.3u l=10u
XNS1 vns  vns     vss vss sg13_hv_nmos w=19.2u l=10u ng=64
XAP1 sa   nai     vdd vdd sg13_hv_pmos w=0.3u l=4u
XAP2 sa   srstb   vdd vdd sg13_hv_pmos w=0.3u l=4u
XAS  sa   vns     vss vss sg13_hv_nmos w=0.3u l=20u
XAK  vss  sa      cap_cmim w=26u l=26u
XAI  sai  sa      vdd vdd sg13_hv_pmos w=0.3u l=2u
XAJ  sai  sa      vss vss sg13_hv_nmos w=0.3u l=2u
XAL  sacq sai     vdd vdd sg13_lv_pmos w=0.3u l=10u
XAM  sacq sai     vss vss sg13_lv_nmos w=0.15u l=10u

* rstb = not (reset or por or srst)
XR1  rn   reset   vdd vdd sg13_lv_pmos w=0.9u l=1u
XR2  rn2  por     rn  vdd sg13_lv_pmos w=0.9u l=1u
XR5  rstb srst    rn2 vdd sg13_lv_pmos w=0.9u l=1u
XR3  rstb reset   vss vss sg13_lv_nmos w=0.15u l=1u
XR4  rstb por     vss vss sg13_lv_nmos w=0.15u l=1u
XR6  rstb srst    vss vss sg13_lv_nmos w=0.15u l=1u
* acqb = not (acquire or sacq)
XA1  an   acquire vdd vdd sg13_lv_pmos w=0.6u l=1u
XA3  acqb sacq    an  vdd sg13_lv_pmos w=0.6u l=1u
XA2  acqb acquire vss vss sg13_lv_nmos w=0.15u l=1u
XA4  acqb sacq    vss vss sg13_lv_nmos w=0.15u l=1u
XG1  gb   gain    vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG2  gb   gain    vss vss sg13_lv_nmos w=0.15u l=0.13u
* g from gb: both switch gates inverter-driven
XG3  g    gb      vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG4  g    gb      vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ctl

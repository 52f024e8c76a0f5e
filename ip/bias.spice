* bias: wide-swing cascode bias from iref (2 uA in)
.subckt bias vdd vss iref vbp vcp vbn vcn vrn vrp inb
* reference diode, 2 NMOS units: gm/ID ~12
XMR  iref iref vss  vss  sg13_lv_nmos w=4.6u l=8u ng=2
* vbp: bias PMOS unit as diode, 8.8u/1u: gm/ID ~21, low Vdsat for the tail at ss_cold
XMN1 vbp  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMP1 vbp  vbp  vdd  vdd  sg13_lv_pmos w=8.8u l=1u
* vbn, vrn: replica of sink and NMOS cascode (vrn ~ xn)
* replica cascode in weak inversion: its margin closes hot, triode at ff_hot (replica only)
XMP2 vbn  vbp  vdd  vdd  sg13_lv_pmos w=8.8u l=1u
XMRC vbn  vcn  vrn  vss  sg13_lv_nmos w=6u l=2u
XMRS vrn  vbn  vss  vss  sg13_lv_nmos w=1.1u l=8u
* vcn: strong-inversion diode, gm/ID ~6.6; its W sets vrn
XMP3 vcn  vbp  vdd  vdd  sg13_lv_pmos w=8.8u l=1u
XMCN vcn  vcn  vss  vss  sg13_lv_nmos w=0.55u l=8u
* vcp: strong-inversion diode, gm/ID ~7
XMN2 vcp  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMCP vcp  vcp  vdd  vdd  sg13_lv_pmos w=1.2u l=4u
* vrp: quarter-size replica of top mirror and PMOS cascode (vrp ~ xp)
XMN3 vpd  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMPT vrp  vpd  vdd  vdd  sg13_lv_pmos w=2u l=2u
XMPC vpd  vcp  vrp  vrp  sg13_lv_pmos w=12u l=1u
* inb: 200 nA for pbias, five units in series (one narrow device drifts with the corners)
XMN4 inb  iref n4a  vss  sg13_lv_nmos w=2.3u l=8u
XMN5 n4a  iref n4b  vss  sg13_lv_nmos w=2.3u l=8u
XMN6 n4b  iref n4c  vss  sg13_lv_nmos w=2.3u l=8u
XMN7 n4c  iref n4d  vss  sg13_lv_nmos w=2.3u l=8u
XMN8 n4d  iref vss  vss  sg13_lv_nmos w=2.3u l=8u
.ends bias

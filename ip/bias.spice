* bias: wide-swing cascode bias from iref (2 uA in)
.subckt bias vdd vss iref vbp vcp vbn vcn vrn vrp inb
* reference diode, 2 NMOS units: gm/ID ~12
XMR  iref iref vss  vss  sg13_lv_nmos w=4.6u l=8u ng=2
* vbp: bias PMOS unit as diode, 8.8u/1u: gm/ID ~21, low Vdsat for the tail at ss_cold
* five units at 5 uA: the tail copies vbp's flicker 20 times, and the d9 mirror no longer
* cancels it above a few kHz
XMN1 vbp  iref vss  vss  sg13_lv_nmos w=10.5u l=8u ng=5
XMP1 vbp  vbp  vdd  vdd  sg13_lv_pmos w=44u l=1u ng=5
* vbn, vrn: replica of sink and NMOS cascode (vrn ~ xn); sink unit 3.72u/8u at 1 uA
* the sinks' Vgs (~0.3 V) is under their Vdsat and the cascode's added: the replica cascode
* runs in triode, which leaves vrn, and so xn, at the sink's Vds; its drain sets vbn as before
XMP2 vbn  vbp  vdd  vdd  sg13_lv_pmos w=8.8u l=1u
XMRC vbn  vcn  vrn  vss  sg13_lv_nmos w=9.6u l=2u
XMRS vrn  vbn  vss  vss  sg13_lv_nmos w=3.72u l=8u
* vcn: strong-inversion diode, gm/ID ~9; its W sets vrn (xn ~ 0.2 V: the bottom headroom line)
XMP3 vcn  vbp  vdd  vdd  sg13_lv_pmos w=8.8u l=1u
XMCN vcn  vcn  vss  vss  sg13_lv_nmos w=1.1u l=8u
* vcp: strong-inversion diode, gm/ID ~6; its W sets vrp between M8's and M10's margins
XMN2 vcp  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMCP vcp  vcp  vdd  vdd  sg13_lv_pmos w=0.9u l=4u
* vrp: replica of top mirror and PMOS cascode at 1 uA against 2.5 (vrp ~ xp)
XMN3 vpd  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMPT vrp  vpd  vdd  vdd  sg13_lv_pmos w=3.2u l=4u
XMPC vpd  vcp  vrp  vrp  sg13_lv_pmos w=19.2u l=1u
* inb: 200 nA for pbias, five units in series (one narrow device drifts with the corners)
XMN4 inb  iref n4a  vss  sg13_lv_nmos w=2.3u l=8u
XMN5 n4a  iref n4b  vss  sg13_lv_nmos w=2.3u l=8u
XMN6 n4b  iref n4c  vss  sg13_lv_nmos w=2.3u l=8u
XMN7 n4c  iref n4d  vss  sg13_lv_nmos w=2.3u l=8u
XMN8 n4d  iref vss  vss  sg13_lv_nmos w=2.3u l=8u
.ends bias

* bias: wide-swing cascode bias from iref (2 uA into the pin, NMOS diode to vss).
* Every device is saturated (no triode level shifters): vcn and vcp are single diodes in strong
* inversion whose Vgs equals the cascode's Vgs plus the replica node voltage.
.subckt bias vdd vss iref vbp vcp vbn vcn vrn vrp inb
* reference diode: 2 NMOS units (unit 2.3u/8u at 1 uA, gm/ID ~12)
XMR  iref iref vss  vss  sg13_lv_nmos w=4.6u l=8u ng=2
* vbp: PMOS diode, the PMOS unit (4.4u/1u at 1 uA, gm/ID ~19, Vdsat ~125 mV);
* OTA tail = 16 units, boost_n tail = 1
XMN1 vbp  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMP1 vbp  vbp  vdd  vdd  sg13_lv_pmos w=4.4u l=1u
* vbn, vrn: replica of the OTA's sink + cascode at the same current densities (1 sink unit
* 1.1u/8u at 1 uA; cascode 6u/2u at 1 uA, about M5's 24u/2u at 4.9 uA); vbn on the cascode drain
* (wide swing), vrn = its source = replica of xn (0.25 V at tt).  XMRC's Vds = vbn - vrn
* ~0.165 V against Vdsat 0.117 V (weak inversion, gm/ID ~24); the window
* closes hot (9 mV of margin at ss_hot, triode at ff_hot: replica only, vbn moves < 5 mV)
XMP2 vbn  vbp  vdd  vdd  sg13_lv_pmos w=4.4u l=1u
XMRC vbn  vcn  vrn  vss  sg13_lv_nmos w=6u l=2u
XMRS vrn  vbn  vss  vss  sg13_lv_nmos w=1.1u l=8u
* vcn: NMOS diode in strong inversion (gm/ID ~6.6), Vgs = Vgs,rc + vrn ~0.50 V; its W sets vrn
XMP3 vcn  vbp  vdd  vdd  sg13_lv_pmos w=4.4u l=1u
XMCN vcn  vcn  vss  vss  sg13_lv_nmos w=0.55u l=8u
* vcp: PMOS diode in strong inversion (gm/ID ~7), Vsg = Vsg,pc + (vdd - vrp) ~0.60 V
XMN2 vcp  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMCP vcp  vcp  vdd  vdd  sg13_lv_pmos w=1.2u l=4u
* vrp: replica of the OTA's top mirror + PMOS cascode at the same densities (8u/2u and 48u/1u at
* 4 uA -> 2u/2u and 12u/1u at 1 uA); top gate on the cascode drain as in the OTA
XMN3 vpd  iref vss  vss  sg13_lv_nmos w=2.1u l=8u
XMPT vrp  vpd  vdd  vdd  sg13_lv_pmos w=2u l=2u
XMPC vpd  vcp  vrp  vrp  sg13_lv_pmos w=12u l=1u
* inb: 200 nA for pbias, five diode units in series (a narrow device here spread 2.8x)
XMN4 inb  iref n4a  vss  sg13_lv_nmos w=2.3u l=8u
XMN5 n4a  iref n4b  vss  sg13_lv_nmos w=2.3u l=8u
XMN6 n4b  iref n4c  vss  sg13_lv_nmos w=2.3u l=8u
XMN7 n4c  iref n4d  vss  sg13_lv_nmos w=2.3u l=8u
XMN8 n4d  iref vss  vss  sg13_lv_nmos w=2.3u l=8u
.ends bias

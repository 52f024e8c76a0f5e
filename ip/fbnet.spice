* fbnet: feedback network of cfamp - Cfb and a balanced, current-set pseudo-resistor.
*
* Ports: in   = inn (virtual ground held at vcm by the OTA); Cfb's top plate (PLUS) here
*        out  = amplifier output (DC at vcm, +-100 mV at 1 kHz); Cfb's bottom plate
*        vcm  = 0.44 V reference (driven): draws the left replica's I_rep, ~1.8 pA at tt
*        vss; vnpr = gate of the replica sinks (pbias)
*
* Pseudo-resistor: ML (in -> mid, well vcm, gate gl) and MR (mid -> out, well out, gate gr),
* thick-oxide PMOS.  gl = vcm - Vsg_rep and gr = out - Vsg_rep come from two replica diodes
* whose sources and wells sit at vcm and out and which carry I_rep from sinks on vnpr: the
* gates follow vcm and out, so the pair is odd-symmetric in out - vcm and a +-100 mV output
* swing is not rectified into a DC shift (a fixed-gate device is; second review, case 1), and
* the replica references are vcm and out themselves (case 2).
*   small-signal R = 2 UT / I_set (two devices in series, each I_set/UT at Vds = 0)
*   I_set = I_rep * (W/L)_dev / (W/L)_rep ~ 1.8 pA * (0.3/13.4) / (33/10) ~ 12 fA at tt; the
*   measured f_hp is 4.0 Hz at tt (closedloop, schematic): I_set/(4 pi UT Cfb) with the devices'
*   own n and DIBL
* Why thick oxide (sg13_hv_pmos): the thin-oxide lv PMOS leaks through its gate overlaps,
* ~10 fA per 0.15 um of width at Vsg = 0.1 V (tt), 60 fA at ff_hot, as much as the whole I_set,
* so its inner nodes float and the operating point does not converge; the hv PMOS shows none.
* Known limit (first cut, sized at tt): the hv PMOS passes ~8 pA at Vsg = 0 at ff_hot and needs
* Vsg ~0.4 V for pA at ss_cold, more than the replica diode's range; f_hp at those corners is
* open work.
* No well sits on in or mid: the wells are at vcm and out, ~0 V from their p+ at DC, so the
* pseudo-resistor adds no junction leakage to inn (second review, case 4).
* Rows served: f_hp <= 10 Hz (target 2-7 Hz), output DC level, noise.

.subckt fbnet in out vcm vss vnpr
* Cfb: one 20 fF unit, the same w/l as each of the 100 units of cin (gain = -100)
XCFB in out cap_cmim w=3.6u l=3.6u
* pseudo-resistor devices, W/L 1/45 (deep weak inversion at ~12 fA)
XML mid gl  in  vcm sg13_hv_pmos w=0.3u l=13.4u
XMR mid gr  out out sg13_hv_pmos w=0.3u l=13.4u
* replica diodes, W/L 3.3 at I_rep ~1.8 pA (Vsg 0.19 V at tt)
XRL gl  gl  vcm vcm sg13_hv_pmos w=33u l=10u
XRR gr  gr  out out sg13_hv_pmos w=33u l=10u
* replica sinks: thick-oxide NMOS (the lv NMOS passes 1.5 nA a unit at Vgs = 0 at ff_hot),
* W/L 1/6 of pbias's diode: ~1.8 pA at tt (pbias's mirror gives ~25 pA into its diode)
XSL gl  vnpr vss vss sg13_hv_nmos w=0.3u l=10u
XSR gr  vnpr vss vss sg13_hv_nmos w=0.3u l=10u
.ends fbnet

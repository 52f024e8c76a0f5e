* servo: cancels the DC current into inn (the input PMOS's gate tunnelling, junction leakage).
* Ports: vdd vss out vcm inn vpsv (= pbias's inb, the tail's gate).
*
* No input-pair size brings the current into inn down to what the pseudo-resistor can carry at
* |out - vcm| <= 30 mV (about 19 fA at f_hp = 5 Hz; the input pair's gate alone passes pA).  The
* servo compares out with vcm and sinks from inn what leaks in:
*   MS1/MS2: PMOS pair, gates on out and vcm, MS2 4x MS1, so at out = vcm only 1/5 of the tail
*            flows in MS1: the sink can rise 5x above its balance value (leakier corners), and
*            falls exponentially for out above vcm (Ic ~ exp(-(out - vcm)/(n UT))).
*   MD1:     NMOS diode of MS1's current (I1 ~15 pA at out = vcm); MC mirrors it at 1/2 into
*            inn (~7 pA; at tt the pair's gate passes 4.2 pA, so out settles ~20 mV above vcm).
*            Both thick oxide: an lv NMOS passes nA at Vgs = 0 at ff_hot, and MC's gate would
*            tunnel from inn into the low-pass node.
*   RX, CX:  low-pass between the diode and MC's gate.  The servo adds a conductance K ~ I/(n UT)
*            across Cfb at DC only: its corner must sit far below f_hp, or the high-pass peaks.
*            Q <= 0.7 needs tau >= 2 K Cfb / G^2 (G = fbnet's conductance): ~15 s for 4.2 pA at tt;
*            RX ~9e12 ohm (2 thick-oxide units at Vsg = 0) x CX 4.8 pF gives ~40 s at tt.
* Rows served: every row through the output DC level; noise (MC's shot noise adds to the leakage's).
.subckt servo vdd vss out vcm inn vpsv
* tail: three 0.15u/10u units in series on pbias's 200 nA diode (W/L 13.5): ~75 pA
XMT1 t1   vpsv vdd  vdd  sg13_lv_pmos w=0.15u l=10u
XMT2 t2   vpsv t1   vdd  sg13_lv_pmos w=0.15u l=10u
XMT3 t    vpsv t2   vdd  sg13_lv_pmos w=0.15u l=10u
* pair in weak inversion (gm/ID ~25); wells on the tail node
XMS1 d1   out  t    t    sg13_lv_pmos w=0.5u l=1u
XMS2 vss  vcm  t    t    sg13_lv_pmos w=2u l=1u
* diode at ~15 pA, thick oxide, W/L 0.15 (deep weak inversion, Vgs ~0.3 V)
XMD1 d1   d1   vss  vss  sg13_hv_nmos w=1.5u l=10u
* low-pass: two back-to-back thick-oxide PMOS (gate and well on each device's outer node, Vsg = 0:
* ~6 fA a device at tt, R ~4e12 ohm each; thin-oxide devices here tunnel through their gate
* overlaps and leave the middle node floating) into CX: tau ~9e12 x 4.8 pF ~ 40 s at tt.
* A larger R would leave vg resolved only to abstol / G (ngspice stops at 1e-15 A); at the cold
* corners this R grows ~100x and the operating point is not found (open).
XRX1 r1   d1   d1   d1   sg13_hv_pmos w=0.3u l=2u
XRX2 r1   vg   vg   vg   sg13_hv_pmos w=0.3u l=2u
XCX1 vg   vss  cap_cmim w=40u l=40u
XCX2 vg   vss  cap_cmim w=40u l=40u
* sink: W/L 1/2 of MD1's: ~7 pA at out = vcm (the pair gate passes 4.2 pA at tt, 12.7 at ff_hot);
* its drain junction on inn leaks into the sink too
XMC  inn  vg   vss  vss  sg13_hv_nmos w=0.75u l=10u
.ends servo

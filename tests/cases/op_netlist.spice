* written by the project as a test input for tools/opreport.py: a two-level netlist with one
* NMOS and one PMOS below the top, a capacitor (skipped) and a continuation line
.subckt core d g s
XM1 d g 0 0 sg13_lv_nmos w=1u
+ l=0.5u
XM2 d g s s sg13_lv_pmos w=1u l=0.5u
XC1 d 0 cap_cmim w=5u l=5u
.ends core
.subckt cfamp a b c
x1 a b c core
.ends cfamp

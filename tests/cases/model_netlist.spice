* cells as an extraction writes them: Cfb's MIM renumbered
.subckt fbnet in out vcm vss vnpr rstb
X3 vcm mid cap_cmim l=1.15u w=1.15u
X5 in out cap_cmim l=3.565u w=3.565u
X12 out mid cap_cmim l=1.15u w=1.15u
Cw15 in out 2.3501e-16
.ends fbnet
.subckt cin a b
XC000 a b cap_cmim w=3.6u l=3.6u
XC001 a b cap_cmim w=3.6u l=3.6u
.ends cin

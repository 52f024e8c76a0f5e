* cells as an extraction writes them: Cfb's MIM renumbered, plus terminal on out
.subckt fbnet in out vcm vss vnpr rstb g gb
X3 vcm mid cap_cmim l=1.15u w=1.15u
X5 out in cap_cmim l=3.56u w=3.56u
X7 s in cap_cmim l=3.58u w=3.58u
X12 out mid cap_cmim l=1.15u w=1.15u
Cw15 in out 2.3501e-16
.ends fbnet
.subckt cin a b
XC000 a b cap_cmim w=3.6u l=3.6u
XC001 a b cap_cmim w=3.6u l=3.6u
.ends cin

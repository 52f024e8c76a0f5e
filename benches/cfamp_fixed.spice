* bench copy of cfamp, never a product cell: gn, gp on the left-hand cascodes' bias (vcn, vcp)
* of a second bias with its own iref; the boosters' outputs gn_b, gp_b left open
.subckt cfamp_fixed vdd vss vin vcm iref reset acquire gain out
x1   vdd vss vin vcm iref reset acquire gain out out fvcn fgnb fvcp fgpb cfamp_open
* its inb to vdd, as in the core a0 bench
vrfb nrefb vss {vdd}
irfb nrefb irefb 2u
rrfb nrefb irefb 100meg noisy=0
xbf  vdd vss irefb fvbp fvcp fvbn fvcn fvrn fvrp vdd bias
.ends cfamp_fixed

* figures.py planted case (R9): a deck whose operating point cannot converge prints no figure
* The node x has no DC solution (bx sinks 1 mA above 0.5 V and sources 1 mA below), so Newton,
* gmin stepping, source stepping and the transient fallback all fail; the control section then
* prints plausible lines regardless: only the log's error and fallback lines can stop them.
v1 a 0 1
r1 a x 1k
bx x 0 i = v(x) > 0.5 ? 1m : -1m
.control
echo "cfamp bench: openloop"
op
let out_dc = 0.44
let inn_dc = 0.44
let vcm_dc = 0.44
print out_dc inn_dc vcm_dc
let fig_a0_db = 92
print fig_a0_db
.endc
.end

* shaper1 operating point with its output at the supply
* in rests at 0.55 V, but out sits at vdd as if the loop were open.
vsup vdd 0 1.8
rtop vdd in 6.25k
rbottom in 0 2.75k
rout vdd out 1
.control
set op_shaper1
source benches/opcheck.ngc
.endc
.end

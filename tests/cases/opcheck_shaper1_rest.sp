* shaper1 operating point at rest
* A divider stands for the block: in and out at 0.55 V and 0.2 mA from the supply.
vsup vdd 0 1.8
rtop vdd in 6.25k
rbottom in 0 2.75k
rfeedback in out 1
.control
set op_shaper1
source benches/opcheck.ngc
.endc
.end

* bandgap operating point in its zero-current state
* vbg sits at vss and only leakage flows from the supply.
vsup vdd 0 1.8
rleak vdd 0 100meg
rbottom vbg 0 1meg
.control
set op_bandgap
source benches/opcheck.ngc
.endc
.end

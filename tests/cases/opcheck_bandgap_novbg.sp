* bandgap operating point without a vbg node
vsup vdd 0 1.8
rload vdd 0 250k
.control
set op_bandgap
source benches/opcheck.ngc
.endc
.end

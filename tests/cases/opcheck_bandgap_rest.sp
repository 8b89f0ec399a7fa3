* bandgap operating point at rest
* A divider stands for the bandgap: vbg at 1.2 V and 7.2 uA from the supply.
vsup vdd 0 1.8
rtop vdd vbg 83.3333k
rbottom vbg 0 166.6667k
.control
set op_bandgap
source benches/opcheck.ngc
.endc
.end

* shaper2 operating point with its outputs apart
* outp sits at 1.2 V and outn at 0.6 V, with a working input and current.
vsup vdd 0 1.8
rin1 vdd inp 20k
rin2 inp 0 10k
rp1 vdd outp 10k
rp2 outp 0 20k
rn1 vdd outn 20k
rn2 outn 0 10k
rload vdd 0 3.6k
.control
set op_shaper2
source benches/opcheck.ngc
.endc
.end

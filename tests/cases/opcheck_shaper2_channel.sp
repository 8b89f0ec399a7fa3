* shaper2 mode on the channel's 3 mA
* Dividers as the channel at rest draw far more than shaper2 alone.
vsup vdd 0 1.8
rin1 vdd inp 2k
rin2 inp 0 1k
rp1 vdd outp 1k
rp2 outp 0 1k
rn1 vdd outn 1k
rn2 outn 0 1k
rload vdd 0 1k
.control
set op_shaper2
source benches/opcheck.ngc
.endc
.end

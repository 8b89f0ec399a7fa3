* shaper2 operating point at rest
* Dividers stand for shaper2: input at 0.6 V, outputs at 0.9 V, 0.78 mA.
vsup vdd 0 1.8
rin1 vdd inp 2k
rin2 inp 0 1k
rp1 vdd outp 10k
rp2 outp 0 10k
rn1 vdd outn 10k
rn2 outn 0 10k
.control
set op_shaper2
source benches/opcheck.ngc
.endc
.end

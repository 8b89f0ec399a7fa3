* operating point at rest
* Dividers stand for the channel: input at 0.6 V, outputs at 0.9 V, 3 mA.
vsup vdd 0 1.8
rin1 vdd in 2k
rin2 in 0 1k
rp1 vdd outp 1k
rp2 outp 0 1k
rn1 vdd outn 1k
rn2 outn 0 1k
rload vdd 0 1k
.control
source benches/opcheck.ngc
.endc
.end

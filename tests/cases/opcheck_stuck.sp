* operating point with a stuck output
* As the channel at rest, but one output sits at the supply.
vsup vdd 0 1.8
rin1 vdd in 2k
rin2 in 0 1k
rp1 vdd outp 1k
rn1 vdd outn 1k
rn2 outn 0 1k
rload vdd 0 1k
.control
source benches/opcheck.ngc
.endc
.end

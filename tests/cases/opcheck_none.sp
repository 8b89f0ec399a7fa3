* operating point that does not exist
* A current source charges a node with no DC path, so there is no solution.
vsup vdd 0 1.8
rin1 vdd in 2k
rin2 in 0 1k
rp1 vdd outp 1k
rp2 outp 0 1k
rn1 vdd outn 1k
rn2 outn 0 1k
rload vdd 0 1k
ifloat 0 float 1u
cfloat float 0 1p
.control
source benches/opcheck.ngc
.endc
.end

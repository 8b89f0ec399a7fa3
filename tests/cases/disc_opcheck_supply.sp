* discriminator operating point check with a supply current too large
* vsup drives 1.8 kOhm, 1 mA, far above a discriminator at rest.
vsup vdd 0 1.8
rs vdd 0 1.8k
vi x 0 1.4
r1 x ibd 1k
r2 ibd 0 1k
.control
source benches/disc_opcheck.ngc
.endc
.end

* discriminator operating point check on a divider at the rest levels
* ibd sits at 0.7 V, and vsup drives 36 kOhm, 50 uA at 1.8 V.
vsup vdd 0 1.8
rs vdd 0 36k
vi x 0 1.4
r1 x ibd 1k
r2 ibd 0 1k
.control
source benches/disc_opcheck.ngc
.endc
.end

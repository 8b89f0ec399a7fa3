* discriminator operating point check of a node with no DC path
vsup vdd 0 1.8
rs vdd 0 36k
cx ibd 0 1p
.control
source benches/disc_opcheck.ngc
.endc
.end

* threshold search on a deck without hit
.param th_code=0 en_low=0 en_at=1n
vsup vdd 0 1.8
rquiet q 0 1k
vquiet q 0 0
.control
source benches/calibrate.ngc
print th_found
.endc
.end

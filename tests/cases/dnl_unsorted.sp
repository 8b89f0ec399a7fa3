* linearity of a scan whose codes do not ascend
r1 a 0 1k
v1 a 0 1
.control
op
compose dnl_code values 0 1 16 15
compose dnl_trip values 0 2 32 30
source benches/dnl.ngc
.endc
.end

* linearity of a scan of two codes
r1 a 0 1k
v1 a 0 1
.control
op
compose dnl_code values 0 1
compose dnl_trip values 0 2
source benches/dnl.ngc
.endc
.end

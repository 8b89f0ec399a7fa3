* linearity of a straight scan with one step back
* Trip points 2 mV a code, except code 8, which lies below code 7.
r1 a 0 1k
v1 a 0 1
.control
op
compose dnl_code values 0 1 7 8 15 16
compose dnl_trip values 0 2 14 13.5 30 32
source benches/dnl.ngc
print dnl_lsb dnl_dnl dnl_inl dnl_monotonic
.endc
.end

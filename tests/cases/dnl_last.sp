* linearity of a scan with the larger step error last
* Codes 0 1 6 7 15 16 with trip points of 2 mV a code, one step 0.6 mV wide.
* The least-squares slope and the distances are worked out in test_disc_scripts.py.
r1 a 0 1k
v1 a 0 1
.control
op
compose dnl_code values 0 1 6 7 15 16
compose dnl_trip values 0 2 12 14.6 30 32
source benches/dnl.ngc
print dnl_lsb dnl_dnl dnl_inl dnl_monotonic
.endc
.end

* linearity fit with too few points
r1 a 0 1k
v1 a 0 1
.control
op
compose inl_charge values 1 2
compose inl_amp values 1 2
source benches/inl.ngc
.endc
.end

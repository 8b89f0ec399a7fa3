* linearity fit with a known answer
* Amplitudes equal to the charge except a 0.1 bump at the middle point: the fit
* has slope 1 and offset 0.02, so the largest distance is 0.08 against a fitted
* full scale of 4.02, or 1.990%. The falling copy must read the same.
r1 a 0 1k
v1 a 0 1
.control
op
compose inl_charge values 0 1 2 3 4
compose inl_amp values 0 1 2.1 3 4
source benches/inl.ngc
let rising_pct = inl_pct
let inl_amp = 0 - inl_amp
source benches/inl.ngc
let falling_pct = inl_pct
print rising_pct falling_pct
.endc
.end

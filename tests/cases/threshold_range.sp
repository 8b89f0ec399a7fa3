* threshold pins of code 256
* 256 is outside the code range.
.param vdd=1.7
vsup vdd 0 {vdd}
vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 0
vth3 th3 0 0
vth4 th4 0 0
vth5 th5 0 0
vth6 th6 0 0
vth7 th7 0 0
r0 th0 0 1k
r1 th1 0 1k
r2 th2 0 1k
r3 th3 0 1k
r4 th4 0 1k
r5 th5 0 1k
r6 th6 0 1k
r7 th7 0 1k
.control
let code = 256
source benches/threshold.ngc
op
let pins = v(th0) + 2*v(th1) + 4*v(th2) + 8*v(th3) + 16*v(th4) + 32*v(th5) + 64*v(th6) + 128*v(th7)
print pins
.endc
.end

* threshold pins of code 173 at 1.7 V
* 173 is binary 10101101, so th0, th2, th3, th5 and th7 go to 1.7 V.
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
let code = 173
source benches/threshold.ngc
op
let pins = v(th0) + 2*v(th1) + 4*v(th2) + 8*v(th3) + 16*v(th4) + 32*v(th5) + 64*v(th6) + 128*v(th7)
print pins
.endc
.end

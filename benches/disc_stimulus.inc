* discriminator stimulus

* bandgap on its own rail, so that i(vsup) is the disc's alone
vbgsup vbgsup 0 {vdd}
xbg vbgsup 0 vbg ibd bandgap

* supply, enable and threshold pins
vsup vdd 0 {vdd}
ven en 0 {vdd}
vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 0
vth3 th3 0 0
vth4 th4 0 0
vth5 th5 0 0
vth6 th6 0 0
vth7 th7 0 0

* differential input around vdd/2, v(vd) set by the ramp in vdiff and the pulse in bpulse
vdiff vd vp pwl(0 0 1 0)
vcm cm 0 {vdd/2}
einp inp_s cm vd 0 0.5
einn inn_s cm vd 0 -0.5
vacp inp_s inp dc 0 ac 0
vacn inn_s inn dc 0 ac 0

* full-scale shaped pulse at 1 us, (t/tau)^3 exp(-t/tau) peaking at 70 ns, off unless pulse_on=1
.param pulse_on=0 pulse_tau={70n/3}
* The clipped time keeps pow away from a negative base, whose derivative stalls the DC sweeps.
bpulse vp 0 v = pulse_on*0.825*pow(max(time - 1u, 0)/pulse_tau, 3)*exp(3 - max(time - 1u, 0)/pulse_tau)/27

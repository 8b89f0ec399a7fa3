* reference start-up
.include ../spice/reference.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ramp=1 kick=0

* Ramp the supply or apply it at once
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 1m {vdd})

* Place the reference
x1 vdd 0 ibc ib1 ib1q ib2 vcm vbg ibd reference

* Load the bias pins
vsense ibc ibc_load 0
xlibc ibc_load ibc_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib1q ib1q ib1q 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcm vcm 0 1p

* Kick the core NMOS diode for 1 us
ikick 0 x1.nbias pulse(0 {10u*kick} 0 10n 10n 1u 10)

.control
* Run the 1 ms supply ramp
echo "startup: run 1, supply ramp"
tran 1u 1.1m 0 1u uic
let window = time ge 1.09m
let ramp_current = mean(i(vsense) * window) / mean(window)
set ramp_value = "$&ramp_current"

* Run the kick start with the supply on from t=0
echo "startup: run 2, kick start"
alterparam ramp=0
alterparam kick=1
reset
tran 1u 1.1m 0 1u uic
let window = time ge 1.09m
let kick_current = mean(i(vsense) * window) / mean(window)
let start_pct = 100 * $ramp_value / kick_current
let iref_ua = 1e6 * kick_current
print start_pct
print iref_ua
.endc

.end

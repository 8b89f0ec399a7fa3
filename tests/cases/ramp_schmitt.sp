* ramp trip points of a behavioural Schmitt trigger
* The output swings 0 to 1.8 V around 12.3 mV with 3 mV of positive feedback. The
* output jumps where its branch folds, at sech^2 = 1/3 of the tanh: tanh = -0.8165,
* the output at 0.165 V and the input at 12.3 - 0.573 + 1.225 = 12.952 mV on the
* way up, and 11.648 mV on the way down.
vsup vdd 0 1.8
vdiff vd 0 pwl(0 0 1 0)
bhit hit 0 v = 0.9*(1 + tanh(2000*(v(vd) - 12.3m + 3m*(v(hit)/1.8 - 0.5))))
chit hit 0 1f
.control
save v(vd) v(hit)
set ramp_from = 0
set ramp_to = 20m
set ramp_time = 40u
source benches/ramp_trip.ngc
let rise_mv = 1000*$ramp_rise
let fall_mv = 1000*$ramp_fall
print rise_mv fall_mv
.endc
.end

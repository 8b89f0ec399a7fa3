* discriminator trip point at code 50
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/disc.spice
.include disc_stimulus.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit disc

.control
set num_threads=1
save v(vd) v(hit)

* 20 mV by the threshold law, rising ramp of 1 mV/us from below the hysteresis band
let code = 50
source benches/threshold.ngc
set ramp_from = 0.005
set ramp_to = 0.035
set ramp_time = 30u
source benches/ramp_trip.ngc
let trip_mv = 1000*$ramp_rise
echo "trip50_mv = $&trip_mv"
.endc

.end

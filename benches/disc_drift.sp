* discriminator threshold drift
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/disc.spice
.include disc_stimulus.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit disc

.control
save v(vd) v(hit)

* Calibrate at 27 C: the code whose trip point lies nearest 20 mV
option temp=27
set best = 0
set best_error = 1
foreach c 48 49 50 51 52
  let code = $c
  source benches/threshold.ngc
  set ramp_from = -0.01
  set ramp_to = 0.05
  set ramp_time = 30u
  source benches/ramp_trip.ngc
  let error = abs($ramp_rise - 0.02)
  if error lt $best_error
    set best = $c
    set best_error = $&error
  end
  destroy all
end
echo "disc_drift: code $best at 27 C"

* that code over temperature, 1 mV/us ramps
let code = $best
source benches/threshold.ngc
set trips = ( )
foreach t -20 0 27 50 70
  option temp=$t
  set ramp_from = 0.01
  set ramp_to = 0.03
  set ramp_time = 20u
  source benches/ramp_trip.ngc
  let trip_mv = 1000*$ramp_rise
  echo "disc_drift: $t C trips at $&trip_mv mV"
  set trips = ( $trips ($&trip_mv) )
  destroy all
end

* largest distance from the 27 C trip point
compose trip values $trips
let drift_mv = vecmax(abs(trip - trip[2]))
echo "drift_mv = $&drift_mv"

* back to the corner's own temperature
reset
op
.endc

.end

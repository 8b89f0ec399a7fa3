* discriminator hysteresis
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/disc.spice
.include disc_stimulus.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit disc

.control
save v(vd) v(hit) v(xdut.xopen.thp) v(xdut.xopen.thn)
set widths = ( )
foreach c 50 128 250
  let code = $c
  source benches/threshold.ngc

  * DAC threshold at rest, the input far below it
  alter @vdiff[pwl] = [ 0 -0.1 1 -0.1 ]
  op
  let dac = v(xdut.xopen.thp) - v(xdut.xopen.thn)
  set dac = $&dac

  * coarse triangle of 40 mV, then a fine one at 1.2 mV/us that starts below the band
  let from = $dac - 20m
  let to = $dac + 20m
  set ramp_from = $&from
  set ramp_to = $&to
  set ramp_time = 20u
  source benches/ramp_trip.ngc
  let from = $ramp_rise - 10m
  let to = $ramp_rise + 2m
  set ramp_from = $&from
  set ramp_to = $&to
  set ramp_time = 10u
  source benches/ramp_trip.ngc
  let width = 1000*($ramp_rise - $ramp_fall)
  let rise_mv = 1000*$ramp_rise
  let fall_mv = 1000*$ramp_fall
  echo "disc_hyst: code $c rises at $&rise_mv mV, falls at $&fall_mv mV, width $&width mV"
  set widths = ( $widths ($&width) )
  destroy all
end

* narrowest and widest band
compose hyst values $widths
let hyst_min = vecmin(hyst)
let hyst_max = vecmax(hyst)
echo "hyst_min_mv = $&hyst_min"
echo "hyst_max_mv = $&hyst_max"
.endc

.end

* discriminator threshold scan
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/disc.spice
.include disc_stimulus.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit disc

.control
save v(vd) v(hit) v(xdut.xopen.thp) v(xdut.xopen.thn)

* Both ends, and both sides of every carry from 3 to 7 bits
set codes = ( 40 41 47 48 55 56 63 64 79 80 95 96 127 128 159 160 191 192 223 224 254 255 )
set trips = ( )
set offset = 0
foreach c $codes
  let code = $c
  source benches/threshold.ngc

  * DAC threshold at rest, the input far below it
  alter @vdiff[pwl] = [ 0 -0.1 1 -0.1 ]
  op
  let dac = v(xdut.xopen.thp) - v(xdut.xopen.thn)
  set dac = $&dac

  * comparator offset from a wide ramp at the first code
  if $c eq 40
    let from = $dac - 30m
    let to = $dac + 30m
    set ramp_from = $&from
    set ramp_to = $&to
    set ramp_time = 20u
    source benches/ramp_trip.ngc
    let offset = $ramp_rise - $dac
    set offset = $&offset
  end

  * rising trip from a 1 mV/us ramp that starts below the hysteresis band,
  * centred on the last code's offset so the window follows a gain error
  let from = $dac + $offset - 9m
  let to = $dac + $offset + 4m
  set ramp_from = $&from
  set ramp_to = $&to
  set ramp_time = 13u
  source benches/ramp_trip.ngc
  let offset = $ramp_rise - $dac
  set offset = $&offset
  let trip_mv = 1000*$ramp_rise
  echo "disc_scan: code $c trips at $&trip_mv mV"
  set trips = ( $trips ($&trip_mv) )
  destroy all
end

* linearity
compose dnl_code values $codes
compose dnl_trip values $trips
source benches/dnl.ngc
let trip40 = dnl_trip[0]
echo "dnl_lsb = $&dnl_dnl"
echo "inl_lsb = $&dnl_inl"
echo "monotonic = $&dnl_monotonic"
echo "trip40_mv = $&trip40"
echo "lsb_mv = $&dnl_lsb"
.endc

.end

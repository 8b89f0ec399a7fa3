* discriminator delay, load, power and DAC loop
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/disc.spice
.include disc_stimulus.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit disc

* A drawn block has its DAC loop closed, so the loop is probed on a copy of the
* netlist with the loop open, on a supply and bandgap of its own to keep it out
* of the power and the input load.
vloopsup vloop 0 {vdd}
xbgloop vloop 0 vbgloop ibdloop bandgap
xloop vloop 0 cm cm ibdloop vbgloop th0 th1 th2 th3 th4 th5 th6 th7 en hitloop dac_a dac_f disc_open

* Tian probe of the DAC's amplifier loop, closed at zero AC
vdac dac_a dac_f dc 0 ac 0
idac 0 dac_f dc 0 ac 0

.control
save v(vd) v(hit) v(inp) v(inn) i(vacp) i(vacn) i(vsup) i(vbgsup) v(ibd) v(dac_a) v(dac_f) i(vdac)
save v(xdut.xopen.thp) v(xdut.xopen.thn)

* 20 mV threshold, the input at rest
let code = 50
source benches/threshold.ngc
alter @vdiff[pwl] = [ 0 0 1 0 ]
source benches/disc_opcheck.ngc
let power_mw = 1000*@vsup[dc]*(-i(vsup) - i(vbgsup))
echo "power_mw = $&power_mw"

* delay from the input crossing the DC trip point to hit, full-scale pulse
set ramp_from = 0
set ramp_to = 40m
set ramp_time = 20u
source benches/ramp_trip.ngc
set trip = $ramp_rise
alterparam pulse_on = 1
reset
alter @vdiff[pwl] = [ 0 0 1 0 ]
let code = 50
source benches/threshold.ngc
tran 0.05n 1.2u 0.9u 0.05n
let trip_x = time
let trip_y = v(vd)
let trip_level = $trip
let trip_edge = 1
source benches/trip.ngc
let cross = trip_at
let trip_y = v(hit)
let trip_level = @vsup[dc]/2
source benches/trip.ngc
let delay_ns = (trip_at - cross)*1e9
let trip_mv = 1000*$trip
echo "disc: trip point $&trip_mv mV"
echo "delay_ns = $&delay_ns"
alterparam pulse_on = 0
reset
alter @vdiff[pwl] = [ 0 0 1 0 ]
source benches/threshold.ngc
source benches/disc_opcheck.ngc

* input capacitance of each side at 1 and 10 MHz, the larger printed
foreach side p n
  alter vac$side acmag = 1
  ac lin 2 1meg 10meg
  let load = imag(i(vac$side)/v(in$side))/(2*pi*frequency)*1e15
  let load_ff = vecmax(load)
  echo "load_{$side}_ff = $&load_ff"
  alter vac$side acmag = 0
end

* voltage injection
alter vdac acmag = 1
ac dec 20 1 1g
set tian_vplot = $curplot
let tian_a = v(dac_a)
let tian_f = v(dac_f)
alter vdac acmag = 0

* current injection
alter idac acmag = 1
ac dec 20 1 1g
set tian_iplot = $curplot
let tian_a = -i(vdac)
let tian_f = 1 + i(vdac)
alter idac acmag = 0

* margin and unity-gain frequency
source benches/tian.ngc
let fc_mhz = tian_fc/1e6
echo "pm_dac = $&tian_pm"
echo "fc_dac_mhz = $&fc_mhz"
.endc

.end

* pavcsa discriminator block testbench for the model
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/disc.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* threshold code and its bits
.param thcode=40 fast=0
.param b0={thcode - 2*floor(thcode/2)} b1={floor(thcode/2) - 2*floor(thcode/4)}
.param b2={floor(thcode/4) - 2*floor(thcode/8)} b3={floor(thcode/8) - 2*floor(thcode/16)}
.param b4={floor(thcode/16) - 2*floor(thcode/32)} b5={floor(thcode/32) - 2*floor(thcode/64)}
.param b6={floor(thcode/64) - 2*floor(thcode/128)} b7={floor(thcode/128) - 2*floor(thcode/256)}

* A triangle of the differential input about the code's nominal threshold, 40 mV
* either side at 2 mV/us, slow enough that the delay moves the trip point by about
* 0.02 mV. The fast case rises through it at 8 mV/ns, the slope at which a
* full-scale pulse crosses 20 mV (7.6 mV/ns in the model at tt), and on to 180 mV
* above it.
.param vmid={(thcode - 40)*2m} vfrom={vmid - 40m} vto={vmid + 40m + fast*140m}
.param rate={2e3 + fast*(8e6 - 2e3)} hold={2u - fast*1.5u} span={(vto - vfrom)/rate}

* supply, and the whole reference for vbg and ibd, as the channel places it
vsup vdd 0 {vdd}
xref vdd 0 ibc ib1 ib1q ib2 vcm vbg ibd reference
rbias ibc 0 20k
ven en 0 {vdd}

* threshold pins
vth0 th0 0 {b0*vdd}
vth1 th1 0 {b1*vdd}
vth2 th2 0 {b2*vdd}
vth3 th3 0 {b3*vdd}
vth4 th4 0 {b4*vdd}
vth5 th5 0 {b5*vdd}
vth6 th6 0 {b6*vdd}
vth7 th7 0 {b7*vdd}

* input about the channel's common mode, vdd/2
vinp inp 0 pwl(0 {vdd/2 + vfrom/2} {hold} {vdd/2 + vfrom/2} {hold + span} {vdd/2 + vto/2}
+ {2*hold + span} {vdd/2 + vto/2} {2*hold + 2*span} {vdd/2 + vfrom/2})
vinn inn 0 pwl(0 {vdd/2 - vfrom/2} {hold} {vdd/2 - vfrom/2} {hold + span} {vdd/2 - vto/2}
+ {2*hold + span} {vdd/2 - vto/2} {2*hold + 2*span} {vdd/2 - vfrom/2})

xdut vdd 0 inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit disc
chit hit 0 10f $ a few gate inputs

.control
optran 1 1 1 0 10u 0

* rising and falling trip points at codes 40 and 140
foreach code 40 140
  alterparam thcode=$code
  alterparam fast=0
  reset
  save v(inp) v(inn) v(hit) v(vdd)
  tran 10n 84u 0 10n
  if $sim_status ne 0
    echo "Error: the transient at code $code did not finish"
  end
  let vd = v(inp) - v(inn)
  let half = v(vdd)[0]/2
  meas tran hit_before find v(hit) at=1u
  if hit_before gt half
    echo "Error: hit is high before the ramp at code $code"
  end
  meas tran rise_at when v(hit)=$&half rise=1
  meas tran fall_at when v(hit)=$&half fall=1
  meas tran trip_mv find vd at=$&rise_at
  meas tran fall_mv find vd at=$&fall_at
  let trip_mv = 1000*trip_mv
  let fall_mv = 1000*fall_mv
  echo "disc_trip{$code}_mv = $&trip_mv"
  echo "disc_fall{$code}_mv = $&fall_mv"
  set trip{$code} = $&trip_mv
  destroy all
end

* delay through the trip point at code 50, about 20 mV, placed on the line of the two codes
let trip50 = ($trip40 + ($trip140 - $trip40)/10)/1000
alterparam thcode=50
alterparam fast=1
reset
save v(inp) v(inn) v(hit) v(vdd)
tran 20p 1.1u 0 20p
if $sim_status ne 0
  echo "Error: the fast transient did not finish"
end
let vd = v(inp) - v(inn)
let half = v(vdd)[0]/2
meas tran hit_before find v(hit) at=0.4u
if hit_before gt half
  echo "Error: hit is high before the fast ramp"
end
meas tran cross_at when vd=$&trip50 rise=1
meas tran rise_at when v(hit)=$&half rise=1
let delay_ns = 1e9*(rise_at - cross_at)
echo "disc_delay_ns = $&delay_ns"
.endc

.end

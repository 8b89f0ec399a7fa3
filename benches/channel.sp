* pavcsa channel testbench
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/core.spice
.include ../spice/shaper1.spice
.include ../spice/shaper2.spice
.include ../spice/disc.spice
.include ../spice/pavcsa.spice
.include stimulus.inc
.include wires.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 in range tp0 tp1 tp2 th0 th1 th2 th3 th4 th5 th6 th7 en outp outn hit pavcsa
xwires xdut.xopen.pz xdut.xopen.pzq xdut.s1 xdut.s1q 0 pavcsa_wires

.control
save v(outp) v(outn) v(vdd) i(vsup)
source benches/trim.ngc

* high range at 2 us, low range from 4.5 us with a pulse at 7 us, high again from 9.5 us
alterparam rstart=1
alterparam rswitch=1
alterparam q1=165f
alterparam q2=40f

* Run both detector capacitances with the same code. Peaking time, offset and
* power are the specification's figures at 5 pF only.
set first = 1
foreach detector 5p 10p
  alterparam cdet=$detector
  reset
  tran 0.5n 12u 0 2n
  let wave = v(outp) - v(outn)
  echo "channel: detector $detector"

  * differential output at 5 pF for the datasheet's plots
  if $first eq 1
    set wr_singlescale
    set wr_vecnames
    wrdata channel_wave.txt wave
  end

  * offset and power from the quiet time
  meas tran offset_v avg wave from=1u to=1.9u
  meas tran supply_a avg i(vsup) from=1u to=1.9u
  meas tran supply_v avg v(vdd) from=1u to=1.9u

  * high range pulse
  let pulse_at = 2u
  let pulse_end = 4.4u
  source benches/pulse.ngc
  let amp_high = pl_amp
  let base_high = pl_base
  let tp_high = pl_tp
  let under_high = pl_under
  let tail_high = pl_tail

  * low range pulse
  let pulse_at = 7u
  let pulse_end = 9.4u
  source benches/pulse.ngc
  let amp_low = pl_amp
  let base_low = pl_base
  let tp_low = pl_tp
  let under_low = pl_under
  let tail_low = pl_tail

  * range changes, 2 us later, against the baseline before each change
  let settle_down = 100*vecmax(abs(wave - base_high)*(time ge 6.5u)*(time le 6.99u))/0.825
  let settle_up = 100*vecmax(abs(wave - base_low)*(time ge 11.5u)*(time le 12u))/0.825

  * largest excursion in the 2 us after each change, with its sign
  let change = (wave - base_high)*(time ge 4.5u)*(time le 6.5u)
  let change_down_mv = 1000*(vecmax(change)*(vecmax(change) ge -vecmin(change)) + vecmin(change)*(vecmax(change) lt -vecmin(change)))
  let change = (wave - base_low)*(time ge 9.5u)*(time le 11.5u)
  let change_up_mv = 1000*(vecmax(change)*(vecmax(change) ge -vecmin(change)) + vecmin(change)*(vecmax(change) lt -vecmin(change)))

  let gain_high = amp_high*1000/165
  let gain_low = amp_low*1000/40
  let gain_ratio = gain_low/gain_high
  echo "gain_high = $&gain_high"
  echo "gain_low = $&gain_low"
  echo "gain_ratio = $&gain_ratio"
  echo "undershoot_high = $&under_high"
  echo "undershoot_low = $&under_low"
  echo "tail_high = $&tail_high"
  echo "tail_low = $&tail_low"
  echo "settle_down_pct = $&settle_down"
  echo "settle_up_pct = $&settle_up"
  echo "change_down_mv = $&change_down_mv"
  echo "change_up_mv = $&change_up_mv"
  if $first eq 1
    let offset_mv = offset_v*1000
    let power_mw = -supply_a*supply_v*1000
    let errors = vector(4)
    let errors[0] = abs(gain_high/5 - 1)
    let errors[1] = abs(gain_low/20 - 1)
    let errors[2] = abs(tp_high/70 - 1)
    let errors[3] = abs(tp_low/70 - 1)
    let error_pct = 100*vecmax(errors)
    echo "offset_mv = $&offset_mv"
    echo "power_mw = $&power_mw"
    echo "tp_high = $&tp_high"
    echo "tp_low = $&tp_low"
    echo "error_pct = $&error_pct"
  else
    echo "tp_high_10pf = $&tp_high"
    echo "tp_low_10pf = $&tp_low"
  end
  set first = 0
  destroy all
end
.endc

.end

* pavcsa power-up testbench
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

* breakpoints around each pulse, set by the control block
vgrid grid 0 0
rgrid grid 0 1k

.control
save v(outp) v(outn) v(vdd)
source benches/trim.ngc

* full-scale pulses on the low range at 5 pF, the last one settled
* The low range alone is run. Its Cf is a quarter of the high range's, so the
* CSA has the least loop gain there and its gain waits longest for the bias.
alterparam rstart=0
alterparam rswitch=0
alterparam cdet=5p
compose delays values 2u 5u 10u 20u 30u 50u 75u 100u 150u 200u 300u 400u 500u 600u 800u 1000u 1300u 1600u 2000u 3000u 5000u
let charge = 40f
let count = length(delays)
set worst = 0
set valid = 1

foreach ramp 10u 1m
  reset
  echo "powerup: supply ramp $ramp"

  * ramp the supply from 0 V
  let vdd_value = @vsup[dc]
  let supply = 0*vector(4)
  let supply[2] = $ramp
  let supply[3] = vdd_value
  alter @vsup[pwl] = supply

  * pulses after the supply reaches 1.7 V
  let rd_from = $ramp*1.7/vdd_value
  let rd_at = rd_from + delays
  let train = 0*vector(2 + 8*count)
  let k = 0
  while k lt count
    let j = 2 + 8*k
    let train[j] = rd_at[k]
    let train[j + 2] = rd_at[k] + 1n
    let train[j + 3] = charge/4n
    let train[j + 4] = rd_at[k] + 4n
    let train[j + 5] = charge/4n
    let train[j + 6] = rd_at[k] + 5n
    let k = k + 1
  end
  alter @iin[pwl] = train

  * Put breakpoints every 50 ns over each baseline and every 10 ns over each
  * peak. The rest of the run then needs no step limit, and every pulse is read
  * on the same time grid.
  let grid = 0*vector(48*count)
  let k = 0
  while k lt count
    let m = 0
    while m lt 10
      let grid[48*k + 2*m] = rd_at[k] - 0.5u + m*50n
      let m = m + 1
    end
    let m = 0
    while m lt 14
      let grid[48*k + 20 + 2*m] = rd_at[k] + 20n + m*10n
      let m = m + 1
    end
    let k = k + 1
  end
  alter @vgrid[pwl] = grid

  let stop = rd_at[count - 1] + 0.5u
  tran 2n $&stop 0 1u uic
  let wave = v(outp) - v(outn)
  let rd_floor = 0.4
  source benches/ready.ngc

  * amplitude and share of the settled gain at each delay
  let k = 0
  while k lt count
    let delay_us = delays[k]*1e6
    let amp_mv = rd_amp[k]*1000
    let share = rd_share[k]
    echo "powerup: $&delay_us us, $&amp_mv mV, $&share %"
    let k = k + 1
  end
  if rd_ok eq 1
    echo "ramp_ready_us = $&rd_ready"
    if rd_ready gt $worst
      set worst = "$&rd_ready"
    end
  else
    set valid = 0
  end
  destroy all
end

if $valid eq 1
  echo "ready_us = $worst"
end
.endc

.end

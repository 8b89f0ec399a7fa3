* pavcsa supply rejection testbench
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/core.spice
.include ../spice/shaper1.spice
.include ../spice/shaper2.spice
.include ../spice/pavcsa.spice
.include stimulus.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 in range tp0 tp1 tp2 outp outn pavcsa

.control
source benches/trim.ngc

* 10 pF detector, 2 fC at 2 us, no range change
alterparam cdet=10p
alterparam rswitch=0
alterparam q1=2f
alterparam q2=0

foreach highrange 0 1
  if $highrange eq 1
    set rangename = high
  else
    set rangename = low
  end
  alterparam rstart=$highrange
  reset

  * gain per electron
  tran 0.5n 2.4u 0 2n
  let wave = v(outp) - v(outn)
  let pulse_at = 2u
  let pulse_end = 2.4u
  source benches/pulse.ngc
  let volts_per_electron = pl_amp*1.602176634e-19/2f
  set sp_gain = $&volts_per_electron
  echo "supply: $rangename range, $sp_gain V per electron"

  * transfer from the supply
  source benches/opcheck.ngc
  alter @vsup[acmag] = 1
  ac dec 50 10k 100meg
  let sp_h = v(outp) - v(outn)
  set sp_name = supply_$rangename
  source benches/supply.ngc
  destroy all
end
.endc

.end

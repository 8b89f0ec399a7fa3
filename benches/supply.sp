* pavcsa supply rejection testbench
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
source benches/trim.ngc

* 10 pF detector, 2 fC at 2 us, no range change
alterparam cdet=10p
alterparam rswitch=0
alterparam q1=2f
alterparam q2=0

foreach highrange 0 1
  source benches/electron.ngc
  set sp_gain = $gain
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

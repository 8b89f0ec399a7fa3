* pavcsa linearity testbench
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
save v(outp) v(outn)
source benches/trim.ngc

* collect one amplitude for each charge on the high range
setplot const
let inl_charge = vector(9)
let inl_amp = vector(9)
let point = 0
alterparam rstart=1
alterparam rswitch=0
foreach charge 10f 20f 40f 60f 80f 100f 120f 140f 165f
  alterparam q1=$charge
  reset
  tran 0.5n 2.4u 1.5u 2n
  let wave = v(outp) - v(outn)
  let pulse_at = 2u
  let pulse_end = 2.4u
  source benches/pulse.ngc
  let const.inl_charge[const.point] = $charge
  let const.inl_amp[const.point] = pl_amp
  let const.point = const.point + 1
  echo "linearity: $charge gives $&pl_amp V"
  destroy all
end

* fit
setplot const
source benches/inl.ngc
echo "inl_pct = $&inl_pct"
.endc

.end

* pavcsa peaking time against trim code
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

* full scale on each range at 5 pF, every code, at the corner
alterparam cdet=5p
alterparam rswitch=0
foreach highrange 1 0
  alterparam rstart=$highrange
  if $highrange eq 1
    alterparam q1=165f
    set charge = 165
  else
    alterparam q1=40f
    set charge = 40
  end
  set code = 0
  while $code lt 8
    let code = $code
    source benches/code.ngc
    reset
    tran 0.5n 2.5u 0 2n
    let wave = v(outp) - v(outn)
    let pulse_at = 2u
    let pulse_end = 2.5u
    source benches/pulse.ngc
    let gain = pl_amp*1000/$charge
    echo "tp_r{$highrange}_c$code = $&pl_tp"
    echo "gain_r{$highrange}_c$code = $&gain"
    let code_next = $code + 1
    set code = $&code_next
    destroy all
  end
end
.endc

.end

* pavcsa noise testbench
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

* Keep the Sparse solver, because KLU gives wrong .noise results.
.options sparse

xdut vdd 0 in range tp0 tp1 tp2 th0 th1 th2 th3 th4 th5 th6 th7 en outp outn hit pavcsa
xwires xdut.xopen.pz xdut.xopen.pzq xdut.s1 xdut.s1q 0 pavcsa_wires

.control
source benches/trim.ngc

* 10 pF detector, 2 fC at 2 us, no range change
alterparam cdet=10p
alterparam rswitch=0
alterparam q1=2f
alterparam q2=0

* Leave every vector saved. A save line ahead of the noise analysis drops its
* vectors, and the loop would put the first range's save ahead of the second
* range's noise.
foreach highrange 0 1
  source benches/electron.ngc
  echo "noise: $rangename range, $gain V per electron"

  * integrated output noise
  source benches/opcheck.ngc

  * Give the charge source an AC magnitude, without which the noise analysis
  * refuses it as its input. The output noise does not depend on it.
  alter @iin[acmag] = 1
  noise v(outp,outn) iin dec 20 1k 1g 1
  let enc = onoise_total/$gain
  echo "enc_$rangename = $&enc"

  * per-device contributions for the ranking
  set filetype = ascii
  write noise_{$rangename}.raw
  destroy all
end
.endc

.end

* pavcsa discriminator testbench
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

* pulse train, at twice, 1.5 times and half the threshold, full scale, four times full scale
.param qtwice=0 qpass=0 qhalf=0 qfull=0 qover=0
itrain 0 in pwl(0 0 1.5u 0 1.501u {qtwice/4n} 1.504u {qtwice/4n} 1.505u 0
+ 3u 0 3.001u {qpass/4n} 3.004u {qpass/4n} 3.005u 0
+ 4.5u 0 4.501u {qhalf/4n} 4.504u {qhalf/4n} 4.505u 0
+ 6u 0 6.001u {qfull/4n} 6.004u {qfull/4n} 6.005u 0
+ 8u 0 8.001u {qover/4n} 8.004u {qover/4n} 8.005u 0)

.control
save v(outp) v(outn) v(hit) v(vdd)
source benches/trim.ngc
alterparam q1=0
alterparam q2=0

* Run each range with a threshold 10 codes (20 mV) above its baseline. The
* charges come from the nominal gains, 5 and 20 mV/fC.
let hits_min = 4
let hits_max = 0
let hits_half = 0
let delay_worst = 0
let code_high = 0
foreach rng 1 0
  alterparam rstart=$rng
  let gain = 5*$rng + 20*(1 - $rng)
  set range = low
  if $rng eq 1
    set range = high
  end
  alterparam qtwice=0
  alterparam qpass=0
  alterparam qhalf=0
  alterparam qfull=0
  alterparam qover=0
  source benches/calibrate.ngc
  let code = th_found + 10
  let twice = 40/gain*1e-15
  let pass = 30/gain*1e-15
  let half = 10/gain*1e-15
  let full = 825/gain*1e-15
  let over = 4*full
  alterparam th_code=$&code
  alterparam qtwice=$&twice
  alterparam qpass=$&pass
  alterparam qhalf=$&half
  alterparam qfull=$&full
  alterparam qover=$&over
  reset
  tran 0.5n 13u 0 2n
  let wave = v(outp) - v(outn)
  let hitv = v(hit)
  let ht_half = v(vdd)[0]/2
  meas tran base avg wave from=1u to=1.45u
  let ht_level = base + 0.02
  echo "hits: $range range, code $&code, baseline $&base V"

  * count and time each pulse's hits
  let ht_need_delay = 1
  let ht_need_width = 0
  let ht_from = 1.5u
  let ht_to = 2.9u
  source benches/hits.ngc
  let count_twice = ht_count
  let at_twice = ht_rise - 1.5u
  let ht_from = 6u
  let ht_to = 7.9u
  source benches/hits.ngc
  let count_full = ht_count
  let at_full = ht_rise - 6u
  let delay = ht_delay*1e9
  let walk = (at_twice - at_full)*1e9
  let ht_need_delay = 0
  let ht_from = 3u
  let ht_to = 4.4u
  source benches/hits.ngc
  let count_pass = ht_count
  let ht_from = 4.5u
  let ht_to = 5.9u
  source benches/hits.ngc
  let count_half = ht_count
  let ht_need_width = 1
  let ht_from = 8u
  let ht_to = 13u
  source benches/hits.ngc
  let count_over = ht_count
  let dead = ht_width*1e6
  echo "hits_pass_$range = $&count_pass"
  echo "hits_twice_$range = $&count_twice"
  echo "hits_full_$range = $&count_full"
  echo "hits_over_$range = $&count_over"
  echo "hits_half_$range = $&count_half"
  echo "delay_$range = $&delay"
  echo "walk_$range = $&walk"
  echo "dead_us_$range = $&dead"

  * gather the worst of both ranges
  let counts = vector(4)
  let counts[0] = count_pass
  let counts[1] = count_twice
  let counts[2] = count_full
  let counts[3] = count_over
  let hits_min = (vecmin(counts) lt hits_min)*vecmin(counts) + (vecmin(counts) ge hits_min)*hits_min
  let hits_max = (vecmax(counts) gt hits_max)*vecmax(counts) + (vecmax(counts) le hits_max)*hits_max
  let hits_half = hits_half + count_half
  let delay_worst = (delay gt delay_worst)*delay + (delay le delay_worst)*delay_worst
  if $rng eq 1
    let code_high = code
  end
  destroy all
end

* Compare a pulse at twice the threshold that fires hit with the same pulse
* under code 255, which never fires, so the difference on each output is what
* the discriminator's switching puts back on it.
alterparam rstart=1
alterparam qpass=0
alterparam qhalf=0
alterparam qfull=0
alterparam qover=0
let twice = 8e-15
alterparam qtwice=$&twice
set kick_plots = ( )
foreach kick_code $&code_high 255
  alterparam th_code=$kick_code
  reset
  tran 0.5n 2.6u 0 0.5n
  linearize v(outp) v(outn) v(hit) v(vdd)
  let kick_p = v(outp)
  let kick_n = v(outn)
  let kick_h = v(hit)
  set kick_plots = ( $kick_plots $curplot )
end
let kick_window = (time ge 1.45u)*(time le 2.6u)
let kick_switched = vecmax(kick_h*kick_window) gt v(vdd)[0]/2
if kick_switched gt 0
  echo "Error: hit fired under code 255"
end
let kick_p_mv = 1000*vecmax(abs(v(outp) - {$kick_plots[1]}.kick_p)*kick_window)
let kick_n_mv = 1000*vecmax(abs(v(outn) - {$kick_plots[1]}.kick_n)*kick_window)
let kick_mv = (kick_p_mv gt kick_n_mv)*kick_p_mv + (kick_p_mv le kick_n_mv)*kick_n_mv

echo "hits_min = $&hits_min"
echo "hits_max = $&hits_max"
echo "hits_half = $&hits_half"
echo "delay_ns = $&delay_worst"
echo "kick_p_mv = $&kick_p_mv"
echo "kick_n_mv = $&kick_n_mv"
echo "kick_mv = $&kick_mv"
.endc

.end

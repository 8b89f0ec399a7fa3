* bandgap testbench
.include ../spice/reference.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param ramp=0 rise=1m

* Apply the supply at once or ramp it from 0 V
vsup vdd 0 pwl(0 {vdd*(1-ramp)} {rise} {vdd})

xdut vdd 0 vbg ibd bg_a bg_f bandgap_open

* Close the loop through Tian's probe at zero AC
vloop bg_a bg_f dc 0 ac 0
iloop 0 bg_f dc 0 ac 0

* Load ibd with the discriminator's diode
vibd ibd ibd_load 0
xibd_load ibd_load ibd_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load vbg with four channels' gates
xgate vbg 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

.control
set op_bandgap
save v(vbg) v(vdd) i(vsup) i(vibd) v(bg_a) v(bg_f) i(vloop)

* Sweep the temperature
* option temp is set here in the deck, because a sourced script ignores it,
* and reset afterwards returns every analysis to the corner's temperature.
echo "bandgap: vbg from -20 to 70 C"
option temp=27
op
let vbg_now = v(vbg)
set vbg_ref = "$&vbg_now"
set drift_worst = 0
foreach celsius -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  option temp=$celsius
  op
  if $sim_status ne 0
    echo "Error: no operating point at $celsius C"
  end
  let deviation = 100*abs(v(vbg)/$vbg_ref - 1)
  let worst = max(deviation, $drift_worst)
  set drift_worst = "$&worst"
  echo "bandgap: $celsius C, vbg $&v(vbg) V"
end
echo "vbg_drift_pct = $drift_worst"
reset

* Solve the operating point at the corner
echo "bandgap: operating point"
source benches/opcheck.ngc
let vbg_v = v(vbg)
let ibd_ua = 1e6*i(vibd)
let supply_ua = -1e6*i(vsup)
set vbg_rest = "$&vbg_v"
echo "vbg_v = $&vbg_v"
echo "ibd_ua = $&ibd_ua"
echo "supply_ua = $&supply_ua"

* Break the amplifier loop with Tian's probe
echo "bandgap: loop gain"
alter vloop acmag = 1
ac dec 40 10 1g
set tian_vplot = $curplot
let tian_a = v(bg_a)
let tian_f = v(bg_f)
alter vloop acmag = 0
alter iloop acmag = 1
ac dec 40 10 1g
set tian_iplot = $curplot
let tian_a = -i(vloop)
let tian_f = 1 + i(vloop)
alter iloop acmag = 0
source benches/tian.ngc
let fc_khz = tian_fc/1e3
echo "pm_bandgap = $&tian_pm"
echo "fc_bandgap_khz = $&fc_khz"
destroy $tian_vplot $tian_iplot

* Start from a slow and a fast supply ramp
set rises = ( 1m 10u )
set steps = ( 1u 0.05u )
set names = ( slow fast )
set k = 0
foreach rise $rises
  let next = $k + 1
  set k = $&next
  set name = $names[$k]
  echo "bandgap: $name ramp over $rise"
  alterparam ramp=1
  alterparam rise=$rise
  reset
  let stop = $rise + 200u
  tran $steps[$k] $&stop 0 $steps[$k] uic

  * Compare the end value with the operating point
  let window = time ge (time[length(time) - 1] - 10u)
  let vbg_end = mean(v(vbg)*window)/mean(window)
  let start_pct = 100*vbg_end/$vbg_rest
  echo "start_{$name}_pct = $&start_pct"

  * Find the last time outside 1% after the supply reaches 1.7 V
  let t_supply = vecmin(time + (v(vdd) lt 1.7))
  let outside = abs(v(vbg)/$vbg_rest - 1) gt 0.01
  let t_outside = vecmax(time*outside)
  let settle = 1e6*(t_outside - t_supply)
  let start_us = (settle gt 0)*settle + 0
  echo "start_us = $&start_us"
end
.endc

.end

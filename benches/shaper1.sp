* shaper1 block testbench
.include ../spice/inv.spice
.include ../spice/shaper1.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

vsup vdd 0 {vdd}

* bias and the channel's loads, starting at trim code 3 for the operating point
iib vdd ib dc 10u
xdut vdd 0 ib in out out tp0 tp1 tp2 shaper1
cpz in 0 2p
cout out 0 40f
iin 0 in dc 0 ac 1
vtp0 tp0src 0 {vdd}
vtp1 tp1src 0 {vdd}
vtp2 tp2src 0 0
rtp0 tp0src tp0 1k
rtp1 tp1src tp1 1k
rtp2 tp2src tp2 1k

.control
set num_threads=1
set op_shaper1
source benches/opcheck.ngc
let vdd_level = v(vdd)

* Transimpedance from the input current to the output, at every code. Each
* analysis makes a new plot, so the results are kept in variables.
set vdd_value = "$&vdd_level"
set trim_miss = 1e9
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*$vdd_value
  let level1 = (floor($code/2) - 2*floor($code/4))*$vdd_value
  let level2 = floor($code/4)*$vdd_value
  alter vtp0 dc = $&level0
  alter vtp1 dc = $&level1
  alter vtp2 dc = $&level2
  echo "shaper1: transimpedance at code $code"
  ac dec 40 1k 1g
  let z = mag(v(out))
  let z_corner = z[0]/sqrt(2)
  meas ac f_corner when z=z_corner fall=1
  let tau_code = 1e9/(2*pi*f_corner)
  echo "shaper1: code $code gives $&tau_code ns"
  if $code eq 3
    let z_kohm = z[0]/1000
    set tau_three = "$&tau_code"
    set z_three = "$&z_kohm"
  end

  * keep the code nearest the plan's 40.8 ns, as a trim would
  let miss = abs(tau_code - 40.8)
  if miss lt $trim_miss
    set trim_miss = "$&miss"
    set tau_trim = "$&tau_code"
    set trim_code = $code
  end
end
echo "z_kohm = $z_three"
echo "tau_ns = $tau_three"
echo "trim_code = $trim_code"
echo "tau_trim_ns = $tau_trim"
.endc

.end

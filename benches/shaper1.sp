* shaper1 block testbench
.include ../spice/inv.spice
.include ../spice/shaper1.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

vsup vdd 0 {vdd}

* bias and the channel's loads, at trim code 3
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

* Transimpedance from the input current to the output
echo "shaper1: transimpedance at code 3"
ac dec 40 1k 1g
let z = mag(v(out))
let z_low = z[0]
let z_corner = z_low/sqrt(2)
meas ac f_corner when z=z_corner fall=1
let tau_ns = 1e9/(2*pi*f_corner)
let z_kohm = z_low/1000
echo "z_kohm = $&z_kohm"
echo "tau_ns = $&tau_ns"
.endc

.end

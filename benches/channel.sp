* pavcsa channel testbench
.include ../spice/reference.spice
.include ../spice/core.spice
.include ../spice/shaper1.spice
.include ../spice/shaper2.spice
.include ../spice/pavcsa.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 trim=0 b0=1 b1=1 b2=0 cdet=5p
.param qhigh=165f qlow=40f tedge=1n

* supply, 1.8 V while trimming
vsup vdd 0 {trim*1.8 + (1-trim)*vdd}

* range pin: high, low from 4.5 us, high again from 9.5 us
vrange rangesrc 0 pwl(0 {vdd} 4.5u {vdd} 4.501u 0 9.5u 0 9.501u {vdd})
rrange rangesrc range 1k

* trim pins
vtp0 tp0src 0 {b0*vdd}
vtp1 tp1src 0 {b1*vdd}
vtp2 tp2src 0 {b2*vdd}
rtp0 tp0src tp0 1k
rtp1 tp1src tp1 1k
rtp2 tp2src tp2 1k

* detector and charge, 4 ns pulses with 1 ns edges
cdet in 0 {cdet}
iin 0 in pwl(0 0 2u 0 2.001u {qhigh/4n} 2.004u {qhigh/4n} 2.005u 0
+ 7u 0 7.001u {qlow/4n} 7.004u {qlow/4n} 7.005u 0)

xdut vdd 0 in range tp0 tp1 tp2 outp outn pavcsa

* ADC inputs
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(vdd) i(vsup)

* trim: code 3 at 27 C and 1.8 V, peaking time of the high range
alterparam trim=1
alterparam b0=1
alterparam b1=1
alterparam b2=0
reset
option temp=27
tran 0.5n 2.3u 1.5u 2n
meas tran trim_base avg v(outp,outn) from=1.8u to=1.99u
meas tran trim_peak max v(outp,outn) from=2u to=2.3u
let trim_half = (trim_base + trim_peak)/2
meas tran trim_tpeak when v(outp,outn)=trim_peak
let trim_tp = (trim_tpeak - 2u)*1e9
let code = floor((70/trim_tp - 0.76)/0.08 + 0.5)
let code = (code gt 0)*code
let code = (code gt 7)*7 + (code le 7)*code
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4)
echo "trim_tp_ns = $&trim_tp"
echo "code = $&code"
destroy all

* measure at the corner with the chosen code
alterparam trim=0
alterparam b0=$&bit0
alterparam b1=$&bit1
alterparam b2=$&bit2
alterparam cdet=5p
reset
tran 0.5n 12u 0 2n
run_measure

.endc

.end

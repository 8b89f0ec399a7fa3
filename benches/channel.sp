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
let vd = v(outp) - v(outn)
meas tran trim_tpeak max_at vd from=2u to=2.3u
let trim_tp = (trim_tpeak - 2u)*1e9
let code = floor((70/trim_tp - 0.76)/0.08 + 0.5)
let code = (code gt 0)*code
let code = (code gt 7)*7 + (code le 7)*code
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4)
echo "trim_tp_ns = $&trim_tp"
echo "code = $&code"

* measure at the corner with the chosen code
alterparam trim=0
alterparam b0=$&bit0
alterparam b1=$&bit1
alterparam b2=$&bit2
destroy all
alterparam cdet=5p
reset
tran 0.5n 12u 0 2n
let vd = v(outp) - v(outn)
* offset and power from the quiet time
meas tran offset_v avg vd from=1u to=1.9u
meas tran supply_a avg i(vsup) from=1u to=1.9u
meas tran supply_v avg v(vdd) from=1u to=1.9u
let offset_mv = offset_v*1000
let power_mw = -supply_a*supply_v*1000
echo "offset_mv = $&offset_mv"
echo "power_mw = $&power_mw"

* high range pulse at 2 us
meas tran base_h5 avg vd from=1.5u to=1.99u
meas tran peak_h5 max vd from=2u to=2.4u
meas tran tpk_h5 max_at vd from=2u to=2.4u
let tail_from_h5 = tpk_h5 + 250n
meas tran low_h5 min vd from=$&tpk_h5 to=4.4u
meas tran tailmax_h5 max vd from=$&tail_from_h5 to=4.4u
meas tran tailmin_h5 min vd from=$&tail_from_h5 to=4.4u

* range change to low at 4.5 us, settled 2 us later
meas tran down_max_5 max vd from=6.5u to=6.99u
meas tran down_min_5 min vd from=6.5u to=6.99u

* low range pulse at 7 us
meas tran base_l5 avg vd from=6.5u to=6.99u
meas tran peak_l5 max vd from=7u to=7.4u
meas tran tpk_l5 max_at vd from=7u to=7.4u
let tail_from_l5 = tpk_l5 + 250n
meas tran low_l5 min vd from=$&tpk_l5 to=9.4u
meas tran tailmax_l5 max vd from=$&tail_from_l5 to=9.4u
meas tran tailmin_l5 min vd from=$&tail_from_l5 to=9.4u

* range change to high at 9.5 us, settled 2 us later
meas tran up_max_5 max vd from=11.5u to=12u
meas tran up_min_5 min vd from=11.5u to=12u

* figures at 5 pF
let amp_h5 = peak_h5 - base_h5
let amp_l5 = peak_l5 - base_l5
let gain_h5 = amp_h5*1000/165
let gain_l5 = amp_l5*1000/40
let ratio_5 = gain_l5/gain_h5
let tp_h5 = (tpk_h5 - 2u)*1e9
let tp_l5 = (tpk_l5 - 7u)*1e9
let under_h5 = base_h5 - low_h5
let under_h5 = 100*(under_h5 gt 0)*under_h5/amp_h5 + 0
let under_l5 = base_l5 - low_l5
let under_l5 = 100*(under_l5 gt 0)*under_l5/amp_l5 + 0
let tail_h5 = abs(tailmax_h5 - base_h5)
let tail_h5b = abs(tailmin_h5 - base_h5)
let tail_h5 = 100*((tail_h5 gt tail_h5b)*tail_h5 + (tail_h5 le tail_h5b)*tail_h5b)/amp_h5
let tail_l5 = abs(tailmax_l5 - base_l5)
let tail_l5b = abs(tailmin_l5 - base_l5)
let tail_l5 = 100*((tail_l5 gt tail_l5b)*tail_l5 + (tail_l5 le tail_l5b)*tail_l5b)/amp_l5
let settle_a = abs(down_max_5 - base_h5)
let settle_b = abs(down_min_5 - base_h5)
let settle_down = 100*((settle_a gt settle_b)*settle_a + (settle_a le settle_b)*settle_b)/0.825
let settle_a = abs(up_max_5 - base_l5)
let settle_b = abs(up_min_5 - base_l5)
let settle_up = 100*((settle_a gt settle_b)*settle_a + (settle_a le settle_b)*settle_b)/0.825
let err_a = abs(gain_h5/5 - 1)
let err_b = abs(gain_l5/20 - 1)
let err_c = abs(tp_h5/70 - 1)
let err_d = abs(tp_l5/70 - 1)
let err_a = (err_a gt err_b)*err_a + (err_a le err_b)*err_b
let err_c = (err_c gt err_d)*err_c + (err_c le err_d)*err_d
let error_pct = 100*((err_a gt err_c)*err_a + (err_a le err_c)*err_c)
echo "error_pct = $&error_pct"
echo "gain_high = $&gain_h5"
echo "gain_low = $&gain_l5"
echo "gain_ratio = $&ratio_5"
echo "tp_high = $&tp_h5"
echo "tp_low = $&tp_l5"
echo "undershoot_high = $&under_h5"
echo "undershoot_low = $&under_l5"
echo "tail_high = $&tail_h5"
echo "tail_low = $&tail_l5"
echo "settle_down_pct = $&settle_down"
echo "settle_up_pct = $&settle_up"
destroy all

* repeat both ranges at 10 pF with the same code
alterparam cdet=10p
reset
tran 0.5n 9.4u 0 2n
let vd = v(outp) - v(outn)

meas tran base_h10 avg vd from=1.5u to=1.99u
meas tran peak_h10 max vd from=2u to=2.4u
meas tran tpk_h10 max_at vd from=2u to=2.4u
let tail_from_h10 = tpk_h10 + 250n
meas tran low_h10 min vd from=$&tpk_h10 to=4.4u
meas tran tailmax_h10 max vd from=$&tail_from_h10 to=4.4u
meas tran tailmin_h10 min vd from=$&tail_from_h10 to=4.4u
meas tran base_l10 avg vd from=6.5u to=6.99u
meas tran peak_l10 max vd from=7u to=7.4u
meas tran tpk_l10 max_at vd from=7u to=7.4u
let tail_from_l10 = tpk_l10 + 250n
meas tran low_l10 min vd from=$&tpk_l10 to=9.4u
meas tran tailmax_l10 max vd from=$&tail_from_l10 to=9.4u
meas tran tailmin_l10 min vd from=$&tail_from_l10 to=9.4u
let amp_h10 = peak_h10 - base_h10
let amp_l10 = peak_l10 - base_l10
let gain_h10 = amp_h10*1000/165
let gain_l10 = amp_l10*1000/40
let ratio_10 = gain_l10/gain_h10
let under_h10 = base_h10 - low_h10
let under_h10 = 100*(under_h10 gt 0)*under_h10/amp_h10 + 0
let under_l10 = base_l10 - low_l10
let under_l10 = 100*(under_l10 gt 0)*under_l10/amp_l10 + 0
let tail_h10 = abs(tailmax_h10 - base_h10)
let tail_h10b = abs(tailmin_h10 - base_h10)
let tail_h10 = 100*((tail_h10 gt tail_h10b)*tail_h10 + (tail_h10 le tail_h10b)*tail_h10b)/amp_h10
let tail_l10 = abs(tailmax_l10 - base_l10)
let tail_l10b = abs(tailmin_l10 - base_l10)
let tail_l10 = 100*((tail_l10 gt tail_l10b)*tail_l10 + (tail_l10 le tail_l10b)*tail_l10b)/amp_l10
echo "gain_high = $&gain_h10"
echo "gain_low = $&gain_l10"
echo "gain_ratio = $&ratio_10"
echo "undershoot_high = $&under_h10"
echo "undershoot_low = $&under_l10"
echo "tail_high = $&tail_h10"
echo "tail_low = $&tail_l10"

.endc

.end

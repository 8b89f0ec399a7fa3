* pavcsa shaper block testbench for the model
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/shaper1.spice
.include ../spice/shaper2.spice
.include wires.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* trim code, set by the model's run script
.csparam code=3
.param b0=1 b1=1 b2=0

* Keep the Sparse solver, because KLU gives wrong .noise results.
.options sparse

* supply, bias and the core's 20 uA diode
vsup vdd 0 {vdd}
xref vdd 0 ibc ib1 ib1q ib2 vcm vbg ibd reference
xbc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Both shaper1 instances drive shaper2 as in the channel. Each input sees the
* six Cpz units (2 pF) to the CSA output, here taken as AC ground.
xs1 vdd 0 ib1 pz s1 s1 tp0 tp1 tp2 shaper1
xs1q vdd 0 ib1q pzq s1q s1q tp0 tp1 tp2 shaper1
cpz pz 0 2p
cpzq pzq 0 2p
xwires pz pzq s1 s1q 0 pavcsa_wires
iin 0 pz dc 0 ac 0
iinq 0 pzq dc 0 ac 0

xdut vdd 0 ib2 vcm s1 s1q outp outp outn outn cmfb cmfb tp0 tp1 tp2 shaper2
cloadp outp 0 2p
cloadn outn 0 2p

* A second shaper2 on its own reference, for its own noise. Its inputs follow
* the shaper1 outputs through a 1000 s filter, so they sit at the same levels
* and carry none of the shaper1 noise inside the analysed band.
xrefq vdd 0 ibcq ib1x ib1qx ib2q vcmq vbgq ibdq reference
xbcq ibcq ibcq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpib1x ib1x ib1x 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpib1qx ib1qx ib1qx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
rholdp s1 s1h 1g
rholdn s1q s1qh 1g
choldp s1h 0 1u
choldn s1qh 0 1u
xquiet vdd 0 ib2q vcmq s1h s1qh qoutp qoutp qoutn qoutn qcmfb qcmfb tp0 tp1 tp2 shaper2
cqloadp qoutp 0 2p
cqloadn qoutn 0 2p

* trim pins
vtp0 tp0src 0 {b0*vdd}
vtp1 tp1src 0 {b1*vdd}
vtp2 tp2src 0 {b2*vdd}
rtp0 tp0src tp0 1k
rtp1 tp1src tp1 1k
rtp2 tp2src tp2 1k

.control
source benches/code.ngc
reset
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
set filetype = ascii

* operating point at rest
op
if $sim_status ne 0
  echo "Error: no operating point"
end
let rest_bad = (abs(v(outp) - v(vdd)/2) gt 0.15) + (abs(v(outn) - v(vdd)/2) gt 0.15)
let rest_bad = rest_bad + (v(s1) lt 0.3) + (v(s1) gt 1.2) + (v(s1q) lt 0.3) + (v(s1q) gt 1.2)
let rest_bad = rest_bad + (abs(v(qoutp) - v(outp)) gt 0.05) + (abs(v(qoutn) - v(outn)) gt 0.05)
if rest_bad gt 0
  echo "Error: the operating point is not the shapers at rest"
end
let rest_s1 = v(s1)
let rest_s1q = v(s1q)
let rest_diff = v(outp) - v(outn)
let cm_v = (v(outp) + v(outn))/2
set rest_s1 = $&rest_s1
set rest_s1q = $&rest_s1q
set rest_diff = $&rest_diff
echo "cm_v = $&cm_v"

* transfers of both shapers from the current into shaper1
alter iin acmag = 1
ac dec 20 1k 1g
let z1 = v(s1)
let bq_h = (v(outp) - v(outn))/v(s1)
source benches/biquad.ngc
let fn_mhz = bq_fn/1e6
let lag_ns = bq_lag*1e9
echo "s2_gain = $&bq_gain"
echo "s2_fn_mhz = $&fn_mhz"
echo "s2_zeta = $&bq_zeta"
echo "s2_lag_ns = $&lag_ns"
echo "s2_misfit_pct = $&bq_misfit"
wrdata shapers_ac.txt z1 bq_h
let gain_p = real(bq_h[0])
set gain_p = $&gain_p
alter iin acmag = 0

* shaper2 offset from the rest levels, less what its gains make of its inputs
alter iinq acmag = 1
ac lin 1 10k 10k
let gain_n = real((v(outp) - v(outn))/v(s1q))
alter iinq acmag = 0
let offset_mv = 1000*($rest_diff - ($gain_p - gain_n)*($rest_s1 - $rest_s1q)/2)
echo "s2_offset_mv = $&offset_mv"

* shaper2's own output noise
noise v(qoutp,qoutn) iin dec 20 1k 1g 1
setplot previous
wrdata shaper2_noise.txt onoise_spectrum
destroy all

* largest output, shaper1 driven either way
dc iin -20u 20u 2u
let swing = v(outp) - v(outn)
let swing_max = vecmax(swing)
let swing_min = vecmin(swing)
echo "swing_max_v = $&swing_max"
echo "swing_min_v = $&swing_min"
.endc

.end

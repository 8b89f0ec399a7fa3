* pavcsa shaper2 testbench
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/shaper1.spice
.include ../spice/shaper2.spice
.include wires.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param b0=1 b1=1 b2=0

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

* trim pins
vtp0 tp0src 0 {b0*vdd}
vtp1 tp1src 0 {b1*vdd}
vtp2 tp2src 0 {b2*vdd}
rtp0 tp0src tp0 1k
rtp1 tp1src tp1 1k
rtp2 tp2src tp2 1k

.control
* Turn off the transient fallback of the operating point, so that a missing
* operating point stops the bench instead of linearising about a false one.
optran 1 1 1 0 10u 0

set code = 0
while $code lt 8
  let code = $code
  source benches/code.ngc
  reset
  echo "shaper2: code $code"

  * operating point at rest
  op
  if $sim_status ne 0
    echo "Error: no operating point at code $code"
  end
  let rest_s1 = v(s1)
  let rest_s1q = v(s1q)
  let rest_diff = v(outp) - v(outn)
  let rest_cm = (v(outp) + v(outn))/2 - v(vcm)
  let rest_bad = (abs(v(outp) - v(vdd)/2) gt 0.15) + (abs(v(outn) - v(vdd)/2) gt 0.15)
  let rest_bad = rest_bad + (v(s1) lt 0.3) + (v(s1) gt 1.0) + (v(s1q) lt 0.3) + (v(s1q) gt 1.0)
  if rest_bad gt 0
    echo "Error: the operating point at code $code is not shaper2 at rest"
  end
  set rest_s1 = $&rest_s1
  set rest_s1q = $&rest_s1q
  set rest_diff = $&rest_diff
  set rest_cm = $&rest_cm

  * transfer from the driven input to the differential output
  alter iin acmag = 1
  ac dec 40 10k 1g
  let bq_h = (v(outp) - v(outn))/v(s1)
  source benches/biquad.ngc
  let fn_mhz = bq_fn/1e6
  let lag_ns = bq_lag*1e9
  echo "fn_mhz_c$code = $&fn_mhz"
  echo "zeta_c$code = $&bq_zeta"
  echo "lag_ns_c$code = $&lag_ns"
  echo "misfit_pct_c$code = $&bq_misfit"
  alter iin acmag = 0

  * Take shaper2's own offset at the nominal code from the rest levels, less
  * what the measured gains make of the difference between its two inputs.
  if $code eq 3
    let gain_p = real(bq_h[0])
    set gain_p = $&gain_p
    echo "gain = $&bq_gain"
    alter iinq acmag = 1
    ac lin 1 10k 10k
    let gain_n = real((v(outp) - v(outn))/v(s1q))
    alter iinq acmag = 0
    let offset_mv = 1000*($rest_diff - ($gain_p - gain_n)*($rest_s1 - $rest_s1q)/2)
    let cm_mv = 1000*$rest_cm
    echo "offset_mv = $&offset_mv"
    echo "cm_mv = $&cm_mv"
  end

  let code_next = $code + 1
  set code = $&code_next
  destroy all
end
.endc

.end

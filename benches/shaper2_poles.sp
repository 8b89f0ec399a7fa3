* pavcsa shaper2 pole pair on its own
.include ../spice/inv.spice
.include ../spice/shaper2.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param b0=1 b1=1 b2=0

* Ideal bias and inputs stand for the reference and both shaper1 outputs, so
* the figures belong to shaper2 and its own wiring alone.
vsup vdd 0 {vdd}
iib2 vdd ib2 10u
vvcm vcm 0 {vdd/2}
vinp inp 0 dc 0.65 ac 1
vinn inn 0 dc 0.65

xdut vdd 0 ib2 vcm inp inn outp outp outn outn cmfb cmfb tp0 tp1 tp2 shaper2
cloadp outp 0 2p
cloadn outn 0 2p

* trim pins
vtp0 tp0 0 {b0*vdd}
vtp1 tp1 0 {b1*vdd}
vtp2 tp2 0 {b2*vdd}

.control
set op_shaper2

* Trim as the channel does: take the code whose natural frequency lies
* nearest the 6.3 MHz that code 3 gives at tt, then read the pair there.
set best_code = 3
set best_error = 1e9
set code = 0
while $code lt 9
  if $code eq 8
    set code = $best_code
    set final = 1
  end
  let code = $code
  source benches/code.ngc
  reset
  echo "shaper2_poles: code $code"
  source benches/opcheck.ngc

  * transfer from inp to the differential output
  ac dec 40 10k 1g
  let bq_h = (v(outp) - v(outn))/v(inp)
  source benches/biquad.ngc
  let fn_mhz = bq_fn/1e6
  if $?final
    let lag_ns = bq_lag*1e9
    echo "code = $code"
    echo "gain = $&bq_gain"
    echo "fn_mhz = $&fn_mhz"
    echo "zeta = $&bq_zeta"
    echo "lag_ns = $&lag_ns"
    echo "misfit_pct = $&bq_misfit"
    break
  end
  echo "fn_mhz_c$code = $&fn_mhz"
  let error = abs(fn_mhz - 6.3)
  if error lt $best_error
    set best_error = $&error
    set best_code = $code
  end
  let code_next = $code + 1
  set code = $&code_next
  destroy all
end
.endc

.end

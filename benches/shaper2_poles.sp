* pavcsa shaper2 pole pair on its own
.include ../spice/inv.spice
.include ../spice/shaper2.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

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

* trim code 3
vtp0 tp0 0 {vdd}
vtp1 tp1 0 {vdd}
vtp2 tp2 0 0

.control
set op_shaper2
source benches/opcheck.ngc

* transfer from inp to the differential output
ac dec 40 10k 1g
let bq_h = (v(outp) - v(outn))/v(inp)
source benches/biquad.ngc
let fn_mhz = bq_fn/1e6
let lag_ns = bq_lag*1e9
echo "gain = $&bq_gain"
echo "fn_mhz = $&fn_mhz"
echo "zeta = $&bq_zeta"
echo "lag_ns = $&lag_ns"
echo "misfit_pct = $&bq_misfit"
.endc

.end

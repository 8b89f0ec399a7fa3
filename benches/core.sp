* pavcsa core charge gain testbench
.include ../spice/inv.spice
.include ../spice/core.spice
.include ../spice/shaper1.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8 q=165f

* The high-range Cf as the kit models it at this corner. The sizes must follow
* core_cap and xcf5 in spice/core.spice, because the gain is judged against them.
.param unit_w=12.6 trim_w=4.4
.param cf_high={sw_cap_mim_ca*(4*(unit_w + sw_cap_mim_dw*1e6)**2 + (trim_w + sw_cap_mim_dw*1e6)**2)}

vsup vdd 0 {vdd}
iibc vdd ibc 20u

* drive the high range through the pin's source impedance
vrange rangesrc 0 {vdd}
rrange rangesrc range 1k

* inject a 4 ns charge pulse with 1 ns edges into the detector at 2 us
cdet in 0 5p
iin 0 in pwl(0 0 2u 0 2.001u {q/4n} 2.004u {q/4n} 2.005u 0)

* Both loops are closed here, as the channel closes them.
xdut vdd 0 ibc in csa csa rep rep pz pzq range core

* Load pz and pzq with the two shaper1 instances, each on its own bench bias
* and at trim code 3.
xs1 vdd 0 ib1 pz s1 s1 tp0 tp1 tp2 shaper1
xs1q vdd 0 ib1q pzq s1q s1q tp0 tp1 tp2 shaper1
iib1 vdd ib1 10u
iib1q vdd ib1q 10u
vtp0 tp0src 0 {vdd}
vtp1 tp1src 0 {vdd}
vtp2 tp2src 0 0
rtp0 tp0src tp0 1k
rtp1 tp1src tp1 1k
rtp2 tp2src tp2 1k

* read back the charge in fC and the corner's Cf in pF as voltages
vq qnode 0 {q*1e15}
vcf cfnode 0 {cf_high*1e12}

.control
tran 0.5n 3u 0 2n
meas tran charge_fc avg v(qnode) from=1u to=1.9u
meas tran cf_pf avg v(cfnode) from=1u to=1.9u

* Carry the step at csa_a back to the middle of the charge pulse from two points
* just after the ringing. Later points would make it smaller, because the triode
* feedback conducts more at a large swing and the decay slows as it shrinks.
let wave = v(csa)
let step_at = 2.0025u
let step_t1 = 2.03u
let step_t2 = 2.06u
source benches/step.ngc
let gain_high = st_step*1000/charge_fc
let gain_share_pct = 100*gain_high*cf_pf
let tau_ns = st_tau*1e9
echo "core: csa step $&st_step V, decay $&tau_ns ns, Cf $&cf_pf pF"
echo "gain_high = $&gain_high"
echo "gain_share_pct = $&gain_share_pct"
.endc

.end

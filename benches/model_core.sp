* pavcsa core block testbench for the model
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/core.spice
.include ../spice/shaper1.spice
.include wires.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* trim code, set by the model's run script
.csparam code=3
.param b0=1 b1=1 b2=0 cdet=5p rstart=1 rswitch=1

* Keep the Sparse solver, because KLU gives wrong .noise results.
.options sparse

* supply and bias
vsup vdd 0 {vdd}
xref vdd 0 ibc ib1 ib1q ib2 vcm vbg ibd reference

* Range pin. The first two changes come 5 us after a pulse, so every tail has
* died away, and the last two 2.5 us after one, for the charge that the CSA's
* remaining output adds. The low range runs from 7 to 17 us and 22.5 to 30 us.
.param lo={vdd*(rstart - rswitch*rstart)} up={vdd*(rstart + rswitch*(1 - rstart))}
vrange rangesrc 0 pwl(0 {up} 7u {up} 7.001u {lo} 17u {lo} 17.001u {up} 22.5u {up} 22.501u {lo}
+ 30u {lo} 30.001u {up})
rrange rangesrc range 1k

* trim pins
vtp0 tp0src 0 {b0*vdd}
vtp1 tp1src 0 {b1*vdd}
vtp2 tp2src 0 {b2*vdd}
rtp0 tp0src tp0 1k
rtp1 tp1src tp1 1k
rtp2 tp2src tp2 1k

* detector, full scale at 2 and 20 us on the high range and at 12 and 27.5 us on the low range
cdet in 0 {cdet}
iin 0 in pwl(0 0 2u 0 2.001u 41.25u 2.004u 41.25u 2.005u 0 12u 0 12.001u 10u 12.004u 10u 12.005u 0
+ 20u 0 20.001u 41.25u 20.004u 41.25u 20.005u 0 27.5u 0 27.501u 10u 27.504u 10u 27.505u 0)

* core, its pole-zero current read in vpz
xdut vdd 0 ibc in csa csa rep rep pz pzq range core
vpz pz pzs 0
vpzq pzq pzqs 0

* both shaper1 instances as the core's load, with the channel's wire loads
xs1 vdd 0 ib1 pzs s1 s1 tp0 tp1 tp2 shaper1
xs1q vdd 0 ib1q pzqs s1q s1q tp0 tp1 tp2 shaper1
xwires pz pzq s1 s1q 0 pavcsa_wires

* the channel's capacitor across the quiet shaper1
xcqf s1q pzqs sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
source benches/code.ngc
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
set filetype = ascii

* Run every noise analysis before the transient, whose save line would drop
* the noise vectors.
alterparam rswitch=0
foreach highrange 1 0
  alterparam rstart=$highrange
  foreach detector 2p 10p 20p
    alterparam cdet=$detector
    reset
    op
    if $sim_status ne 0
      echo "Error: no operating point, range $highrange, detector $detector"
    end
    let rest_bad = (v(s1) lt 0.3) + (v(s1) gt 1.2) + (v(s1q) lt 0.3) + (v(s1q) gt 1.2)
    let rest_bad = rest_bad + (v(csa) lt 0.3) + (v(csa) gt 1.5)
    if rest_bad gt 0
      echo "Error: the operating point is not the core at rest"
    end
    let rest_diff = v(s1) - v(s1q)
    echo "rest_s1_diff_r$highrange = $&rest_diff"
    alter @iin[acmag] = 1
    noise v(s1,s1q) iin dec 20 1k 1g 1
    setplot previous
    wrdata noise_r{$highrange}_{$detector}.txt onoise_spectrum
    destroy all
  end
end

* pulses and range changes, 5 pF
alterparam rswitch=1
alterparam rstart=1
alterparam cdet=5p
reset
save i(vpz) i(vpzq) v(s1) v(s1q) v(csa)
tran 0.2n 31u 0 1n
if $sim_status ne 0
  echo "Error: the transient did not finish"
end
wrdata core_tran.txt i(vpz) i(vpzq) v(s1) v(s1q) v(csa)
echo "core: transient written"
.endc

.end

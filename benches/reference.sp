* reference block testbench
.include ../spice/reference.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

vsup vdd 0 {vdd}

xref vdd 0 ibc ib1 ib1q ib2 vcm vbg ibd reference

* Load each bias output with a diode, as the channel does
vsense ibc ibc_load 0
xlibc ibc_load ibc_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib1q ib1q ib1q 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibd ibd ibd_load 0
xibd_load ibd_load ibd_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load vbg with four channels' gates
xgate vbg 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

.control
set num_threads=1

* Solve the operating point without the transient fallback
echo "reference: operating point"
optran 1 1 1 0 10u 0
op
if $sim_status ne 0
  echo "Error: no operating point"
end

* Refuse the zero-current state, which also solves
let ibc_ua = 1e6*i(vsense)
let ibd_ua = 1e6*i(vibd)
let vbg_now = v(vbg)
if (ibc_ua lt 5) | (vbg_now lt 0.5)
  echo "Error: the reference is in its zero-current state"
end
let vcm_v = v(vcm)
echo "vbg_v = $&vbg_now"
echo "ibc_ua = $&ibc_ua"
echo "ibd_ua = $&ibd_ua"
echo "vcm_v = $&vcm_v"
.endc

.end

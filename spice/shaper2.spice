* shaper2 bridged-T biquad

* switched shunt bank, bottom plates to vss through nfets
.subckt shaper2_shunt top vss on0 on1 on2 s=1 s0=1 s1=1 s2=1 w0=1 w1=1 w2=1
XCF top vss sky130_fd_pr__cap_mim_m3_1 w={s} l={s} $ code 0 value
XC0 top bot0 sky130_fd_pr__cap_mim_m3_1 w={s0} l={s0} $ 1 LSB
XS0 bot0 on0 vss vss sky130_fd_pr__nfet_01v8 w={w0} l=0.15 nf=1 ad={w0*0.29} as={w0*0.29} pd={2*(w0+0.29)} ps={2*(w0+0.29)}
XC1 top bot1 sky130_fd_pr__cap_mim_m3_1 w={s1} l={s1} $ 2 LSB
XS1 bot1 on1 vss vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf=1 ad={w1*0.29} as={w1*0.29} pd={2*(w1+0.29)} ps={2*(w1+0.29)}
XC2 top bot2 sky130_fd_pr__cap_mim_m3_1 w={s2} l={s2} $ 4 LSB
XS2 bot2 on2 vss vss sky130_fd_pr__nfet_01v8 w={w2} l=0.15 nf=1 ad={w2*0.29} as={w2*0.29} pd={2*(w2+0.29)} ps={2*(w2+0.29)}
.ends shaper2_shunt

* switched bridge bank, transmission gates on the virtual-ground side
.subckt shaper2_bridge out vg vdd vss on0 on1 on2 off0 off1 off2 s=1 s0=1 s1=1 s2=1
XCF out vg sky130_fd_pr__cap_mim_m3_1 w={s} l={s} $ code 0 value
XC0 out mid0 sky130_fd_pr__cap_mim_m3_1 w={s0} l={s0} $ 1 LSB
XSN0 mid0 on0 vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP0 mid0 off0 vg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 out mid1 sky130_fd_pr__cap_mim_m3_1 w={s1} l={s1} $ 2 LSB
XSN1 mid1 on1 vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 mid1 off1 vg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 out mid2 sky130_fd_pr__cap_mim_m3_1 w={s2} l={s2} $ 4 LSB
XSN2 mid2 on2 vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 mid2 off2 vg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends shaper2_bridge

.subckt shaper2 vdd vss ib2 vcm inp inn outp_a outp_f outn_a outn_f cmfb_a cmfb_f tp0 tp1 tp2

* bias from ib2
XMBN ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode at 5 uA/um, the sink density
XMBNP pbias ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the pmos diode
XMBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA/um, the tail and load density

* cascode gates
* Weak diodes set the cascode gates so that sinks and loads keep about 0.25 V.
XMBNC vcp ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPN vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and tail
XMTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3 $ 200 uA, wide for headroom at 1.0 V input common mode
XMINP foldn vgp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.4 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3 $ lvt in weak inversion for gm and a low source voltage
XMINN foldp vgn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.4 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3

* sinks, half fixed and half on cmfb_f
XMSFp foldp ib2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32 $ trimmed to take up the load and tail deficit
XMSCp foldp cmfb_f vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMSFn foldn ib2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
XMSCn foldn cmfb_f vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* folded cascodes and loads
XMCNp outp_a vcn foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ at the sink width
XMCNn outn_a vcn foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMLp loadp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ 100 uA at 1.25 uA/um
XMCPp outp_a vcp loadp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XMLn loadn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XMCPn outn_a vcp loadn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6

* wire loads
Cw_vgp vgp vss 30f
Cw_vgn vgn vss 30f
Cw_outp_a outp_a vss 50f
Cw_outn_a outn_a vss 50f

* common-mode sense
XRSP outp_f sense vss sky130_fd_pr__res_high_po w=0.35 l=1004.1 $ 1 MOhm legs load the outputs little
XRSN outn_f sense vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XCSP outp_f sense sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF bypass keeps the sense pole out of the loop
XCSN outn_f sense sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* CMFB amplifier
XMCT cmtail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 40 uA tail, 20 uA a side at balance
XMCS cmdump sense cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMCR cmfb_a vcm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMCD1 cmdump cmdump vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink density, so cmfb_f mirrors 5:1
XMCD2 cmfb_a cmfb_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim buffers
XINV0A tp0 tpb0 vdd vss pavcsa_inv
XINV0B tpb0 tpd0 vdd vss pavcsa_inv
XINV1A tp1 tpb1 vdd vss pavcsa_inv
XINV1B tpb1 tpd1 vdd vss pavcsa_inv
XINV2A tp2 tpb2 vdd vss pavcsa_inv
XINV2B tpb2 tpd2 vdd vss pavcsa_inv

* input T into vgp
XRIp1 inp np vss sky130_fd_pr__res_high_po w=0.35 l=53.3
XRIp2 np vgp vss sky130_fd_pr__res_high_po w=0.35 l=53.3
XCNp np vss tpd0 tpd1 tpd2 shaper2_shunt s=16.8 s0=5.35 s1=7.63 s2=10.85 w0=2 w1=4 w2=8

* bridged T from outn_f into vgp
XRFp1 outn_f mp vss sky130_fd_pr__res_high_po w=0.35 l=199.8
XRFp2 mp vgp vss sky130_fd_pr__res_high_po w=0.35 l=199.8
XCSp mp vss tpd0 tpd1 tpd2 shaper2_shunt s=8.66 s0=2.71 s1=3.89 s2=5.57 w0=1 w1=2 w2=4
XCBp outn_f vgp vdd vss tpd0 tpd1 tpd2 tpb0 tpb1 tpb2 shaper2_bridge s=6.9 s0=2.14 s1=3.08 s2=4.42

* input T into vgn
XRIn1 inn nn vss sky130_fd_pr__res_high_po w=0.35 l=53.3
XRIn2 nn vgn vss sky130_fd_pr__res_high_po w=0.35 l=53.3
XCNn nn vss tpd0 tpd1 tpd2 shaper2_shunt s=16.8 s0=5.35 s1=7.63 s2=10.85 w0=2 w1=4 w2=8

* bridged T from outp_f into vgn
XRFn1 outp_f mn vss sky130_fd_pr__res_high_po w=0.35 l=199.8
XRFn2 mn vgn vss sky130_fd_pr__res_high_po w=0.35 l=199.8
XCSn mn vss tpd0 tpd1 tpd2 shaper2_shunt s=8.66 s0=2.71 s1=3.89 s2=5.57 w0=1 w1=2 w2=4
XCBn outp_f vgn vdd vss tpd0 tpd1 tpd2 tpb0 tpb1 tpb2 shaper2_bridge s=6.9 s0=2.14 s1=3.08 s2=4.42

.ends shaper2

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
XMBN ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 10 uA master, 0.67 uA/um
XMBNP pbias ib2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 10 uA into the pmos diode
XMBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gates
* Weak diodes set the cascode gates so that sinks and sources keep about 0.25 V.
XMBNC vcp ib2 vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMBPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPN vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and tail
* The pair's offset reaches the output through the noise gain of 4.4, so it is
* nfet_01v8_lvt (half the mismatch of pfet_01v8_lvt) with 192 um2 of gate. Its
* 0.8 pF of gate capacitance is the reason for the low impedance of the networks.
XMTAIL tail ib2 vss vss sky130_fd_pr__nfet_01v8 w=540 l=2 nf=27 ad=156.6 as=156.6 pd=1095.66 ps=1095.66 $ 360 uA, about 0.18 V of drain room
XMINP foldn vgp tail vss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.5 nf=24 ad=111.36 as=111.36 pd=781.92 ps=781.92 $ weak inversion
XMINN foldp vgn tail vss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.5 nf=24 ad=111.36 as=111.36 pd=781.92 ps=781.92

* fold sources and cascodes
XMSp foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=460 l=2 nf=23 ad=133.4 as=133.4 pd=933.34 ps=933.34 $ 230 uA, large for matching
XMCPp outp_a vcp foldp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XMSn foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=460 l=2 nf=23 ad=133.4 as=133.4 pd=933.34 ps=933.34
XMCPn outn_a vcp foldn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* output sinks, most fixed and the rest on cmfb_f
XMCNp outp_a vcn sinkp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMSFp sinkp ib2 vss vss sky130_fd_pr__nfet_01v8 w=52 l=2 nf=4 ad=15.08 as=15.08 pd=106.32 ps=106.32 $ 35 uA
XMSCp sinkp cmfb_f vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 20 uA, small gate for the loop
XMCNn outn_a vcn sinkn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMSFn sinkn ib2 vss vss sky130_fd_pr__nfet_01v8 w=52 l=2 nf=4 ad=15.08 as=15.08 pd=106.32 ps=106.32
XMSCn sinkn cmfb_f vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* common-mode sense
XRSP outp_f sense vss sky130_fd_pr__res_high_po w=0.35 l=1004.1 $ 1 MOhm legs load the outputs little
XRSN outn_f sense vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
XCSP outp_f sense sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF bypass keeps the sense pole out of the loop
XCSN outn_f sense sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* CMFB amplifier
* The mirror load gives cmfb_a a high DC gain, so the output common mode stays
* within a few mV of vcm whatever the sink currents need. XRZ and XCZ (17 kOhm,
* 2.6 pF) put a zero near 3.6 MHz under the loop's crossing for its margin.
XMCT cmtail ib2 vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ 40 uA
XMCS cmdump sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMCR cmfb_a vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMCD1 cmdump cmdump vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMCD2 cmfb_a cmdump vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRZ cmfb_a cz vss sky130_fd_pr__res_high_po w=0.35 l=16
XCZ cz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* trim buffers
XINV0A tp0 tpb0 vdd vss pavcsa_inv
XINV0B tpb0 tpd0 vdd vss pavcsa_inv
XINV1A tp1 tpb1 vdd vss pavcsa_inv
XINV1B tpb1 tpd1 vdd vss pavcsa_inv
XINV2A tp2 tpb2 vdd vss pavcsa_inv
XINV2B tpb2 tpd2 vdd vss pavcsa_inv

* Networks at code 3: R1 2 x 29.3 kOhm, Rf 2 x 100 kOhm (gain 3.42), shunt in the
* input T 826 fF, shunt in the bridged T 220 fF, bridge 209 fF. Each shunt total
* includes its resistors' body capacitance, so R1 C stays equal to Rf C. The
* shunt banks step 11.5% and the bridge banks 7.2% of the code-3 value, because
* the OTA's input capacitance does not scale. The poles then move in 8% steps
* with a damping of 0.80 at every code. Every MIM part is 4% under those values,
* which brought the trim back to code 3 at tt once shaper1 ran at half current.
* The drawn block's wiring slowed the poles by 3.4%, and the low-range peaking
* time at ss_hot rose past 80.5 ns at code 0, so every MIM part is a further
* 4.5% smaller in area.

* input T into vgp
XRIp1 inp np vss sky130_fd_pr__res_high_po w=2 l=178.98 $ wide for matching
XRIp2 np vgp vss sky130_fd_pr__res_high_po w=2 l=178.98
XCNp np vss tpd0 tpd1 tpd2 shaper2_shunt s=15.41 s0=6.61 s1=9.4 s2=13.36 w0=2 w1=4 w2=8 $ 4.5% down for the drawn wiring

* bridged T from outn_f into vgp
XRFp1 outn_f mp vss sky130_fd_pr__res_high_po w=1 l=306.84
XRFp2 mp vgp vss sky130_fd_pr__res_high_po w=1 l=306.84
XCSp mp vss tpd0 tpd1 tpd2 shaper2_shunt s=7.66 s0=3.51 s1=5.01 s2=7.16 w0=1 w1=2 w2=4 $ 4.5% down for the drawn wiring
XCBp outn_f vgp vdd vss tpd0 tpd1 tpd2 tpb0 tpb1 tpb2 shaper2_bridge s=8.51 s0=2.49 s1=3.57 s2=5.11 $ 4.5% down for the drawn wiring

* input T into vgn
XRIn1 inn nn vss sky130_fd_pr__res_high_po w=2 l=178.98
XRIn2 nn vgn vss sky130_fd_pr__res_high_po w=2 l=178.98
XCNn nn vss tpd0 tpd1 tpd2 shaper2_shunt s=15.41 s0=6.61 s1=9.4 s2=13.36 w0=2 w1=4 w2=8 $ 4.5% down for the drawn wiring

* bridged T from outp_f into vgn
XRFn1 outp_f mn vss sky130_fd_pr__res_high_po w=1 l=306.84
XRFn2 mn vgn vss sky130_fd_pr__res_high_po w=1 l=306.84
XCSn mn vss tpd0 tpd1 tpd2 shaper2_shunt s=7.66 s0=3.51 s1=5.01 s2=7.16 w0=1 w1=2 w2=4 $ 4.5% down for the drawn wiring
XCBn outp_f vgn vdd vss tpd0 tpd1 tpd2 tpb0 tpb1 tpb2 shaper2_bridge s=8.51 s0=2.49 s1=3.57 s2=5.11 $ 4.5% down for the drawn wiring

.ends shaper2

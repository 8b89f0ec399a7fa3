* pavcsa core

* one Cf or Cpz unit
.subckt core_cap a b
xc a b sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 $ 0.33 pF unit
.ends core_cap

* one Mf, Mpz or Mb unit, bulk on vss like every other unit
* Three 15 um sections make one 45 um channel, because the nfet models stop at
* 20 um and fail at ss above 16 um. The long channel keeps the unit out of weak
* inversion, so its resistance follows threshold mismatch far less.
.subckt core_mos d g s vss
xm1 d g n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 n1 g n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3 n2 g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends core_mos

.subckt core vdd vss ibc in csa_a csa_f rep_a rep_f pz pzq range

* range buffers
* Run them from a filtered rail. The pin is static, and rangeh, rangeb and the
* T-switch's middle node would otherwise carry supply noise into the input.
xi1 range rangeb vddr vss pavcsa_inv
xi2 rangeb rangeh vddr vss pavcsa_inv
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 100 kOhm with xrr2
xrr2 rr1 vddr vss sky130_fd_pr__res_high_po w=0.35 l=50
xcrr vss vddr vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3 $ about 5 pF, corner near 300 kHz

* bias from the reference
xb0 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 20 uA diode, L of the fold sink
xb1 pd0 ibcf vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 20 uA into the source master
xb2 pd0 pd0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source master, 0.5 V overdrive like xm2
xb6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt like xm3, so the fold level tracks over corners
xb7 vbpc ibcf vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xb11 pd2 ibcf vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xb12 pd2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive, xb4 keeps 0.5 V at ff_hot
xb4 vbnc pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nfet cascode gate, wide to leave xm4 room at ff_hot

* quiet pfet cascode gate
* Hold vbpc with a capacitor and no series element. A filtered gate would let
* the Cgd of xm3 modulate its current and lower the CSA's output resistance.
xcc2 vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=10 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3 $ about 5 pF

* bias filters
* Each filter is a chain of lvt pfets with the gate on vss and the bulk on the
* filtered node. The bulk tie leaves no junction leakage on the filtered node,
* which would otherwise set a DC error through the large resistance.
xfn1 ibc vss fn1 ibcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn2 fn1 vss fn2 ibcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn3 fn2 vss fn3 ibcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn4 fn3 vss fn4 ibcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn5 fn4 vss fn5 ibcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn6 fn5 vss ibcf ibcf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 10 to 25 MOhm in all
xfp1 pd0 vss fp1 pd0f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp2 fp1 vss fp2 pd0f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp3 fp2 vss fp3 pd0f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp4 fp3 vss fp4 pd0f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp5 fp4 vss fp5 pd0f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp6 fp5 vss pd0f pd0f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ with the gates of xm2 and xr2, corner near 1.5 kHz

* Tie pd0f to vdd above the filter corner, so that the fold sources keep their
* gate-source voltage when the supply moves. The filter's well and wiring load
* pd0f towards vss.
xcc4 vdd pd0f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=10 nf=6 ad=12.2 as=12.2 pd=86.5 ps=86.5 $ about 7 pF, lvt for full inversion at 0.9 V
xfc1 vbnc vss fc1 vbncf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfc2 fc1 vss fc2 vbncf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfc3 fc2 vss vbncf vbncf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc1 vss vbncf vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3 $ about 5 pF, also holds xm6's gate against the fold swing

* Hold ibcf with its own capacitor to vss. Its gates alone left the fold sink's
* Cgd to close a loop through ibcf and pd0f, which put a right-half-plane pole
* pair near 850 Hz in the CSA's loop gain and turned its phase by 360 degrees.
xcn1 vss ibcf vss vss sky130_fd_pr__nfet_01v8 w=720 l=10 nf=36 ad=104 as=104 pd=760 ps=760 $ about 60 pF, against the fold sink family's Cgd

* start aid
* The timer charges from pd1 once the bias runs, and pon shorts the filters
* until the timer trips the inverter. At rest pon is held at vss and the timer
* node at vdd, so the aid draws no current and no switch gate follows vdd.
xt1 ptime pd1 t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2 t1 pd1 t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3 t2 pd1 t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4 t3 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 nA
xct vss ptime vss vss sky130_fd_pr__nfet_01v8 w=30 l=10 nf=3 ad=4.35 as=4.35 pd=31.9 ps=31.9 $ about 2.5 pF, outlasts a 1 ms supply ramp at ss_cold
xi3 ptime pon vdd vss pavcsa_inv
xsn ibc pon ibcf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp pd0 pon pd0f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc vbnc pon vbncf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mb current, two steps down from 20 uA
xb8 pd1 ibcf vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb9 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xb10 vgf pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ about 40 nA, unit resistance near 6 MOhm

* CSA amplifier
xm1 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1260 l=0.4 nf=63 ad=183 as=183 pd=1297 ps=1297 $ lvt for its low flicker noise, 504 um2 of gate
xm6 fold vbncf d1 vss sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=32 ad=93 as=93 pd=659 ps=659 $ input cascode, removes the Miller part of Cgd
xm2 fold pd0f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=630 l=2 nf=50 ad=91.4 as=91.4 pd=659 ps=659 $ 2.0 mA at 0.5 V overdrive for low gm
xm3 csa_a vbpc fold vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=10 ad=29 as=29 pd=206 ps=206 $ 0.2 mA folded branch
xm4 csa_a vbnc nx vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=9 ad=26.1 as=26.1 pd=185 ps=185
xm5 nx ibcf vss vss sky130_fd_pr__nfet_01v8 w=480 l=4 nf=24 ad=139.2 as=139.2 pd=974 ps=974 $ fold sink, long for low 1/f noise, wide for a low vdsat
xcc3 csa_a vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pF, margin on the high range at 5 pF with shaper1 at half current

* replica, 1:10 of the CSA amplifier
xr1 rd1 rep_f vss vss sky130_fd_pr__nfet_01v8_lvt w=126 l=0.4 nf=7 ad=37 as=37 pd=130 ps=130
xr6 rfold vbncf rd1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4 ad=9.3 as=9.3 pd=66.3 ps=66.3
xr2 rfold pd0f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=63 l=2 nf=5 ad=9.14 as=9.14 pd=65.9 ps=65.9
xr3 rep_a vbpc rfold vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr4 rep_a vbnc rnx vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=2 ad=2.61 as=2.61 pd=20.6 ps=20.6
xr5 rnx ibcf vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
xcr rep_a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, the replica's larger feedback factor

* Mb, four units matched to Mf, sets vgf
xmb1 vgf vgf rep_f vss core_mos
xmb2 vgf vgf rep_f vss core_mos
xmb3 vgf vgf rep_f vss core_mos
xmb4 vgf vgf rep_f vss core_mos

* feedback, low range unit always in
xcf1 in csa_f core_cap
xmf1 csa_f vgf in vss core_mos

* high range, three Cf units behind a T-switch held at the replica level
xs1 in rangeh tmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ well under 0.6 kOhm on
xs2 tmid rangeh cfh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xs3 tmid rangeb rep_f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the middle node when open
xcf2 cfh csa_f core_cap
xcf3 cfh csa_f core_cap
xcf4 cfh csa_f core_cap
xcf5 cfh csa_f sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 43 fF, centres the gain ratio against the low range's slower rise and the wiring of the shielded input

* high range, three Mf units beside their Cf units
* Keep the gates on vgf and switch these units through the T-switch too. Turning
* their gates off would dump their channel charge into the input at each range change.
xmf2 csa_f vgf cfh vss core_mos
xmf3 csa_f vgf cfh vss core_mos
xmf4 csa_f vgf cfh vss core_mos

* pole-zero, six units each
xcp1 csa_f pz core_cap
xcp2 csa_f pz core_cap
xcp3 csa_f pz core_cap
xcp4 csa_f pz core_cap
xcp5 csa_f pz core_cap
xcp6 csa_f pz core_cap
xmp1 csa_f vgf pz vss core_mos
xmp2 csa_f vgf pz vss core_mos
xmp3 csa_f vgf pz vss core_mos
xmp4 csa_f vgf pz vss core_mos
xmp5 csa_f vgf pz vss core_mos
xmp6 csa_f vgf pz vss core_mos

* Load the quiet shaper1 input with its own pole-zero copy from the replica
* level, so that both shaper1 instances see the same source and feedback factor.
* Its gates sit on a filtered copy of vgf. The CSA output pulls vgf through the
* gate capacitance of Mf and Mpz, and that charge must not reach pzq.
xcq1 rep_f pzq core_cap
xcq2 rep_f pzq core_cap
xcq3 rep_f pzq core_cap
xcq4 rep_f pzq core_cap
xcq5 rep_f pzq core_cap
xcq6 rep_f pzq core_cap
xmq1 rep_f vgq pzq vss core_mos
xmq2 rep_f vgq pzq vss core_mos
xmq3 rep_f vgq pzq vss core_mos
xmq4 rep_f vgq pzq vss core_mos
xmq5 rep_f vgq pzq vss core_mos
xmq6 rep_f vgq pzq vss core_mos
xfq1 vgf rep_f fq1 vgq sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfq2 fq1 rep_f fq2 vgq sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfq3 fq2 rep_f fq3 vgq sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfq4 fq3 rep_f vgq vgq sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcq vss vgq vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2


.ends core

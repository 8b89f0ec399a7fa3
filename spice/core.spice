* pavcsa core

* one Cf or Cpz unit
.subckt core_cap a b
xc a b sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 $ 0.33 pF unit
.ends core_cap

* one Mf, Mpz or Mb unit, bulk on vss like every other unit
.subckt core_mos d g s vss
xm d g s vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode unit, about 6 MOhm
.ends core_mos

.subckt core vdd vss ibc in csa_a csa_f rep_a rep_f pz pzq range

* range buffers
xi1 range rangeb vdd vss pavcsa_inv
xi2 rangeb rangeh vdd vss pavcsa_inv

* bias from the reference
xb0 ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 20 uA diode
xb1 pd0 ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 20 uA into the pfet master
xb2 pd0 pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ pfet mirror master
xb3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet cascode gate, 2.8 times the master's overdrive
xb4 vbnc pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 20 uA into the cascode diode
xb6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ low-voltage pfet cascode gate
xb7 vbpc ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 20 uA into the cascode diode

* Mb current, two 1:40 steps down to about 25 nA
xb8 pd1 ibc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ first 1:40 step
xb9 pd1 pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xb10 vgf pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ second 1:40 step

* CSA amplifier
xm1 fold in vss vss sky130_fd_pr__nfet_01v8 w=1260 l=0.4 nf=63 ad=183 as=183 pd=1297 ps=1297 $ gate area 504 um2 for 1/f noise
xm2 fold pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=840 l=1 nf=42 ad=244 as=244 pd=864 ps=864 $ 1.9 mA source, long for output resistance
xm3 csa_a vbpc fold vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=20 ad=116 as=116 pd=412 ps=412 $ 0.6 mA folded branch, fold-node gain near 4
xm4 csa_a vbnc nx vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=6 ad=35 as=35 pd=124 ps=124
xm5 nx ibc vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=35 as=35 pd=124 ps=124 $ fold sink, 1:30 of xb0

* replica, 1:10 of the CSA amplifier
xr1 rfold rep_f vss vss sky130_fd_pr__nfet_01v8 w=126 l=0.4 nf=7 ad=37 as=37 pd=130 ps=130
xr2 rfold pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=1 nf=4 ad=24 as=24 pd=86 ps=86
xr3 rep_a vbpc rfold vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=41.2 ps=41.2
xr4 rep_a vbnc rnx vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.5 as=3.5 pd=24.6 ps=24.6
xr5 rnx ibc vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.5 as=3.5 pd=24.6 ps=24.6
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

* high range, three Mf units whose gates go to vgf or to vss
xs4 vgfh rangeh vgf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 vgfh rangeb vgf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 vgfh rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2 csa_f vgfh in vss core_mos
xmf3 csa_f vgfh in vss core_mos
xmf4 csa_f vgfh in vss core_mos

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
xcq1 rep_f pzq core_cap
xcq2 rep_f pzq core_cap
xcq3 rep_f pzq core_cap
xcq4 rep_f pzq core_cap
xcq5 rep_f pzq core_cap
xcq6 rep_f pzq core_cap
xmq1 rep_f vgf pzq vss core_mos
xmq2 rep_f vgf pzq vss core_mos
xmq3 rep_f vgf pzq vss core_mos
xmq4 rep_f vgf pzq vss core_mos
xmq5 rep_f vgf pzq vss core_mos
xmq6 rep_f vgf pzq vss core_mos

.ends core

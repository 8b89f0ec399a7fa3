* shaper1 charge amplifier

.subckt shaper1 vdd vss ib in out_a out_f tp0 tp1 tp2

* bias from ib
XMBIAS ib ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode for 10 uA, large for matching
XMBIASP bias_p ibf vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2 $ 1:4, 40 uA into the pmos diode
XMDIODEP bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ pmos diode, ratio 3:1 to the fold source
XMBIASPC casc_p ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA for the pmos cascode gate
XMDIODEPC casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode puts the cascode gate low enough to keep the fold source saturated
XMBIASNC casc_n bias_pf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA for the nmos cascode gate
XMDIODENC casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ density of the core's xb3, so the input cascodes match

* bias filters
* Lvt pfet chains with the gate on vss and the bulk on the filtered node, as in the core.
XFN1 ib vss fn1 ibf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN2 fn1 vss ibf ibf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP1 bias_p vss fp1 bias_pf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP2 fp1 vss fp2 bias_pf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP3 fp2 vss bias_pf bias_pf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFC1 casc_n vss casc_nf casc_nf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFC2 casc_p vss casc_pf casc_pf sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN1 vss ibf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP1 vdd bias_pf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XCC1 vss casc_nf vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCC2 vdd casc_pf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start aid, as in the core
XMTIMER1 ptime bias_p t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTIMER2 t1 bias_p t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTIMER3 t2 bias_p t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTIMER4 t3 bias_p t4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTIMER5 t4 bias_p t5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTIMER6 t5 bias_p t6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTIMER7 t6 bias_p t7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTIMER8 t7 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3 nA from the pmos diode
XCTIMER vss ptime vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ about 5 pF, outlasts a 1 ms supply ramp at ss_cold
XINVPON ptime pon vdd vss pavcsa_inv
XSN ib pon ibf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP bias_p pon bias_pf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCN casc_n pon casc_nf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCP casc_p pon casc_pf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input device and fold
XMIN d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=63 l=0.4 nf=7 ad=18.5 as=18.5 pd=65 ps=65 $ half the replica input at its current density, so in and pz sit alike
XMINC fold casc_nf d1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.65 as=4.65 pd=33.15 ps=33.15 $ half the replica's input cascode
XMSOURCE fold bias_pf vdd vdd sky130_fd_pr__pfet_01v8 w=95.2 l=1 nf=12 ad=13.8 as=13.8 pd=103 ps=103 $ 115 uA, ratio trimmed to put in and pz within 1 mV
XMCASCP out_a casc_pf fold vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 20 uA folded cascode

* output sink
XMCASCN out_a casc_nf sink vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSINK sink ibf vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA

* trim buffers
XINV0 tp0 tp0_inv vdd vss pavcsa_inv
XBUF0 tp0_inv tp0_buf vdd vss pavcsa_inv
XINV1 tp1 tp1_inv vdd vss pavcsa_inv
XBUF1 tp1_inv tp1_buf vdd vss pavcsa_inv
XINV2 tp2 tp2_inv vdd vss pavcsa_inv
XBUF2 tp2_inv tp2_buf vdd vss pavcsa_inv

* feedback resistor R1
XRBASE1 out_f r1_base1 vss sky130_fd_pr__res_high_po w=1 l=51.42 $ code 0 value in the five drawn units, 86.6 kOhm with their heads
XRBASE2 r1_base1 r1_base2 vss sky130_fd_pr__res_high_po w=1 l=51.42
XRBASE3 r1_base2 r1_base3 vss sky130_fd_pr__res_high_po w=1 l=51.42
XRBASE4 r1_base3 r1_base4 vss sky130_fd_pr__res_high_po w=1 l=51.42
XRBASE5 r1_base4 r1_a vss sky130_fd_pr__res_high_po w=1 l=51.42
XRSEG4 r1_a r1_b vss sky130_fd_pr__res_high_po w=1 l=50.17 $ 4 LSB, 16.2 kOhm
XRSEG2 r1_b r1_c vss sky130_fd_pr__res_high_po w=1 l=25.20 $ 2 LSB, 8.1 kOhm
XRSEG1 r1_c in vss sky130_fd_pr__res_high_po w=1 l=12.71 $ 1 LSB, 4.06 kOhm

* segment shorts, closed while the bit is low
XMSHORTN2 r1_a tp2_inv r1_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on resistance well below one LSB
XMSHORTP2 r1_a tp2_buf r1_b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ pairs with the nmos near 1 V
XMSHORTN1 r1_b tp1_inv r1_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on resistance well below one LSB
XMSHORTP1 r1_b tp1_buf r1_c vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ pairs with the nmos near 1 V
XMSHORTN0 r1_c tp0_inv in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on resistance well below one LSB
XMSHORTP0 r1_c tp0_buf in vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ pairs with the nmos near 1 V

* feedback capacitor C1
XCBASE out_f in sky130_fd_pr__cap_mim_m3_1 w=13.083 l=13.083 $ code 0 value, 350 fF
XCSEG1 out_f c1_0 sky130_fd_pr__cap_mim_m3_1 w=2.883 l=2.883 $ 1 LSB, 15.9 fF
XCSEG2 out_f c1_1 sky130_fd_pr__cap_mim_m3_1 w=4.038 l=4.038 $ 2 LSB, 31.8 fF
XCSEG4 out_f c1_2 sky130_fd_pr__cap_mim_m3_1 w=5.610 l=5.610 $ 4 LSB, 63.6 fF

* bank switches on the in side
* Ground an unused bank so that its plate never floats at the summing node.
XMBANKN0 c1_0 tp0_buf in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series resistance negligible against R1
XMBANKP0 c1_0 tp0_inv in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to limit charge injection into in
XMBANKG0 c1_0 tp0_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the idle bank, minimum
XMBANKN1 c1_1 tp1_buf in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series resistance negligible against R1
XMBANKP1 c1_1 tp1_inv in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to limit charge injection into in
XMBANKG1 c1_1 tp1_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the idle bank, minimum
XMBANKN2 c1_2 tp2_buf in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series resistance negligible against R1
XMBANKP2 c1_2 tp2_inv in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small to limit charge injection into in
XMBANKG2 c1_2 tp2_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the idle bank, minimum

.ends shaper1

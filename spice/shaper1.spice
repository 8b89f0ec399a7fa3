* shaper1 charge amplifier

.subckt shaper1 vdd vss ib in out_a out_f tp0 tp1 tp2

* bias from ib
XMBIAS ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for 10 uA, L=1 for mirror accuracy
XMBIASP bias_p ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1, 10 uA into the pmos diode
XMDIODEP bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos diode, ratio 1:19 to the fold source
XMBIASPC casc_p ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA for the pmos cascode gate
XMDIODEPC casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode puts the cascode gate low enough to keep the fold source saturated
XMBIASNC casc_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA for the nmos cascode gate
XMDIODENC casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode keeps the sink above its saturation voltage

* input device and fold
XMIN fold in vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.4 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5 $ CSA input density, 1.04 uA/um at 130 uA
XMSOURCE fold bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6 $ 190 uA, ratio trimmed for the short drain swing
XMCASCP out_a casc_p fold vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ 60 uA folded cascode, low fold node capacitance

* output sink
XMCASCN out_a casc_n sink vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ cascode for 60 uA
XMSINK sink ib vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=6 ad=7.54 as=7.54 pd=55.48 ps=55.48 $ 60 uA, ratio trimmed for the low drain voltage

* trim buffers
XINV0 tp0 tp0_inv vdd vss pavcsa_inv
XBUF0 tp0_inv tp0_buf vdd vss pavcsa_inv
XINV1 tp1 tp1_inv vdd vss pavcsa_inv
XBUF1 tp1_inv tp1_buf vdd vss pavcsa_inv
XINV2 tp2 tp2_inv vdd vss pavcsa_inv
XBUF2 tp2_inv tp2_buf vdd vss pavcsa_inv

* feedback resistor R1
XRBASE out_f r1_a vss sky130_fd_pr__res_high_po w=1 l=269.84 $ code 0 value, 89.3 kOhm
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

* wire loads
Cw_in in vss 30f
Cw_out_a out_a vss 30f

.ends shaper1

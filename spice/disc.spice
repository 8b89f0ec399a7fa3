* Discriminator

* the DAC's amplifier loop left open at dac_a (amplifier) and dac_f (pass gates)
.subckt disc_open vdd vss inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit dac_a dac_f

* Bias from ibd
xnbias ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2 uA, 4 um fingers like every sink below

* Input pair
* Each pair has a sink on each side and Rs between its sources, so the pair's
* transfer is set by Rs and the trip point compares like pairs.
xinp xa inp sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ W/L 8 at 32 um2 for the offset budget and alike compression at the top codes
xinn xb inn sb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xras sa sb vss sky130_fd_pr__res_high_po w=2 l=314 $ 50 kOhm, 0.5 V at 10 uA, 2 um wide so both pairs keep one transfer
xtaila sa ibd vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 10 uA, 320 um2 because its mismatch times I Rs is offset
xtailb sb ibd vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* Threshold pair
xthp xb thp sc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ copy of the input pair
xthn xa thn sd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrbs sc sd vss sky130_fd_pr__res_high_po w=2 l=314 $ same Rs as the input pair
xtailc sc ibd vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
xtaild sd ibd vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* Shared loads
* Poly loads match better than any PMOS load of this size. At the trip point
* each carries 20 uA at every code.
xrla vdd xa vss sky130_fd_pr__res_high_po w=1 l=113.3 $ 36 kOhm, 1 um wide so its own capacitance keeps the output pole fast
xrlb vdd xb vss sky130_fd_pr__res_high_po w=1 l=113.3

* Second stage
xgain_x gd xa sg vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um2, its gate and the loads set the preamplifier's pole near 3 ns
xgain_y out2 xb sg vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xgain_tail sg ibd vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 12 uA for the delay through the channel at ss_cold
xload_d gd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for room at 1.7 V, L=1 for the mirror's pole, L=2 was 4 ns slower
xload_o out2 gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output stage, held low by en
xpen vden en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout out3 out2 vden vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xload_d against the 2 uA sink, so it turns on near the pair's balance
xout_sink out3 ibd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2 uA
xnen out3 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en en en_b vdd vss pavcsa_inv
xinv_hit out3 hit_b vdd vss pavcsa_inv
xinv_buf hit_b hit vdd vss pavcsa_inv

* DAC current reference
* The amplifier holds vbg across xrref. Its output moves the lvt pass device
* and a copy, and the copy's current sets the gate of the DAC's PMOS units.
xota_r ota_d vr ota_s vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_g dac_a vbg ota_s vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_tail ota_s ibd vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xota_ld ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the output above the tail at 1.7 V
xota_lo dac_a ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass vr dac_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 0.64 uA into xrref, 128 um2 because its match to xcopy sets the LSB
xcopy nref dac_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xrref vr vss vss sky130_fd_pr__res_high_po w=0.35 l=1913 $ 1.92 MOhm, 19.2 times xrop, a 2 mV LSB from the bandgap's 1.23 V
xcm dac_f cmz sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF Miller capacitor across xpass, about 0.5 MHz crossing
xrz cmz vr vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm, several times 1/gm of xpass, puts the zero in the left half plane
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 64 um2, with xnmaster a part of the LSB
xnmaster pgate nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmaster_t pmaster pgate vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12 $ 64 units
xmaster_b pgate pgate pmaster vdd sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12

* DAC units
* A unit is two W=2 L=20 fingers in series, 10 nA at 80 um2 for about 0.6%
* mismatch. Each bit is steered to thp when set and to thn when clear.
xu0t u0m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu0b u0 pgate u0m vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1t u1m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xu1b u1 pgate u1m vdd sky130_fd_pr__pfet_01v8 w=4 l=20 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xu2t u2m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xu2b u2 pgate u2m vdd sky130_fd_pr__pfet_01v8 w=8 l=20 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xu3t u3m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=20 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xu3b u3 pgate u3m vdd sky130_fd_pr__pfet_01v8 w=16 l=20 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xu4t u4m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=20 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xu4b u4 pgate u4m vdd sky130_fd_pr__pfet_01v8 w=32 l=20 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xu5t u5m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=20 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
xu5b u5 pgate u5m vdd sky130_fd_pr__pfet_01v8 w=64 l=20 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
xu6t u6m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12
xu6b u6 pgate u6m vdd sky130_fd_pr__pfet_01v8 w=128 l=20 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12
xu7t u7m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=20 nf=128 ad=74.24 as=74.24 pd=586.24 ps=586.24
xu7b u7 pgate u7m vdd sky130_fd_pr__pfet_01v8 w=256 l=20 nf=128 ad=74.24 as=74.24 pd=586.24 ps=586.24

* Steer the bits
xinv0 th0 th0_b vdd vss pavcsa_inv
xinv1 th1 th1_b vdd vss pavcsa_inv
xinv2 th2 th2_b vdd vss pavcsa_inv
xinv3 th3 th3_b vdd vss pavcsa_inv
xinv4 th4 th4_b vdd vss pavcsa_inv
xinv5 th5 th5_b vdd vss pavcsa_inv
xinv6 th6 th6_b vdd vss pavcsa_inv
xinv7 th7 th7_b vdd vss pavcsa_inv
xs0p thp th0_b u0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0n thn th0 u0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p thp th1_b u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n thn th1 u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p thp th2_b u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n thn th2 u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p thp th3_b u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n thn th3 u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p thp th4_b u4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n thn th4 u4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p thp th5_b u5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5n thn th5 u5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p thp th6_b u6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6n thn th6 u6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7p thp th7_b u7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7n thn th7 u7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Offset of 172.5 units
* With the hysteresis current's 2.5 units on thp the threshold is zero at code 40.
xkt km pgate vdd vdd sky130_fd_pr__pfet_01v8 w=344 l=20 nf=172 ad=99.76 as=99.76 pd=788.0 ps=788.0
xkht khm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit
xkhb thp pgate khm vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb thp pgate km vdd sky130_fd_pr__pfet_01v8 w=344 l=20 nf=172 ad=99.76 as=99.76 pd=788.0 ps=788.0

* Hysteresis of 2.5 units, steered by hit
xht hm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 units in one finger, 2 left 1.8 mV at code 250 at ss_hot
xhb hu pgate hm vdd sky130_fd_pr__pfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshp thp hit hu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshn thn hit_b hu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cancel the switches' charge
* The switches' gate charge reaches thp and thn at once, against the steering,
* and the 25 nA hysteresis current needs tens of ns to outweigh it, so a slow
* input made hit chatter at ss_cold. Half-size dummies on the opposite phase
* return that charge.
xdhp thp hit_b thp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdhn thn hit thn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC output resistors
* 430 units of 10 nA in xrc put the threshold's common mode near 0.9 V.
xrop thp dac_c vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ 100 kOhm, 1 mV a unit
xron thn dac_c vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xrc dac_c vss vss sky130_fd_pr__res_high_po w=0.35 l=158 $ 159 kOhm
.ends disc_open

* the discriminator, DAC loop closed
.subckt disc vdd vss inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit
xopen vdd vss inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit dac dac disc_open
.ends disc

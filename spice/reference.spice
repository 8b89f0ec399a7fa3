* Beta-multiplier bias reference

.subckt reference vdd vss ibc ib1 ib1q ib2 vcm vbg ibd

* Set the core current
* Each branch carries 10 uA, set by the 4:1 NMOS ratio and the poly resistor.
* The pair, the PMOS mirror and the resistor are large, because their mismatch
* sets the spread of every bias current and so of the channel's power.
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ unit, long L for low lambda
xnbeta pbias nbias rtop vss sky130_fd_pr__nfet_01v8 w=128 l=8 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28 $ four units, beta ratio 4
xrbeta rtop vss vss sky130_fd_pr__res_high_po w=2.85 l=60.8 $ length trimmed for 10 uA at tt, wide for matching
xpleft left_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ unit PMOS, 0.17 V vdsat
xpleft_cas nbias pcas left_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.4 ps=34.4 $ cascode, removes supply dependence
xpright right_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ unit PMOS, matches xpleft
xpright_cas pbias pcas right_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.4 ps=34.4 $ wide-swing diode through the cascode

* Bias the cascode gates
xncas_sink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ copy of xndiode, 10 uA
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L one eighth of unit, leaves about 0.18 V over vdsat

* Mirror the bias outputs
xpibc ibc_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28 $ two units for 20 uA
xpibc_cas ibc pcas ibc_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ cascode, two units
xpib1 ib1_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ one unit for 10 uA
xpib1_cas ib1 pcas ib1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.4 ps=34.4 $ cascode, one unit
xpib1q ib1q_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ one unit for 10 uA
xpib1q_cas ib1q pcas ib1q_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.4 ps=34.4 $ cascode, one unit
xpib2 ib2_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ one unit for 10 uA
xpib2_cas ib2 pcas ib2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.4 ps=34.4 $ cascode, one unit

* Start the core
* The sense node is held low while the core is off, so xpkick pushes current into nbias.
* Once running, xpsense lifts it to vdd and the kick device is cut off.
xpsense sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ one unit, 10 uA outruns the pull-down
xnpull sense vdd stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, about 1.8 uA with xnpull_stack
xnpull_stack stack vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two L=16 in series because L=20 stops the ss transient at t=0
xpkick nbias sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt keeps it off when sense is high

* Divide the supply for vcm
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm, 3 uA
xrbottom vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=300 $ matches xrtop
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF filters supply noise on vcm

* Threshold voltage and bias for the discriminator
xbandgap vdd vss vbg ibd bandgap

.ends reference

* Bandgap with its amplifier loop open between bg_a and bg_f
.subckt bandgap_open vdd vss vbg ibd bg_a bg_f

* Set the PTAT current
* The amplifier holds the 1x emitter and the top of the ptat resistor at one
* level, so the resistor carries the VT ln 8 of the 1:8 pair, about 1 uA.
xpcore_a emitter_a bg_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ unit, 1 uA, weak inversion for room at ss_cold and 1.7 V, large for matching
xpcore_b ptat_top bg_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ unit, matches xpcore_a
xqa vss vss emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 1x, centre of the 3x3 array
xrptat ptat_top emitter_b vss sky130_fd_pr__res_high_po w=0.69 l=114 $ three 38 um units, sets 1 uA
xqb1 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 8x, ring around xqa
xqb2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40

* Add the PTAT drop to a third emitter
xpout vbg bg_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ unit copy of the core current
xrout vbg tap vss sky130_fd_pr__res_high_po w=0.69 l=1140 $ 30 units, with xrtap 31/3 of xrptat for the flattest vbg about 27 C
xrtap tap emitter_out vss sky130_fd_pr__res_high_po w=0.69 l=38 $ one unit, puts tap about 20 mV over the emitter for the ibd cascode
xqout vss vss emitter_out sky130_fd_pr__pnp_05v5_W3p40L3p40 $ matches xqa
xcvbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.9 pF, pole near 150 kHz with the 0.55 MOhm source

* Mirror the PTAT bias output
xpibd ibd_mid bg_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 $ two units, 2 uA
xpibd_cas ibd tap ibd_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ cascode, gate on tap leaves xpibd 0.24 V or more

* Amplify the difference of the two branches
* The 1:8 side drives the diode of the load mirror, so a rise of ptat_top over
* emitter_a raises bg_a and cuts the current.
xnin_b load_diode ptat_top tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ weak inversion, large because vbg sees 10 times its offset
xnin_a bg_a emitter_a tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches xnin_b
xpload load_diode load_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ core density at 0.5 uA, so bg_a rests at the gate level of the core
xpload_out bg_a load_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ matches xpload
xntail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, low vdsat for the pair's sources at ss_cold
xntail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xntail
xptail tail_gate bg_f vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ half unit, 0.5 uA
xcomp bg_a vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.3 pF, dominant pole

* Start the core
* With vbg low, the weak pull-up holds sense high and xnkick pulls the mirror
* gates down. Once vbg passes the threshold of xnsense, sense falls to vss and
* xnkick is off, so no start-up current reaches the core.
xpstart1 sense vss start_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.2 uA with the two below
xpstart2 start_mid1 vss start_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpstart3 start_mid2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsense sense vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up once vbg is up
xnkick bg_f sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up device

.ends bandgap_open

* Bandgap, loop closed
.subckt bandgap vdd vss vbg ibd
xopen vdd vss vbg ibd bg bg bandgap_open
.ends bandgap

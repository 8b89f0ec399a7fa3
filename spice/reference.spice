* Beta-multiplier bias reference

.subckt reference vdd vss ibc ib1 ib1q ib2 vcm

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

.ends

* pair, extracted by Magic
.subckt pair vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=0.4 ps=3 w=2 l=0.5
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=1.2 ps=8 w=2 l=0.5
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=1
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=1
X5 vdd in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=1
X6 out vss vss sky130_fd_pr__res_high_po_0p35 l=30
C0 out vss 1.5f
.ends pair
.subckt copy vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2 l=0.5
.ends copy

* pair, extracted by Magic
.subckt pair vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 l=0.5
.ends pair

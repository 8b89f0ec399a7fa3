* pavcsa channel

* every loop pair left open, for the loop testbench
.subckt pavcsa_open vdd vss in range tp0 tp1 tp2 th0 th1 th2 th3 th4 th5 th6 th7 en outp outn hit
+ csa_a csa_f rep_a rep_f s1_a s1_f s1q_a s1q_f outp_f outn_f cmfb_a cmfb_f
xref vdd vss ibc ib1 ib1q ib2 vcm vbg ibd reference
xcore vdd vss ibc in csa_a csa_f rep_a rep_f pz pzq range core
xs1 vdd vss ib1 pz s1_a s1_f tp0 tp1 tp2 shaper1
xs1q vdd vss ib1q pzq s1q_a s1q_f tp0 tp1 tp2 shaper1
xs2 vdd vss ib2 vcm s1_a s1q_a outp outp_f outn outn_f cmfb_a cmfb_f tp0 tp1 tp2 shaper2
xdisc vdd vss outp outn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit disc

* quiet shaper1 held near unity gain in the shaping band
xcqf s1q_f pzq sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends pavcsa_open

* the channel, loops closed
.subckt pavcsa vdd vss in range tp0 tp1 tp2 th0 th1 th2 th3 th4 th5 th6 th7 en outp outn hit
xopen vdd vss in range tp0 tp1 tp2 th0 th1 th2 th3 th4 th5 th6 th7 en outp outn hit
+ csa csa rep rep s1 s1 s1q s1q outp outn cmfb cmfb pavcsa_open
.ends pavcsa

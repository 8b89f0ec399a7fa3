* Hand-written test input: a behavioural discriminator whose hit never rises

.subckt disc vdd vss inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit
rhit hit vss 1k
rbd ibd vss 100k
rbg vbg vss 1meg
.ends

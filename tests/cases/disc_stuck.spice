* Hand-written test input: a behavioural discriminator whose hit never rises

.subckt disc vdd vss inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit
rhit hit vss 1k
rbd ibd vss 100k
rbg vbg vss 1meg
.ends

* reference that the testbench places, a 1.2 V source and 2 uA into a resistor
.subckt reference vdd vss ibc ib1 ib1q ib2 vcm vbg ibd
vref vbg vss 1.2
iout vdd ibd 2u
rload ibd vss 300k
.ends reference

* Hand-written test input: a behavioural discriminator with a known trip point of
* 1.5 mV + (code - 40) x 2.1 mV, 3.3 mV of hysteresis and a 5 ns delay

.subckt disc vdd vss inp inn ibd vbg th0 th1 th2 th3 th4 th5 th6 th7 en hit
* code from the pins
bcode code vss v = {u(v(th0,vss) - v(vdd,vss)/2) + 2*u(v(th1,vss) - v(vdd,vss)/2)
+ + 4*u(v(th2,vss) - v(vdd,vss)/2) + 8*u(v(th3,vss) - v(vdd,vss)/2)
+ + 16*u(v(th4,vss) - v(vdd,vss)/2) + 32*u(v(th5,vss) - v(vdd,vss)/2)
+ + 64*u(v(th6,vss) - v(vdd,vss)/2) + 128*u(v(th7,vss) - v(vdd,vss)/2)}

* comparator, its threshold lowered by the hysteresis while it is high
bthr thr vss v = {1.5m + (v(code,vss) - 40)*2.1m - 3.3m*v(state,vss)}
bcmp cmp vss v = {0.5 + 0.5*tanh(2e5*(v(inp,inn) - v(thr,vss)))}
rstate cmp state 1k
cstate state vss 10f

* delay of RC ln 2 = 5 ns to the half-supply crossing of hit
rdelay cmp late 1k
cdelay late vss 7.2135p
bhit hit vss v = {v(vdd,vss)*(0.5 + 0.5*tanh(200*(v(late,vss) - 0.5)))*u(v(en,vss) - v(vdd,vss)/2)}

* bias and reference loads
rbd ibd vss 100k
rbg vbg vss 1meg
.ends

* reference that the testbench places, a 1.2 V source and 2 uA into a resistor
.subckt reference vdd vss ibc ib1 ib1q ib2 vcm vbg ibd
vref vbg vss 1.2
iout vdd ibd 2u
rload ibd vss 300k
.ends reference

* peak of a coarse gaussian
* A gaussian pulse sampled every 2 ns peaks at 2.0734 us with 0.5 V, and a
* larger pulse after the window must be ignored.
.param tpeak=2.0734u width=30n
bwave w 0 v = {0.5*exp(-((time - tpeak)/width)**2) + 0.9*exp(-((time - 2.6u)/width)**2)}
rload w 0 1k
.control
tran 2n 3u 1.8u 2n
let wave = v(w)
let pk_from = 2u
let pk_to = 2.3u
source benches/peak.ngc
let peak_time = pk_t
let peak_value = pk_v
print peak_time peak_value
.endc
.end

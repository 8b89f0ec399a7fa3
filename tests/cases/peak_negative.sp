* peak of a negative pulse
* A pulse that falls by 0.5 V has its largest sample on the baseline, not at
* the pulse, so the peak must be found near 0 V and not at -0.5 V.
bwave w 0 v = {-0.5*exp(-((time - 2.0734u)/30n)**2)}
rload w 0 1k
.control
tran 2n 2.4u 1.8u 2n
let wave = v(w)
let pk_from = 2u
let pk_to = 2.3u
source benches/peak.ngc
let peak_value = pk_v
print peak_value
.endc
.end

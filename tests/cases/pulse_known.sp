* shaped pulse with known figures
* On a 0.1 V baseline, a 0.5 V pulse peaks 70 ns after 2 us, dips by 10 mV at
* 2.2 us and bumps by 4 mV at 2.6 us: undershoot 2.0%, tail 0.8%.
bwave w 0 v = {0.1 + 0.5*exp(-((time - 2.07u)/30n)**2) - 0.01*exp(-((time - 2.2u)/30n)**2)
+ + 0.004*exp(-((time - 2.6u)/50n)**2)}
rload w 0 1k
.control
tran 2n 4.4u 0 2n
let wave = v(w)
let pulse_at = 2u
let pulse_end = 4.4u
source benches/pulse.ngc
let amplitude = pl_amp
let baseline = pl_base
let peaking_ns = pl_tp
let undershoot_pct = pl_under
let tail_pct = pl_tail
print amplitude baseline peaking_ns undershoot_pct tail_pct
.endc
.end

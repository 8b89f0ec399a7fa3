* falling step with known size
* A 0.1 V step at 2 us on a 0.6 V baseline decays with 480 ns. It rises in
* 5 ns, overshoots by 8 mV and rings out within 50 ns.
bwave w 0 v = {0.6 - u(time - 2u)*(0.1*(1 - exp(-(time - 2u)/1n))*exp(-(time - 2u)/480n)
+ + 0.008*sin((time - 2u)*2*pi/20n)*exp(-(time - 2u)/10n))}
rload w 0 1k
.control
tran 0.5n 3u 0 0.5n
let wave = v(w)
let step_at = 2u
let step_t1 = 2.1u
let step_t2 = 2.3u
source benches/step.ngc
let step = st_step
let tau_ns = st_tau*1e9
print step tau_ns
.endc
.end

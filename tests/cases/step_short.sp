* falling step with a short decay
* A 40 mV step at 1 us on a 0.9 V baseline decays with 150 ns.
bwave w 0 v = {0.9 - u(time - 1u)*0.04*(1 - exp(-(time - 1u)/2n))*exp(-(time - 1u)/150n)}
rload w 0 1k
.control
tran 0.5n 1.6u 0 0.5n
let wave = v(w)
let step_at = 1u
let step_t1 = 1.05u
let step_t2 = 1.2u
source benches/step.ngc
let step = st_step
let tau_ns = st_tau*1e9
print step tau_ns
.endc
.end

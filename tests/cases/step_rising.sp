* rising step
* The same step with its sign swapped must be refused.
bwave w 0 v = {0.6 + u(time - 2u)*0.1*(1 - exp(-(time - 2u)/1n))*exp(-(time - 2u)/480n)}
rload w 0 1k
.control
tran 0.5n 3u 0 0.5n
let wave = v(w)
let step_at = 2u
let step_t1 = 2.1u
let step_t2 = 2.3u
source benches/step.ngc
let step = st_step
print step
.endc
.end

* no waveform given
bwave w 0 v = {0.6 - u(time - 2u)*0.1*exp(-(time - 2u)/480n)}
rload w 0 1k
.control
tran 0.5n 3u 0 0.5n
let step_at = 2u
let step_t1 = 2.1u
let step_t2 = 2.3u
source benches/step.ngc
let step = st_step
print step
.endc
.end

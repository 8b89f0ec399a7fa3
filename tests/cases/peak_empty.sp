* peak window outside the run
bwave w 0 v = {exp(-((time - 2.0734u)/30n)**2)}
rload w 0 1k
.control
tran 2n 2.4u 1.8u 2n
let wave = v(w)
let pk_from = 3u
let pk_to = 3.3u
source benches/peak.ngc
print pk_t
.endc
.end

* transfer never computed
vin a 0 dc 0 ac 1
rl a 0 1k
.control
ac dec 40 10k 1g
source benches/biquad.ngc
let fn = bq_fn
print fn
.endc
.end

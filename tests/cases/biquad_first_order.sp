* one real pole and no pair
vin a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 30p
.control
ac dec 40 10k 1g
let bq_h = v(b)/v(a)
source benches/biquad.ngc
let fn = bq_fn
print fn
.endc
.end

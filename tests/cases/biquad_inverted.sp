* inverting pole pair
* The known pair through a buffer of gain -3.7.
vin a 0 dc 0 ac 1
rs a b 52.18194855
ls b c 1.06365459178u
cs c 0 1n
ebuf d 0 c 0 -3.7
rl d e 1k
cl e 0 3p
.control
ac dec 40 10k 1g
let bq_h = v(e)/v(a)
source benches/biquad.ngc
let gain = bq_gain
let fn = bq_fn
print gain fn
.endc
.end

* hits with known edges
vwave w 0 pwl(0 0 0.98u 0 1.18u 0.2)
rwave w 0 1k
vhit h 0 pwl(0 0 1.004u 0 1.006u 1.8 1.504u 1.8 1.506u 0 3u 0 3.002u 1.8 3.1u 1.8 3.102u 0
+ 12u 0 12.002u 1.8 12.1u 1.8 12.102u 0)
rhit h 0 1k
.control
tran 1n 13u
let wave = v(w)
let hitv = v(h)
let ht_half = 0.9
let ht_level = 0.02
let ht_from = 0.5u
let ht_to = 10u
let ht_need_delay = 1
let ht_need_width = 1
source benches/hits.ngc
let delay_ns = ht_delay*1e9
let width_ns = ht_width*1e9
print ht_count delay_ns width_ns
.endc
.end

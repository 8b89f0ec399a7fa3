* hit that idles high
vwave w 0 pwl(0 0 0.98u 0 1.18u 0.2)
rwave w 0 1k
vhit h 0 pwl(0 1.8 1.004u 1.8 1.006u 0 1.504u 0 1.506u 1.8)
rhit h 0 1k
.control
tran 1n 3u
let wave = v(w)
let hitv = v(h)
let ht_half = 0.9
let ht_level = 0.02
let ht_from = 0.5u
let ht_to = 3u
let ht_need_delay = 1
let ht_need_width = 0
source benches/hits.ngc
let delay_ns = ht_delay*1e9
print ht_count delay_ns
.endc
.end

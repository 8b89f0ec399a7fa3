* hit window after the run
vwave w 0 pwl(0 0 0.9u 0 1.1u 0.2)
rwave w 0 1k
vhit h 0 pwl(0 0 1.004u 0 1.006u 1.8)
rhit h 0 1k
.control
tran 1n 3u
let wave = v(w)
let hitv = v(h)
let ht_half = 0.9
let ht_level = 0.02
let ht_from = 5u
let ht_to = 6u
let ht_need_delay = 0
let ht_need_width = 0
source benches/hits.ngc
print ht_count
.endc
.end

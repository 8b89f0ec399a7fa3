* pulse that never fires, and a hit that never ends
vwave w 0 pwl(0 0 0.9u 0 1.1u 0.2)
rwave w 0 1k
vquiet q 0 0
rquiet q 0 1k
vhit h 0 pwl(0 0 1.004u 0 1.006u 1.8)
rhit h 0 1k
.control
tran 1n 3u
let wave = v(w)
let ht_half = 0.9
let ht_level = 0.02
let ht_from = 0.5u
let ht_to = 3u
echo "case: no edge"
let hitv = v(q)
let ht_need_delay = 1
let ht_need_width = 0
source benches/hits.ngc
echo "case: no falling edge"
let hitv = v(h)
let ht_need_delay = 0
let ht_need_width = 1
source benches/hits.ngc
.endc
.end

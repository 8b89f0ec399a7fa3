* no pulses at all
* A drifting baseline alone, as from a channel that never starts.
bwave w 0 v = {0.1 + 1m*time/60u}
rload w 0 1k
.control
tran 2n 60.5u 0 2n
let wave = v(w)
compose rd_at values 10u 20u 30u 40u 50u 60u
let rd_from = 5u
let rd_floor = 0.4
source benches/ready.ngc
print rd_ok
if rd_ok eq 1
  echo "ready_us = $&rd_ready"
end
.endc
.end

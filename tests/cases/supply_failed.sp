* .ac that cannot solve, two sources across one node
vsup a 0 dc 1 ac 1
vother a 0 dc 2
r1 a b 1k
r2 b 0 1k
.control
ac dec 50 10k 100meg
set sp_gain = 1e-6
set sp_name = failed
let sp_h = v(b)
source benches/supply.ngc
.endc
.end

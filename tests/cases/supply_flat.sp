* flat transfer of one, swept past both band edges
vsup a 0 dc 0 ac 1
r1 a b 1k
r2 b 0 1g
.control
ac dec 50 1k 1g
set sp_gain = 1e-5
set sp_name = flat
let sp_h = v(b)/v(a)
source benches/supply.ngc
.endc
.end

* operating point only, no .ac plot
vsup a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 1k
.control
op
set sp_gain = 1e-6
set sp_name = noac
let sp_h = v(b)
source benches/supply.ngc
.endc
.end

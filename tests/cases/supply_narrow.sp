* sweep that stops at 1 MHz
vsup a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 159.155p
.control
ac dec 50 10k 1meg
set sp_gain = 1e-6
set sp_name = narrow
let sp_h = v(b)
source benches/supply.ngc
.endc
.end

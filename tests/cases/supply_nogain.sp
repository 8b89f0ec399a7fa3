* no gain per electron, then no transfer vector
vsup a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 159.155p
.control
ac dec 50 10k 100meg
set sp_name = nogain
let sp_h = v(b)
source benches/supply.ngc
set sp_gain = 1e-6
set sp_name = notransfer
unlet sp_h
source benches/supply.ngc
.endc
.end

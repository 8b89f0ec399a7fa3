* first-order low-pass at 1 MHz, then three times larger
vsup a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 159.155p
e3 c 0 b 0 3
.control
ac dec 50 10k 100meg
set sp_gain = 1e-6
set sp_name = lowpass
let sp_h = v(b)
source benches/supply.ngc
set sp_name = lowpass_three
let sp_h = v(c)
source benches/supply.ngc
.endc
.end

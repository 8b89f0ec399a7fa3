* ready time with the early pulses in another order
* The amplitudes of ready_known.sp with the 3% low pulse first and the 40% low
* one third. The last miss is now the third pulse, so the ready time is 35 us.
bwave w 0 v = {0.1 + 1m*time/60u + 0.776*exp(-((time - 10.07u)/30n)**2)
+ + 0.812*exp(-((time - 20.07u)/30n)**2) + 0.48*exp(-((time - 30.07u)/30n)**2)
+ + 0.796*exp(-((time - 40.07u)/30n)**2) + 0.8032*exp(-((time - 50.07u)/30n)**2)
+ + 0.8*exp(-((time - 60.07u)/30n)**2)}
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

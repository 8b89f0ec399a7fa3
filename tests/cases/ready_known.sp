* ready time from pulses of known amplitude
* Six pulses on a drifting 0.1 V baseline at 10 to 60 us, 5 us after the supply
* reached 1.7 V. Against the last one, the fourth is 3% low, so the gain stays
* within 1% from the fifth pulse on: 45 us.
bwave w 0 v = {0.1 + 1m*time/60u + 0.48*exp(-((time - 10.07u)/30n)**2)
+ + 0.812*exp(-((time - 20.07u)/30n)**2) + 0.796*exp(-((time - 30.07u)/30n)**2)
+ + 0.776*exp(-((time - 40.07u)/30n)**2) + 0.8032*exp(-((time - 50.07u)/30n)**2)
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

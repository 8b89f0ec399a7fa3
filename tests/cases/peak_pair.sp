* larger of two peaks, in both orders
* Peaks of 0.5 V and 0.6 V at 2.05 us and 2.2 us, then swapped. The larger one
* is the peak in either order.
.param first=0.5 second=0.6
bwave w 0 v = {first*exp(-((time - 2.05u)/20n)**2) + second*exp(-((time - 2.2u)/20n)**2)}
rload w 0 1k
.control
foreach order 1 2
  if $order eq 2
    alterparam first=0.6
    alterparam second=0.5
    reset
  end
  tran 2n 2.4u 1.8u 2n
  let wave = v(w)
  let pk_from = 2u
  let pk_to = 2.3u
  source benches/peak.ngc
  let order_time = pk_t
  let order_value = pk_v
  print order_time order_value
end
.endc
.end

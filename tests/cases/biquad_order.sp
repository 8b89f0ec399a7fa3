* real pole faster, then slower, than the pair
* First fn = 4.88 MHz, zeta = 0.8 with a 3 ns pole, then fn = 20 MHz, zeta = 0.5
* with a 30 ns pole. Both are fitted from one analysis.
vin a 0 dc 0 ac 1
rs1 a b1 52.18194855
ls1 b1 c1 1.06365459178u
cs1 c1 0 1n
ebuf1 d1 0 c1 0 1
rl1 d1 e1 1k
cl1 e1 0 3p
rs2 a b2 7.957747155
ls2 b2 c2 63.32573977n
cs2 c2 0 1n
ebuf2 d2 0 c2 0 1
rl2 d2 e2 1k
cl2 e2 0 30p
.control
ac dec 40 10k 1g
foreach node e1 e2
  let bq_h = v($node)/v(a)
  source benches/biquad.ngc
  let order_fn = bq_fn
  let order_zeta = bq_zeta
  let order_lag = bq_lag
  print order_fn order_zeta order_lag
end
.endc
.end

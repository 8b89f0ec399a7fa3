* loop gain that crosses unity twice
* Two high-pass and two low-pass sections with a loop gain of 10 in the band.
* First order: high-pass 1 kHz and 1 kHz, low-pass 1 MHz and 100 MHz, so the
* rising crossing has the smaller margin. Second order: high-pass 1 kHz and
* 1 mHz, low-pass 1 MHz and 1 MHz, so the falling crossing has.
.param ha=1k hb=1k la=1meg lb=100meg gain=30

* amplifier
eb1 b1 0 u 0 1
ch1 b1 h1 {1/(6.283185307e3*ha)}
rh1 h1 0 1k
eb2 b2 0 h1 0 1
ch2 b2 h2 {1/(6.283185307e3*hb)}
rh2 h2 0 1k
eb3 b3 0 h2 0 1
rl1 b3 l1 1k
cl1 l1 0 {1/(6.283185307e3*la)}
eb4 b4 0 l1 0 1
rl2 b4 l2 1k
cl2 l2 0 {1/(6.283185307e3*lb)}
eamp x 0 0 l2 {gain}
ro x a 30k

* network
rin f u 10k
ru u 0 20k

* probe
vprobe a f dc 0 ac 0
iprobe 0 f dc 0 ac 0

.control
foreach order 1 2
  if $order eq 2
    alterparam hb=1m
    alterparam lb=1meg
    reset
  end

  * voltage injection
  alter vprobe acmag = 1
  ac dec 20 1 10g
  set tian_vplot = $curplot
  let tian_a = v(a)
  let tian_f = v(f)

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 10g
  set tian_iplot = $curplot
  let tian_a = -i(vprobe)
  let tian_f = 1 + i(vprobe)

  source benches/tian.ngc
  let order_margin = tian_pm
  let order_crossing = tian_fc
  print order_margin order_crossing
end
.endc
.end

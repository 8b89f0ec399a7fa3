* two-pole loop above unity gain at 10 GHz
* The loop of tian_two_pole.sp with a loop gain of 1e12 at DC, so it is still
* about 10 at the end of the sweep.
.param gain=3e12

* amplifier
eb1 b1 0 u 0 1
rp1 b1 p1 1k
cp1 p1 0 159.1549n
eb2 b2 0 p1 0 1
rp2 b2 p2 1k
cp2 p2 0 159.1549p
eamp x 0 0 p2 {gain}
ro x a 30k

* network
rin f u 10k
ru u 0 20k

* probe
vprobe a f dc 0 ac 0
iprobe 0 f dc 0 ac 0

.control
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

* margin
source benches/tian.ngc
let margin = tian_pm
let crossing = tian_fc
print margin crossing
.endc
.end

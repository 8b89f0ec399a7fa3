* channel stimulus

* defaults, changed by the control block
.param trim=0 b0=1 b1=1 b2=0 cdet=5p
.param rstart=1 rswitch=0 q1=165f q2=40f

* supply and logic level, 1.8 V while trimming
.param vlogic={trim*1.8 + (1-trim)*vdd}
vsup vdd 0 {trim*1.8 + (1-trim)*vdd}

* range pin, optionally changed at 4.5 us and back at 9.5 us
vrange rangesrc 0 pwl(0 {vlogic*rstart} 4.5u {vlogic*rstart} 4.501u {vlogic*(rstart + rswitch*(1 - 2*rstart))}
+ 9.5u {vlogic*(rstart + rswitch*(1 - 2*rstart))} 9.501u {vlogic*rstart})
rrange rangesrc range 1k

* trim pins
vtp0 tp0src 0 {b0*vlogic}
vtp1 tp1src 0 {b1*vlogic}
vtp2 tp2src 0 {b2*vlogic}
rtp0 tp0src tp0 1k
rtp1 tp1src tp1 1k
rtp2 tp2src tp2 1k

* threshold code and enable, en optionally held low until en_at
.param th_code=50 en_low=0 en_at=1n
vth0 th0src 0 {vlogic*(floor(th_code/1) - 2*floor(th_code/2))}
vth1 th1src 0 {vlogic*(floor(th_code/2) - 2*floor(th_code/4))}
vth2 th2src 0 {vlogic*(floor(th_code/4) - 2*floor(th_code/8))}
vth3 th3src 0 {vlogic*(floor(th_code/8) - 2*floor(th_code/16))}
vth4 th4src 0 {vlogic*(floor(th_code/16) - 2*floor(th_code/32))}
vth5 th5src 0 {vlogic*(floor(th_code/32) - 2*floor(th_code/64))}
vth6 th6src 0 {vlogic*(floor(th_code/64) - 2*floor(th_code/128))}
vth7 th7src 0 {vlogic*floor(th_code/128)}
rth0 th0src th0 1k
rth1 th1src th1 1k
rth2 th2src th2 1k
rth3 th3src th3 1k
rth4 th4src th4 1k
rth5 th5src th5 1k
rth6 th6src th6 1k
rth7 th7src th7 1k
ven ensrc 0 pwl(0 {vlogic*(1 - en_low)} {en_at} {vlogic*(1 - en_low)} {en_at + 1n} {vlogic})
ren ensrc en 1k

* detector and charge, 4 ns pulses with 1 ns edges at 2 us and 7 us
cdet in 0 {cdet}
iin 0 in pwl(0 0 2u 0 2.001u {q1/4n} 2.004u {q1/4n} 2.005u 0
+ 7u 0 7.001u {q2/4n} 7.004u {q2/4n} 7.005u 0)

* ADC inputs
cloadp outp 0 2p
cloadn outn 0 2p

* digital input on hit
chit hit 0 20f

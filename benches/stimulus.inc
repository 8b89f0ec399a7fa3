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

* detector and charge, 4 ns pulses with 1 ns edges at 2 us and 7 us
cdet in 0 {cdet}
iin 0 in pwl(0 0 2u 0 2.001u {q1/4n} 2.004u {q1/4n} 2.005u 0
+ 7u 0 7.001u {q2/4n} 7.004u {q2/4n} 7.005u 0)

* ADC inputs
cloadp outp 0 2p
cloadn outn 0 2p

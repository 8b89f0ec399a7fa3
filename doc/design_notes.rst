Design notes
============

Each entry is a failure met while designing a block, with its cause and its fix.
Figures come from schematic runs at the typical corner unless stated otherwise.

Core
----

PMOS cascode bias collapsed
  The low-voltage cascode diode (pfet_01v8, W=2, L=4) could not carry 20 uA below
  1.8 V, so its gate fell to 56 mV and the fold node rose until the 1.9 mA source
  left saturation. The diode was shortened to L=1 and the cascode widened to
  W=400, which puts the fold node near 1.48 V.

Fold current source short of 1.9 mA
  The source device sees a smaller drain voltage than its diode master, so it
  delivered 1.72 mA and the input device ran at 1.1 mA. The source was widened to
  W=840, giving 1.9 mA and 1.29 mA in the input device.

Bias noise through the core's mirrors
  The noise testbench gave 6074 e at tt on the low range, almost all of it from
  the bias and reference devices, multiplied by the 1:105 mirror into the CSA's
  source and the 1:30 mirror into the fold sink. Holding every bias gate with an
  ideal 1 F capacitor gave 664 e, which confirmed the path. The attempts, each
  with the noise testbench:

  1. Filters on every core bias gate, the source xm2 as pfet_01v8_lvt at L=2 and
     0.5 V of overdrive, the fold sink xm5 at L=4: 840 e at tt, now led by
     shaper1's unfiltered bias.
  2. Shaper1's bias filtered the same way: 629 e at tt.
  3. Folded branch cut from 0.6 to 0.3 mA: 602 e at tt but 711 e at ff_hot,
     where the cascode xm3 fell into triode. The cascode bias xb6 became lvt so
     the fold level tracks xm3, which gave 630 e at worst.
  4. An input cascode xm6 removes the Miller part of the input device's Cgd:
     617 e at worst. The folded branch at 0.1 mA gave 594 e but cut pm_csa to
     43.8 degrees, and twelve pole-zero units gave 610 e for twice the MIM area.
     Neither was kept.

  The folded branch now carries 0.2 mA and the source 2.1 mA. Each filter is a
  chain of long pfet_01v8_lvt devices with the gate on vss and the bulk on the
  filtered node, with a MOS capacitor of about 5 pF, so its corner lies near
  1.5 kHz. With the bulk on vdd, junction leakage through the gigaohm chain left
  DC errors up to 240 mV at the cold corners. The cascode gates of xm3 and xm4
  are not filtered, because a filtered cascode gate lets Cgd modulate the
  current and cut the CSA's output resistance, which lowered the gain ratio to
  3.86. The input device now leads the ranking (439 e of 567 e at tt).

Pole-zero residue under mismatch
  Under the 20 mismatch samples the undershoot reached 3.85% and the low-range
  tail 1.34% (sample 12). An operating point of each sample, with the resistance
  of each triode unit taken as exp(-Vth/36 mV), gave a ratio of Mpz to Mf that
  follows the undershoot with a correlation of -0.99, and sample 12 had the
  lowest ratio on both ranges. Each triode unit is now three nfet_01v8 sections
  (W=0.42, L=15) in series, because the models fail at ss above L=16 um. The
  spread of the ratio fell from 6.9% to 0.8% sigma on the low range, and the
  low-range tail under mismatch from 1.34% to 0.38%.

  The larger gate capacitance brought two new faults. The CSA output pulled vgf
  through the gates of Mf and Mpz and unbalanced the quiet copy, so the quiet
  units Mq sit on a filtered copy of vgf (vgq). Switching the gates of the three
  high-range Mf units dumped their channel charge into the input at each range
  change (1.1% after 2 us), so those units keep their gates on vgf and are
  switched with their Cf units by the T-switch.

Supply noise into the input
  Every testbench fed the channel from an ideal supply, until the supply testbench
  put 1 mV rms of white noise from 10 kHz to 100 MHz on vdd. With the extracted
  core at tt it gave 162.9 e on the low range and 102.1 e on the high range, with
  2.05 and 0.32 V/V from vdd to the output at 4 MHz. The limit is 150 e. Blocks fed
  from their own supply source showed that the core carries it all (163 e), with
  5 e from each shaper1 instance, 0.2 e from the reference and nothing from
  shaper2. Inside the core, nodes were held by an ideal 1 F capacitor, to vdd for a
  PMOS gate and to vss for the rest, in a copy of the extracted netlist. The paths,
  largest first:

  1. The fold sources' gate pd0f is filtered towards vss through the chain's
     well and wiring, and it followed vdd by only 96.7% at 4 MHz. The 3.3% left
     on the gate-source voltage of xm2 changes the fold current, so the input
     device moves v(in) by 7.2 mV/V to carry it, and the detector's charge follows.
     Holding pd0f on vdd cut the low range from 163 to 116 e.
  2. The fold node follows vdd, because vbpc is held to vdd. The source of the
     short input cascode xm6 (d1) follows the fold by 8%, and d1 couples to the
     input through the Cgd of xm1. With pd0f and the range lines held, 115 e and
     121 e remained, with v(in) at -1.2 mV/V and the opposite sign to path 1.
  3. The range inverters drove rangeh and rangeb, and through them the T-switch,
     straight from vdd. On the high range this path cancelled part of path 1, so
     the high range read 97 e with it and 162 e with the range lines held.
  4. The supplies of the two shaper1 instances give about 20 e each on the high
     range, and these largely cancel in the differential output.

  Paths 1 and 2 have opposite signs, so pd0f on an ideal vdd is not the best
  point. With the range lines held, an ideal capacitor from pd0f to vdd gave
  62 e (5 pF), 25 e (10 pF) and 37 e (20 pF) on the low range. The range
  inverters (xi1, xi2) now run from a local rail vddr, fed through two
  res_high_po of 50 kOhm (xrr1, xrr2) and held by a 5 pF nfet capacitor (xcrr), a
  corner near 300 kHz. Their pfets sit in a well of their own on vddr. The rail
  draws no current at rest. A pfet_01v8_lvt capacitor of about 7 pF (xcc4) ties
  pd0f to vdd. Shaper1's bias_pf and casc_pf and the reference's PMOS gates
  already follow vdd through a capacitor or a diode, so they are unchanged.

  ==========================================  ==============  ==============
  Step, tt                                    Low range       High range
  ==========================================  ==============  ==============
  Drawn core as it was                        162.9 e         102.1 e
  Drawn, range rail alone                     167.5 e         169.2 e
  pd0f, ideal 5 pF to vdd alone               62.5 e          24.5 e
  Range rail and pd0f, ideal 7 pF             43.5 e          41.0 e
  Drawn, xrr1, xrr2, xcrr and xcc4            58.5 e          56.5 e
  ==========================================  ==============  ==============

  The drawn rows come from ``signoff sim`` of the supply testbench with the core
  extracted, the others from the diagnostic copy of the same extracted netlist
  with ideal capacitors. Over the five corners the drawn core gives 22.9 to 91.7 e on
  the low range and 20.2 to 92.3 e on the high range, worst at ss_cold, where the
  transfer at 4 MHz is 1.12 and 0.28 V/V. What is left is mostly path 2, which a
  longer xm6 would reduce at some cost in the CSA's phase margin.
  The lvt input device, the capacitor on ibcf and the other later changes
  brought the figures to 23 e (low) and 19 e (high) at tt and 32 and 34 e at
  worst, at ff_hot (CI run on df21384, extracted core).

Offset between the CSA and shaper1
  A systematic 3.2 mV between the CSA input and shaper1's input gave a 7.7%
  small-signal error of the pole-zero ratio in weak inversion. Shaper1 is now
  built around a copy of the replica's input device, which brings it under 1 mV
  at every corner. Mismatch switched on one block at a time put the core and
  shaper1 pair's share of the output offset at 49 mV (3 sigma). Shaper1's PMOS
  diode now carries 40 uA (a 1:5.5 mirror instead of 1:19) with larger bias
  devices, which gives 11.2 mV. The rest is mostly the threshold mismatch of
  shaper1's input device.

Slow start from power-up
  The power-up testbench (the supply ramped from 0 V in 10 us and in 1 ms, then
  40 fC on the low range at growing delays) gave ready times of 300 to 600 us at
  four corners on the extracted core, and no figure at ss_cold, where no pulse
  within 2 ms came within 1% of the last one. A schematic run at ss_cold with
  pulses up to 5 ms read 93.4% (10 us ramp) and 94.0% (1 ms ramp) of the 5 ms
  gain after 2 ms, and 97.1% and 97.3% after 3 ms. The bias filters whose nodes sit low set this, because
  their lvt chains have little gate drive in the cold: after 3 ms at ss_cold,
  shaper1's casc_pf stood at 0.357 V against 0.223 V and bias_pf at 0.500 V
  against 0.461 V, and the core's ibcf needed 1.5 ms to settle.

  Each block now has a start aid. A timer node charges from a bias mirror once
  the bias runs, and until it trips an inverter, the inverter's output pon
  closes an nfet across each slow filter. At rest pon is held at vss by the
  inverter and the timer node sits at vdd, so the aid draws no current and no
  switch gate follows vdd. An nfet passes these levels (0.2 to 1.0 V), while
  vgq at 1.5 V could not be switched this way. Its chain has enough gate drive
  to come within 30 mV of vgf by the time the aid releases.

  The first timers tripped some 20 us after the bias started. That held for the
  10 us ramp (200 us at ss_cold, schematic), but on the 1 ms ramp they released
  the filters at 1.1 to 1.3 V of supply. The pfet-side filters, whose
  capacitors go to vdd, then rose with the supply while their diodes had not
  yet reached their final drop, and the gain read 26% of its 5 ms value 2 us
  after 1.7 V and 94% after 2 ms. Released while the core was still settling,
  casc_pf also took a 42 mV step that it kept for milliseconds. The timers now
  run more than ten times slower. At ss_cold on the schematic they release at about
  1.0 ms on the 1 ms ramp, when the supply has reached 1.6 to 1.7 V, and at
  about 300 us on the 10 us ramp, after the core has settled.

  The added devices are listed below.

  =========  ===============================================  ==================================================
  Block      Devices                                          Function
  =========  ===============================================  ==================================================
  core       xt1 to xt4 (pfet_01v8, W=0.42, L=20, gate pd1)   timer current, about 2 nA
  core       xct (nfet_01v8, W=30, L=10)                      timer capacitor, about 2.5 pF
  core       xi3 (pavcsa_inv)                                 drives pon
  core       xsn, xsp, xsc (nfet_01v8, W=1, L=0.15)           short ibc to ibcf, pd0 to pd0f, vbnc to vbncf
  shaper1    XMTIMER1 to XMTIMER8 (pfet_01v8, W=0.42, L=20)   timer current from bias_p, about 3 nA
  shaper1    XCTIMER (nfet_01v8, W=60, L=10)                  timer capacitor, about 5 pF
  shaper1    XINVPON (pavcsa_inv)                             drives pon
  shaper1    XSN, XSP, XSCN, XSCP (nfet_01v8, W=1, L=0.15)    short ib, bias_p, casc_n and casc_p to their
                                                              filtered nodes
  =========  ===============================================  ==================================================

  While pon is asserted the gain reads up to 1.7% above its settled value, so
  the ready time is set by the hold and not by the settling after it. The
  ready times are given below (extracted core, signoff sim of the powerup
  testbench at the five corners).

  =========  ==============  ==============  ===================
  Corner     10 us ramp      1 ms ramp       ready_us
  =========  ==============  ==============  ===================
  tt         400 us          2 us            400 us
  ss_cold    300 us          2 us            300 us
  ss_hot     500 us          75 us           500 us
  ff_cold    300 us          2 us            300 us
  ff_hot     300 us          2 us            300 us
  =========  ==============  ==============  ===================

  The ready time is read on the testbench's pulse grid (200, 300, 400 and
  500 us after 1.7 V), so it is the first pulse after the last miss. With the
  aid in place the same extracted runs give enc_low 579.7 e at ss_hot (579.1 e
  before) and 6.31 mW at tt, and every binding row of the channel, noise, loops
  and startup testbenches is met at the five corners.
  The table above is from the start aid's own commit. On the finished circuit
  (CI run on df21384) the ready time is 200 us at tt and 300 us at worst
  (ss_cold).

Output cascode at its edge at ff_hot
  At ff_hot and 165 fC the CSA output fell from 0.641 to 0.500 V while nx sat
  at 0.335 V, which left the output cascode xm4 0.166 V against a vdsat of
  0.144 V (schematic, a scratch channel deck at code 6). The fold sink xm5 could
  not give up room, because it needed 0.267 V. Every device on ibcf (xb0, xb1,
  xb7, xb11, xb8, xr5 and xm5) was made twice as wide at the same current and
  xb3 wider (W=1.5), which gave xm4 0.217 V against 0.142 V.

  The lvt input device then lowered the input level, and so the CSA output,
  by about 0.1 V, which put xm4 back in triode at the peak (0.123 V against
  0.142 V) and the extracted gain ratio at 3.860 at ff_hot. The ibcf family is
  now four times its first width (xm5 W=480, vdsat 0.147 V at ff_hot), xm4 is
  three times as wide (W=180, vdsat 0.094 V), xb3 is W=3.0 and the replica's
  xr4 and shaper1's XMDIODENC follow their densities. At the 165 fC peak at
  ff_hot xm4 now has 0.191 V against 0.094 V, about 0.1 V more room than the
  first drawing had, and xm5 keeps 0.05 V over its vdsat at ss_cold (same
  scratch deck). The input device's drain sits at 0.12 V at ss_cold, 0.06 V
  over its vdsat.

Noise
-----

Noise budget of the drawn channel
  The noise testbench ranks every device's share of the integrated output
  noise at 10 pF. The table groups them for the channel as it stood before the
  noise work (schematic, commit 3d24f2f, code 3 at tt and code 0 at ss_hot), in
  electrons rms. Each group is the root of its summed noise power, so the
  groups add in quadrature to the total.

  ========================================  ========  ========  ==========  ==========
  Contributor                               tt low    tt high   ss_hot low  ss_hot high
  ========================================  ========  ========  ==========  ==========
  input device xm1, 1/f                     330       358       332         365
  input device xm1, white                   280       307       323         359
  input device xm1, body resistance         50        54        52          58
  fold source xm2                           111       121       129         143
  fold sink xm5                             77        84        89          99
  triode units (Mf, Mpz, Mb, Mq)            99        259       96          257
  replica                                   36        144       44          179
  bias and reference                        95        96        95          96
  shaper1, R1                               81        329       86          348
  shaper1, input device                     55        225       63          257
  shaper1, other                            34        139       39          157
  quiet shaper1, R1                         81        329       86          348
  quiet shaper1, input device               55        223       64          257
  quiet shaper1, other                      34        138       39          157
  shaper2, input T resistors                134       542       146         591
  shaper2, feedback resistors               74        299       81          329
  shaper2, input pair                       48        192       54          218
  shaper2, other                            53        213       59          239
  other                                     28        82        27          124
  total                                     528       1082      568         1185
  ========================================  ========  ========  ==========  ==========

  What halving each group's noise power would cost:

  - Input device, 1/f: twice the gate area at the same current would raise its
    gate capacitance from about 4 to 8 pF beside the 10 pF detector, and
    (Cdet + Cgs)^2/Cgs barely moves there. Another device type is the lever.
  - Input device, white: twice its gm, which in moderate inversion is nearly
    twice its 1.8 mA (3.2 mW more).
  - Fold source xm2: twice its overdrive (1 V instead of 0.5 V), which a 1.7 V
    supply cannot give.
  - Fold sink xm5: twice its overdrive, which takes from the CSA output swing
    that the output cascode already lacks at ff_hot.
  - Shaper1's R1: half the resistance with twice C1 and twice Cpz, so the
    charge gain holds. That is 12 more MIM and 12 more triode units and twice
    the CSA's capacitive load.
  - Shaper1's input device: twice its current in both instances (0.4 mA).
  - Quiet shaper1: it carries no signal, so its noise can be taken out of the
    band for the area of one capacitor.
  - Shaper2's resistors: half their value and twice the MIM area, with twice
    the signal current from shaper1, whose 20 uA output branch then runs out
    at full scale.
  - Triode units: twice their resistance doubles the feedback time constant
    and the pile-up of the baseline.

  On the high range every later stage counts 4.1 times more in electrons than
  on the low range, because 165 fC reaches shaper1's output with the same
  0.57 V as 40 fC does. Raising the pole-zero charge gain on the high range
  cannot change that, because shaper1's output swing is used up at full scale
  and C1 must grow with Cpz. The input device alone gives 475 to 515 e on the
  high range, so 500 e there needs a different input device and later stages
  near zero. The low range can reach 500 e if the input device's 1/f part goes
  and the quiet copy's noise goes.

Attempts on the stretch rows
  Each attempt below was judged by its ENC at tt and ss_hot on both ranges,
  and by its power, phase margins and gain ratio. The base for the schematic
  attempts is the channel with attempt 1 in place (commit b9e7896): 518 and
  557 e on the low range, 996 and 1086 e on the high range, gain ratio 4.06 to
  4.11, pm_csa 66.1 degrees at ss_hot, pm_shaper1 77.1 degrees, 6.31 mW.

  1. Quiet shaper1 out of the band, both ranges, kept. A 5 pF MIM across the
     quiet instance (xcqf in the channel) holds its gain near one in the
     shaping band, while its operating point, and so its tracking of the
     supply and of the input level, stays that of the main copy. Extracted
     core: 536 to 525 e (tt) and 579 to 566 e (ss_hot) on the low range, 1080
     to 992 e and 1180 to 1080 e on the high range. Power is unchanged, pm_csa
     stays at 64.1 degrees (ss_hot), pm_shaper1 reads 77.2 degrees at worst,
     and the gain ratio 3.98 to 4.05 at tt and ss_hot. 10 pF instead of 5 pF
     gained 5 e more on the high range.
  2. Larger input gate area, low range, not kept. W 1.5 times at L = 0.4 gave
     515 e (tt) and 557 e (ss_hot) on the low range and 998 and 1086 e on the
     high range (schematic), pm_csa 68.1 degrees, gain ratio 4.05 to 4.09.
     L = 0.6 gave 545 e at tt. The area is at its optimum for nfet_01v8.
  3. Input device of nfet_01v8_lvt, both ranges, kept. The kit's flicker
     noise for this device is far lower, and the input device's 1/f part fell
     from 330 to 16 e (schematic, tt, low range). The replica's and shaper1's input devices
     changed with it, so their gate-source voltages still track. Extracted core
     with attempt 1: 386 e (tt) and 433 e (ss_hot) on the low range, 889 and
     981 e on the high range, pm_csa 64.5 degrees at ss_hot, power unchanged.
     The input level falls by about 0.1 V, which took the CSA output cascode
     into triode at ff_hot (gain ratio 3.860 there, see "Output cascode at its
     edge at ff_hot").

  Two more attempts on the high range, neither kept (schematic, base as above):

  4. Pole-zero charge gain doubled: 12 Cpz and 12 Mpz units (and 12 quiet
     units), C1 doubled and R1 halved so the gain holds. 955 e (tt) and 1041 e
     (ss_hot) on the high range, 516 and 545 e on the low range, pm_csa 73.5
     degrees, gain ratio 4.00 to 4.08, but the low-range peaking time at
     ss_hot rose to 79.3 ns of 80.5 ns. 4% for 24 units was not worth it.
  5. Shaper2's networks at half impedance (resistors halved, MIM doubled).
     896 e (tt) and 978 e (ss_hot) on the high range, 507 and 535 e on the low
     range, pm_csa 67.3 degrees, pm_shaper2 87.9 degrees, gain ratio 4.06 to
     4.11, but shaper1's 20 uA output branch could not drive the lower load at
     full scale: the high-range gain at ss_hot fell to 4.37 mV/fC and its tail
     rose to 0.96%.

  Capacitors of 20 pF on the cascode gates vbpc and vbnc, tried beside these,
  gave 511 and 549 e on the low range and 991 and 1082 e on the high range
  (schematic), too little for their area. The power work then halved
  shaper1's input path (see "Input path at half current"), which costs some of
  the gain on the high range. The low-range stretch row is met at every
  corner. The high-range row stays unmet with three attempts recorded, for the
  reason given under the budget above.

Shaper1
-------

Cascode gates at the wrong level
  The PMOS cascode diode (W=1, L=3) dropped 1.6 V because pfet_01v8 has a
  threshold near 1.0 V, which held the output below 0.7 V. A shorter diode (L=2)
  put the fold node at 1.50 V. A weaker NMOS cascode diode took the sink out of
  triode.

Trim switches lengthened the time constant
  Each closed transmission gate adds about 450 ohm in series with R1, so code 0
  came out 3.5% slow. The equivalent poly length was moved from the base resistor
  into each switched segment.

Peak changes with the trim code
  C1 scales with the square root of the step, so at one process corner the charge
  gain moves by about +7% at code 0 and -10% at code 7. This is intended, because
  the code follows the MIM and poly spread, which moves Cpz and C1 together, but a
  production trim must be read with this in mind.

Input path at half current
  The typical power had to come down from 6.31 to under 6.0 mW without
  touching the CSA's input device. Shaper1's input device, its cascode and its
  source now carry half their current (95 uA in XMIN, W=63), at the replica
  input's current density, so pz still sits within 1.1 mV of in at every corner
  (schematic operating point). This saves 0.19 mA in the two instances. Halving
  the folded output branch as well doubled the compression at full scale (the
  gain at 165 fC read 0.94% under that at 82.5 fC at ff_hot, against 0.47%),
  because 10 uA could not carry the load current of shaper2's input networks.
  The output branch keeps its 20 uA. The slower loop moves the trim to code 2 at
  tt and the low-range peaking time at ss_hot to 78.8 ns, and the ENC at tt
  rises from 536 to 558 e on the low range and from 1080 to 1142 e on the high
  range (noise testbench, extracted core). It also costs the CSA loop about 8
  degrees at ss_hot, where pm_csa reads 57.2 degrees (extracted core) against
  64.1 before. The loops testbench at ss_hot gave 57.9 degrees on the schematic
  with the earlier core and the new shaper1 and reference, so the core's own
  changes are not the cause. The CSA output drives Cpz into shaper1's input,
  which holds pz less firmly with half the gm.
  A 1.5 pF MIM at the CSA output (xcc3, 1 pF before) and the ibcf capacitor
  bring pm_csa back to 63.4 degrees at ss_hot (extracted core). Shaper2's MIM
  parts were made 4% smaller, which puts the trim back on code 3 at tt.

Shaper2
-------

Cascode biases
  The PMOS cascode gate came out at 0.13 V with a weak pfet_01v8 diode, and the
  NMOS cascode gate at 1.17 V left the fold nodes 0.36 V of room. Both diodes were
  resized (W=2, L=1 and W=1, L=2).

Output common mode low
  The CMFB amplifier with diode loads has a gain near one, so channel-length
  modulation left the outputs 20 to 33 mV low. A wider CMFB pair and trimmed fixed
  sinks bring the common mode to 0.905 V. That fix did not hold over corners
  (+5.4 mV at tt, +16.4 mV at ff_hot), so the CMFB amplifier now has an NMOS lvt
  pair with a PMOS mirror load, and a 17 kOhm and 2.6 pF zero at cmfb_a keeps
  pm_cmfb at 63.6 degrees or more. The common mode now sits within 3 mV of vcm at
  every corner (shaper2 testbench, each corner).

Poles slow, so the trim ran out at typical
  Fitting the shaper2 testbench's .ac gave 4.04 MHz and a damping of 0.74 at code
  3 with 3.9 ns of extra lag, against 4.88 MHz and 0.80. The OTA's input
  capacitance and finite gain pulled the poles in. The chain peaked at 91 ns at
  code 3, so the trim picked code 0 at tt and ran out at ss. The attempts, each
  with the channel testbench at tt:

  1. An NMOS lvt pair of 256 um2 with network admittance 3.5 times the first,
     poles on the planned values: code 1, 83.6 ns at code 3. The heavier network
     slowed shaper1 from 40.4 to 45.2 ns, so this was dropped.
  2. The same pair with the first network impedance: the lag grew to 8.3 ns and
     the trim moved the poles only 0.97 to 1.06 times across the codes.
  3. A 192 um2 pair with twice the admittance, on the planned poles: code 1,
     82.4 ns at code 3, undershoot 0.09%.
  4. The poles moved up to 6.1 MHz to take up the fixed lags of the chain (the
     CSA rise, the 4 ns pulse, 2 ns in shaper1 and 5 ns in shaper2): code 3, but
     the chain gain rose 7% and ff_hot's low-range tail reached 1.01%.
  5. Trim banks resized for even 8% steps of the poles and shaper2's gain lowered
     from 3.70 to 3.42: every row met at every corner with code 3 at tt.

  The poles now sit at 6.3 MHz with a damping of 0.80 at code 3 and tt, 1.29
  times the planned set, because the plan's set leaves no room for the lags of
  the real chain. The shunt capacitances include each resistor's body
  capacitance, so the input T still cancels the bridged-T zero.

Offset of the OTA
  Twenty mismatch samples of the shaper2 testbench put the OTA's own output offset
  at 14 mV sigma, spread over the PMOS pair, the sinks and the loads. The input
  pair is now nfet_01v8_lvt (W=384, L=0.5), the fold sinks are long (L=2) and the
  NMOS bias runs at 0.67 uA/um, which gives 2.9 mV sigma. The plan's PMOS pair
  was chosen for an input common mode up to 1.0 V, which suits an NMOS pair too.
  Its low end (0.6 V at rest) was checked by the channel testbench at the five
  corners only.

Reference
---------

Headroom with pfet_01v8
  The mirrors need about 1.18 V of source-gate voltage with pfet_01v8 at L=2,
  which starved the cascodes at 1.7 V. Every mirror uses pfet_01v8_lvt.

Start-up circuit never released
  The sense pull-down was as strong as the sense PMOS, so the kick device kept
  injecting 3.3 uA. The sense PMOS is now a full unit and the pull-down is two long
  devices in series, which also cured an operating point that failed at ss.

Long devices without a model bin
  nfet_01v8 at L=40 has no model bin. Long devices are stacks of shorter ones.

Power spread under mismatch
  The 20 mismatch samples of the channel at tt drew 6.38 mW on average with a
  sigma of 0.245 mW, and 8 of them more than 6.5 mW (extracted core), while the
  nominal point drew 6.31 mW. An operating point of the channel printing each
  block's supply current was run with mismatch in one group of devices at a
  time. The others were given mult=1e12, which in the kit's models scales only
  the mismatch term. The shares of the power's variance (schematic, tt, 20
  samples) were:

  =========================================  ========
  Devices with mismatch                      Share
  =========================================  ========
  reference, all                             84%
  reference NMOS pair (xndiode, xnbeta)      24%
  reference PMOS mirror (xpleft, xpright)    26%
  reference resistor xrbeta                  3%
  reference output mirrors                   3%
  core bias (the source master xb2)          3%
  CSA, replica, shaper1 and shaper2          under 1%
  =========================================  ========

  Every bias current follows the reference, and 1 mV between its NMOS pair
  moved the channel's power by 2.2%. The pair, the PMOS mirror, the cascode sink
  and every mirror output are now four times as long and as wide (L=8) at the
  same W/L, and xrbeta is 2.85 um wide, with its length set again for 10 uA at
  tt. The sigma fell from 0.264 to 0.092 mW and the worst sample from 6.77 to
  6.14 mW (same bench, with shaper1's lower current). The resistor and xb2 now
  lead what is left.

Without the kick device the reference stays off after a 1 ms ramp at ss, -20 C
and 1.7 V, so the start-up circuit is needed.

Bandgap mirror at its edge at 1.7 V
  The bandgap's first mirror units were pfet_01v8_lvt at W=2, L=8. At ss_cold
  the core gates sat at 0.745 V, so xpibd kept 0.16 V across it and ibd gave
  1.21 uA against about 1.5 uA. At ff_hot xpout, which has only vdd minus vbg
  across it, sat near the edge of saturation, and vbg drifted by 0.52% from
  -20 to 70 C. Every mirror unit is now W=16, L=8 in weak inversion, with the
  amplifier's loads and xptail at the same density, and the ibd cascode's gate
  tap one unit above the output emitter. xpibd then kept 0.24 V at ss_cold and
  the drift was 0.12 to 0.14% at the five corners (bandgap testbench, which
  simulates the reference from its netlist). The larger units of the next
  entry keep both figures.

Bandgap voltage spread under mismatch
  With an input pair of nfet_01v8_lvt at W=8, L=2 the 20 mismatch samples at
  tt gave vbg from 1.200 to 1.291 V (sigma 25.4 mV), because vbg sees the
  amplifier's offset multiplied by about 10. The attempts, each with the
  bandgap testbench at tt over 20 samples:

  1. Input pair W=32, L=4: 1.208 to 1.258 V (sigma 14.5 mV), pm_bandgap 66.1
     degrees.
  2. Loads of W=16, L=16 as well: sigma 13.0 mV, but the load mirror's pole
     came near the crossover and pm_bandgap fell to 35.6 degrees. Not kept.
  3. Every mirror unit W=32, L=16, the loads and xptail W=16, L=16, the input
     pair W=64, L=8 and the compensation capacitor xcomp 3.3 pF instead of
     0.8 pF, kept: 1.219 to 1.247 V (sigma 7.5 mV), pm_bandgap 65.9 degrees or
     more at the five corners, crossover near 90 kHz.

  The shares below were taken on attempt 1, with mismatch in one group while
  every other bandgap device had mult=1e12.

  ==================================================  ===========
  Devices with mismatch                               vbg sigma
  ==================================================  ===========
  all                                                 14.5 mV
  PMOS mirror units (xpcore_a, xpcore_b, xpout)       7.7 mV
  input pair (xnin_a, xnin_b)                         7.3 mV
  load mirror (xpload, xpload_out)                    5.9 mV
  pnp devices                                         0.7 mV
  ==================================================  ===========

  The mirror units and the loads stay in weak inversion for room at 1.7 V, so
  only their area lowers their share.

Discriminator
-------------

The discriminator compares the channel's differential output with a threshold
from an 8-bit DAC. Two NMOS pairs (nfet_01v8_lvt, W/L 16/2 at 10 uA a side)
share poly loads, one on inp and inn and one on the DAC's thp and thn. Each pair
has a sink on each side and 50 kOhm of res_high_po between its sources, so the
trip point compares like pairs. A second pair with a PMOS mirror, a PMOS output
stage and two inverters drive hit. The DAC steers binary-weighted PMOS units of
10 nA (vbg over a res_high_po resistor, mirrored) between two 100 kOhm output
resistors, and the hysteresis current of 2.5 units is steered by hit. The first
five entries below come from block runs with stand-ins for the bandgap (1.2 V
on vbg, 2 uA into ibd), the later ones from block runs on the bandgap itself,
all schematic, at tt unless stated.

DC sweeps fell onto the wrong branch
  Every point of a DC sweep of the whole discriminator needed dynamic gmin
  stepping, even with itl2=500. Inside the hysteresis band gmin stepping can settle in
  either state, so codes 46, 47, 55, 63 and 79 read their trip points about
  2 mV (one code) low. The cause was not found. The testbenches take every trip
  point from a transient ramp instead (ramp_trip.ngc), which follows the state
  of hit, and every ramp starts below the hysteresis band.

DAC amplifier loop oscillated
  The first DAC amplifier had a 1 pF Miller capacitor across the pass device
  with 60 kOhm in series. The disc testbench read pm_dac as -33 degrees at
  0.5 to 2.4 MHz, and a ramp that made hit switch started a large oscillation
  of vr (0.7 to 1.5 V), which smeared the threshold by several mV. The
  capacitor's path into vr feeds the loop forward. A 3.2 pF capacitor with
  250 kOhm in series (a zero in the left half plane) gives 99 degrees at
  0.52 MHz at tt.

Delay far above 10 ns
  With a full-scale pulse the input crosses the 20 mV trip point 8.5 ns after
  the pulse starts, the preamplifier's outputs cross 3.9 ns later, and hit
  rises 17.8 ns after the crossing (disc testbench, tt). At rest out2 sits near
  1.56 V, 0.6 V above the level that turns xout on, and after the crossing it
  falls at a rate that grows with the preamplifier's output, which gains only
  about 1.4 on a slow input. Three attempts left the delay between 17.8 and
  20 ns at tt:

  1. A second-stage tail of 8 uA (from 4 uA) with smaller lvt loads (W=2, L=2
     from W=4, L=16), which is kept.
  2. A res_high_po clamp from out2 to gd of 100, 50 or 30 kOhm: 17.9, 19.6 and
     20.0 ns, with the trip point at code 50 moved to 17.6 and 16.1 mV by the
     lower output stage gain, removed.
  3. One or two lvt NMOS diodes between out2 and gd: 18.1 and 18.3 ns,
     removed.

  The five corners read 16.4 to 18.6 ns (worst ss_hot). Waveforms of the
  preamplifier's outputs then showed the cause: xa and xb lagged the input by
  about 11 ns, because 36 kOhm drove the second pair's 32 um2 of gate and the
  3 um wide load resistors. The fourth attempt, which is kept, cut that node's
  capacitance: load resistors 1 um wide, a second pair of W=8, L=1, mirror
  loads and xout at L=1 and a second-stage tail of 10 uA. The delay is 7.4 to
  9.3 ns at the five corners (worst ss_cold). On the whole channel the hits
  testbench then read 10.1 ns at ss_cold on the low range, whose pulse rises
  more slowly, so the tail is now 12 uA: 8.9 to 9.0 ns at ss_cold (block and
  channel). An output stage of W/L 8 gave
  6.8 ns at tt but moved the trip point with temperature (3.9 mV of drift at
  tt), because it no longer turned on at the pair's balance, so xout stays at
  half the density of the mirror's diode.

Negative trip points joined into one
  The scan first collected its trip points in a list and built the vector with
  compose, which read "-5.27 -3.26" as a subtraction. In 5 of 20 mismatch
  samples (those with a negative trip point at code 40 or 41) the scan stopped
  with too few codes. Each value now goes into the list in parentheses.

Hysteresis narrow at ss_cold
  With 1.5 units of hysteresis current the hysteresis testbench read 2.70 to
  2.75 mV at tt but 1.913 mV at ss_cold, under the 2 mV floor. The hysteresis
  current is now 2 units (one W=4 finger) and the fixed offset 173 units, so the
  threshold is still zero at code 40.

Hysteresis narrow at the top code on the bandgap
  With the bandgap in place of the stand-ins, 2 units of hysteresis gave
  1.815 mV at code 250 at ss_hot (2.84 to 3.13 mV elsewhere), because the
  pairs are deep in their compression there. The hysteresis current is now
  2.5 units (one W=5 finger) and the fixed offset 172.5 units: 2.39 to
  3.41 mV over the five corners and the three codes.

Scan window lost a mismatch sample
  The threshold scan ramped each code from 8 mV under to 2 mV over the trip
  point expected from code 40's offset. With a pair gain that differs by a few
  percent, sample 10 reached code 127 outside that window and the run failed.
  Each ramp is now centred on the last code's offset and spans 9 mV under to
  4 mV over.

Hit chattered on a slow ramp at ss_cold (open on the drawn block)
  The model testbench's block run at ss_cold saw hit rise at 203.21 mV on a
  2 mV/us ramp at code 140, fall 10 ns later and rise again 8 ns after that.
  The gates of the hysteresis switches couple their charge into thp and thn
  in the direction that raises the threshold, and the 25 nA hysteresis current
  needs about 40 ns to outweigh it. Half-size dummy devices on thp and thn,
  driven by the opposite phase, return the charge. On the netlist the same run
  then gave one clean edge at 203.19 mV and a fall at 199.86 mV. The dummies
  were checked on the netlist only.

  The drawn discriminator still switches more than once on a slow ramp at
  ss_cold. A scratch deck on commit d11fa52, not committed, ran the disc
  extracted by ``signoff extract`` with its fingers merged, the bandgap from
  its netlist as in the disc testbenches, code 50, 10 fF on hit and a ramp of
  1 mV/us with a time step of at most 1 ns: hit rose three times within
  108 ns on the extracted block and once on the netlist in the same deck.
  That extraction couples hit into thp with 0.65 fF and into thn with
  0.26 fF, and gives thp 231 fF to vdd, 562 fF to km and 342 fF to pgate,
  where thn has 3.6 fF to vdd and none to km or pgate. The dummies were
  sized for the netlist and do not account for either. Which of these
  dominates was not isolated. The testbenches did not see it: the hysteresis
  testbench's fine ramp runs with a time step of its ramp time over 400
  (25 ns), and the ramp script reads only the first crossing each way. The
  hits testbench's shaped pulses give one hit each at every corner (every
  block extracted, CI on ceb40e3).

Untrimmed trip point and INL under mismatch
  After the faster second stage, 20 mismatch samples at tt gave a trip point
  at code 40 of 17.1 mV at 3 sigma and an INL of 0.52 LSB (sample 11, 0.64 LSB
  on sample 10 once the scan window was fixed). A quadratic fit showed the INL
  to be a bow whose sign follows the sample's LSB, which spread by 2.4%
  (sigma). The attempts, each with the scan over 20 samples:

  1. LSB set to 2 mV on the bandgap's 1.23 V (xrref 1.92 MOhm), Rs 55 kOhm:
     INL 0.70 LSB, not kept.
  2. Pairs of W=16, L=2 and Rs 2 um wide: INL 0.52 LSB, trip point 15.5 mV,
     kept.
  3. The DAC's current mirror (xpass, xcopy, xnref, xnmaster) four times
     larger: the LSB's spread fell to 2.0% and the INL to 0.34 LSB, kept.
  4. The second pair at W=8, L=1 and its tail at 10 uA: trip point 14.7 mV at
     3 sigma, kept. Mirror loads at L=2 gave 13.4 mV but 13 to 16 ns of delay.

Layout
------

Via pads too close to the MIM plates
  The first drawing of the core broke capm.2b_a, capm.11, via.5a, m3.2 and the
  metal1 area rule on lone gate pads, 480 places in all. The lower gate pads of
  each device are joined, the top-plate via sits 1.6 um above the plate, and every
  MIM unit is raised 0.6 um off the rail. DRC is clean in KLayout and in Magic's
  full rules.

High-range gain low after extraction
  The extracted core gave 93.7 to 98.8% of the ideal high-range charge gain, with
  three corners under the 95% limit of the core's own row. Removing coupling
  capacitors one at a time from the extracted netlist at tt showed that 47 fF
  from cfh to csa_f and 17 fF from in to csa_f cost 3.3% and 1.2%. Magic counts
  metal4 over the capm plate as coupling to the metal3 plate below, which the
  plate in fact shields, so each MIM unit now carries metal4 over a tenth of its
  plate only (15 fF at full cover, 3 fF at a tenth). The row reads 97.3 to 101.2%.

Charge gain read at the lowest point
  The core's testbench first read the CSA step at its lowest point, which the
  loop's overshoot pushes to 104.4% at ss_cold. The step is now carried back to
  the middle of the charge pulse along the decay between 2.03 and 2.06 us. Later
  points read low, because the triode feedback does not decay as one exponential.

Gain ratio low on the extracted core
  With the redrawn core the channel testbench gave a gain ratio of 3.807 at tt
  against 3.88, while the schematic gave 3.91 to 3.95. Extraction raised the
  high-range gain by 2.8% and the low-range gain by 0.7%. Wiring capacitance from
  the input to csa_f adds to the small low-range Cf four times as much as to the
  high range, and the low range also rises more slowly, so its gain reads 1.3%
  lower at 10 pF than at 5 pF. Moving pzq's track away from pz cut 75 fF of
  coupling and moved the ratio from 3.828 to 3.807. A 53 fF MIM (xcf5) in parallel with the
  high-range Cf units lowers the high-range gain, which puts the extracted ratio
  at 3.897 to 4.008 over the five corners and the schematic at 4.00 to 4.11.

Input routed through the shared channel
  The extracted input carried 280 fF of wiring, of which 15 fF went to ibcf,
  12 fF to vgf, 9.5 fF to ibc, 9.3 fF to rd1, 7.6 fF to rep_f, 2.4 fF to pzq and
  1.8 fF to the range lines. Its tracks ran through the routing channels of four
  rows and up a metal4 bus beside the bias buses. The input now has its own
  metal4 line right of the capacitor and triode arrays, over a vss metal3 plane
  and between vss metal4 guards. It runs from the pin on the bottom edge to the
  input device's gate bar. The low-range Cf unit reaches the line along a lane of
  the same form over its row's channel. The low-range Mf unit and the switch xs1
  each end their row beside the line, and the bias capacitors have a row of their
  own, which clears the line's path. The extracted input now couples 0.05 fF to
  vgf, 0.11 fF to rangeh and nothing to ibcf, ibc, pzq or rangeb. It keeps 4.6 fF
  to rd1 and 6.9 fF to rep_f inside the common-centroid input device, and 47 fF
  to d1 from the drain strap over the gates. Of its 298 fF, 235 fF goes to vss.
  On the supply testbench at tt (extracted core, schematic other blocks), the
  equivalent input charge fell from 26.4 to 23.2 e on the low range and from 21.0
  to 19.2 e on the high range. The transfer from vdd to the output at 4 MHz fell
  from 0.273 to 0.221 V/V on the low range and from 0.031 to 0.014 V/V on the
  high range.

Gain ratio high after the input was redrawn
  The redrawn input raised the low-range gain by 1.5% at tt, and the channel
  testbench then gave a gain ratio of 3.961 to 4.068 over the five corners, with
  4.066 at tt, where the mismatch samples spread. xcf5 went from 53 to 43 fF
  (w 4.9 to 4.4 um), which gives 3.933 to 4.040 over the corners. A first try
  in the wrong direction (68 fF) gave 4.004 to 4.111. The core's own row reads
  96.97 to 97.77% of the ideal high-range gain.

Channel with every block drawn
  The CI run on commit 118d9fb simulates every block from its extraction. Its
  channel testbench at the five corners gave gains of 5.22 to 5.51 mV/fC on the
  high range and 20.63 to 22.25 mV/fC on the low range, a gain ratio of 3.932 to
  4.040, 6.08 mW at tt (5.97 to 6.21 mW in the 11 mismatch samples that had finished) and
  a low-range peaking time of 80.87 ns at ss_hot, over its 80.5 ns limit. The
  trim sits at code 0 there. With the core and shaper2 extracted it read 79.90
  ns, and shaper1's drawn R1, 1.5% longer than its netlist, adds the rest. The
  row and the whole-channel row (15.53% there) stood in ``signoff/pending``.

Low-range peaking time at ss_hot
  The trim runs at 27 C and 1.8 V, and at ss it picks code 0 from a peaking
  time of 90.9 ns at code 3 (ideal code 0.13), so ss_hot carries the
  peaking time's rise from 27 to 70 C untrimmed. xrbase is drawn as five units
  of 53.968 um, whose ten contact heads make R1 at code 0 90.8 kOhm where the
  single resistor of the netlist gave 89.3 kOhm. The units are now 51.42 um in
  the layout and in the netlist, which draws xrbase as the same five units, so
  R1 at code 0 is 86.6 kOhm in both, 3% under the first netlist's value. The
  channel testbench on every block extracted (``signoff sim``, one corner at a
  time, fingers merged) then gave a low-range peaking time of 80.04 ns at
  ss_hot (code 0) against 80.87 ns, 69.40 and 72.27 ns at tt (code 2, as
  before) and 65.99 and 68.35 ns at ff_cold (code 6). The high-range gain fell
  from 5.47 to 5.35 mV/fC at tt, and the worst whole-channel error is 14.35% at
  ss_hot. Shaper1's trimmed pole reads 39.31 ns at ff_cold and 42.46 ns at
  ss_hot on the block alone. The CI run on commit ceb40e3 gave the same
  figures.

CI time with every block drawn
  Each channel testbench run took 7 to 11 minutes in that CI run, eight at a
  time on 8 cores, against about 4 minutes with the core alone extracted, and
  the channel testbench alone took about 40 minutes of it. The model testbench's
  block runs at tt took more than its 20 minute time-out outside CI, so the model
  benches now have 60 minutes. The whole run is far over the 30 minutes aimed at
  (the run on commit 3f27e06 took 39 min 35 s), and it had not finished when
  these notes were written. The channel's 20 mismatch samples and the planted
  faults that rerun the channel and the model at every corner are the first
  candidates to move to shorter testbenches or to make targets.
  The cause was the finger-by-finger extraction (next entry). With the fingers
  merged, the CI run on commit ceb40e3 took 39 min 25 s on 2 cores: 33 min 17 s
  for the channel's configuration, of which 13 min 27 s for its rows and
  19 min 50 s for its five planted faults, which rerun the channel and the
  model at every corner, and 3 min 13 s for the five blocks' own
  configurations. The rest went to the unit tests, the drawing and the
  extraction.

Junction sizes on the wrong side of a merged finger
  The first finger merge put each finger's drain and source in name order, so
  that fingers turned round would join their twins, but kept the fingers'
  ad/pd and as/ps where they were. A turned finger's source junction was then
  counted on the drain. The sizes now swap with the terminals, and the test
  case turns one finger round with unequal drain and source sizes.

Supply rejection with every block drawn
  With every block extracted (CI on ceb40e3) the supply testbench gives 36 e on
  the low range and 64 e on the high range at worst (ff_hot), against 35 and
  34 e with the core alone extracted (CI on 3f27e06). Both hold the 150 e
  limit. The high range doubled, which points at a path after the core, where
  165 fC of full scale makes every stage's supply noise count 4.1 times more
  in electrons than on the low range. The path was not traced.

Extracted transistors simulated finger by finger
  Magic extracts every finger of a transistor as a device of its own, so the
  five drawn blocks gave 2142 transistors where their netlists have about 260,
  and one channel testbench run took 6 min 53 s at tt on one core. The CI run
  on two cores did not finish within its two hours. ``make pex`` now extracts
  each block in its own configuration and merges the parallel fingers of each
  transistor (same terminals, model, width and length) into one instance with
  m and mult (``layout/merge_fingers.py``). The kit's models read mult for the
  spread of a mismatch sample, so one instance draws the spread that its
  fingers give together. The channel's configuration simulates these netlists,
  which signoff matches against the schematics. The 2142 fingers became 385
  instances, and the ngspice run of the channel testbench at tt took 43 s
  against 6 min 53 s. Its figures moved by less than 0.02% (5.4723 against
  5.4724 mV/fC on the high range, 72.937 against 72.950 ns on the low range,
  6.0848 mW on both). At ss_hot the merged netlists give a low-range peaking
  time of 80.8724 ns, where the CI run on commit 118d9fb read 80.87 ns finger
  by finger.

Shaper2 layout
--------------

Wire loads refused by LVS
  The netlist carried estimated wire loads (30 fF on vgp and vgn, 50 fF on
  outp_a and outn_a) as ideal capacitors, which LVS refuses, so they were dropped
  once the block was drawn. Extraction now gives 80 fF on vgn, 82 fF on vgp and
  51 to 55 fF on the amplifier outputs.

Spacing and area errors in the first drawing
  The first drawing broke m2.2 in 18 places and m3.6 in 32 places in KLayout.
  The source strap of each bridge pfet started 0.1 um from its drain's via pad,
  because a wire runs half its width past its end point. A via2 placed straight
  on a via3 at the spines leaves 0.125 um2 of metal3. The strap now starts at its
  strip, and every stacked via uses stack, whose 0.5 um pad holds the area rule.
  Both decks are clean.

Damping row at a fixed code
  The block's row first read the damping at code 3 with limits of 0.76 to 0.84.
  At the fast corners code 3 puts the poles at 8.0 to 8.6 MHz, where the OTA's
  own lag weighs more, and the schematic already read 0.733 at ff_hot. The
  testbench now trims as the channel does, to the code whose natural frequency
  lies nearest 6.3 MHz, and the limits come from the plan's pole set with only
  the damping changed: 0.72 gives 0.5% undershoot and 0.87 a 0.5% tail 250 ns
  after the peak, half of each channel limit. On the schematic, before the
  resize below, the row read 0.755 (ff_hot) to 0.836 (ss_cold).

Damping lower after extraction
  shaper2's own testbench (shaper2_poles) read a damping of 0.792 and 6.49 MHz at
  code 3 and tt on the schematic, and 0.768 and 6.27 MHz on the extracted block.
  Of the 80 fF on vgn, 17 fF to foldp and 16 fF to tail lie inside the input pair,
  between its gate fingers and the generator's strips. Narrowing the pair's
  drain and source straps from 2 to 0.5 um moved the damping by 0.0001 only, so
  the loss is left in.

Low-range peaking time past its limit at ss_hot
  With the core and shaper2 both extracted, the channel testbench at the five
  corners gave a low-range peaking time of 81.05 ns at ss_hot, where the trim
  already sits at code 0, and a worst error of 15.8%. The extracted pole pair is
  3.4% slower than the schematic's. Every MIM part of the networks is now 4.5%
  smaller in area, which gives 79.90 ns and 14.1% there, with every row of the
  channel, loops and shaper2 testbenches met at the five corners. The faster
  parts lower the damping further, so the block's own row reads 0.728 (ff_hot)
  to 0.792 (ss_cold) extracted and 0.745 to 0.821 on the schematic, inside 0.72
  to 0.87 (``signoff run signoff/shaper2.toml``).

Trim code at typical moved on extraction
  With the core and shaper2 both extracted and the resized parts, the channel
  testbench at tt still trims to code 2, because code 3 peaks at 73.2 ns. The
  schematic trims to code 3 (70.4 ns). Both hold every row, with a worst error of
  7.79% extracted and 4.08% on the schematic.

Reference layout
----------------

The reference and its bandgap are drawn as one cell by ``layout/reference.tcl``,
the bandgap on the left and the beta multiplier on the right, 478.5 by 132 um.
Every device is placed at its own coordinates on a supply rail that ties its
guard ring, and every net is wired by hand on metal2 across and metal3 up and
down, with no shared channel. The matching groups are:

- the 1:4 beta pair and the cascode sink in two rows (pair unit, xndiode with
  xncas_sink, pair unit), mirrored between the rows, with a dummy finger at
  each end of every device
- the PMOS mirror units (xpleft, xpright, the four outputs and xpsense) as one
  interdigitated array of four rows with 16 fingers each, the outer rows in one
  order and the inner rows in the reverse order, with a dummy finger at each end
- xrbeta between two dummy units, and the divider as ten units of 30 um for each
  half between two dummy units
- the 1:8 pnp pair as a 3 by 3 array with xqa in the centre, and xqout beside it
  between two dummies
- the bandgap's PTAT mirror as four rows on the same scheme as the PMOS mirror,
  the input pair over two rows in common centroid, and the load mirror
  interdigitated
- the bandgap's resistors as one row of 38 um units, with the three xrptat units
  in the middle, the thirty xrout units split in two chains on either side, and
  xrtap at the end of the second chain

vbg and ibd cross the beta multiplier on metal4 to the pins on the right edge,
with the bias outputs and vcm. nbias is labelled, because the start-up testbench
drives it.

pnp cells too close
  The kit's pnp cells were first placed at their 6.7 um outline, which left the
  collector rings of neighbours 0.26 um apart: 17 difftap.3 errors in KLayout
  and 296 diff/tap.3 errors in Magic. At the kit's own array step of 6.44 um the
  rings overlap and merge, and DRC is clean.

Sink drains left open
  LVS found one nfet_01v8 more in the layout than in the schematic and an nbias
  without xndiode's drain. In the cascode sink rows nbias is both the gate and
  a drain, and the jumper between the drain track and the gate line was drawn
  from the gate track to itself. It now joins the lowest and the highest nbias
  exit of the device.

Tail diode with a floating gate
  LVS then found xntail_diode's gate alone. Its drain and gate reach their
  metal3 column by metal2 stubs, and the column had a via only at the drain.
  Every stub now has its via, and LVS matches.

Bandgap voltage up by 4 mV after extraction
  The reference testbench at tt gave vbg 1.2356 V from the layout and 1.2319 V
  from the schematic, and ibd 1.948 against 1.985 uA. The netlist gives xrptat
  and xrout as single devices, while the layout draws them as 38 um units in
  series, so each unit adds its own contact ends. The same testbench run in
  ngspice on the netlist gave 1.2322 V and 1.986 uA, and with xrptat split into
  three units and xrout into thirty 1.2360 V and 1.948 uA, the extracted
  figures, so wiring plays no part. The netlist is left as it is,
  because both lie well inside the 1.15 to 1.27 V of the bandgap rows. Over the
  five corners the extracted reference gives 1.2328 to 1.2356 V
  (``signoff run signoff/reference.toml``).

Channel with the drawn reference
  With the core and the reference extracted and the other blocks from their
  netlists, the channel testbench met every row at the five corners: the worst
  error 12.4% at ss_hot, the gain ratio 3.917 at ss_cold, the low-range peaking
  time 78.7 ns at ss_hot and the power 6.084 mW at tt, as in the CI run with the
  reference from its netlist. At tt the noise testbench gave 404 e on the low
  range, the supply testbench 26.4 and 21.1 e, the ready time 200 us, and the
  start-up row 100.0% at all five corners.

Shaper1 layout
--------------

``layout/shaper1.tcl`` draws shaper1 as one cell of 263.3 by 115 um, which
both instances use. R1 and C1 sit on the left edge beside the in pin: xrbase as
five 1 um units of 53.968 um in series, the three segments beside it and a
dummy unit at each end, with the C1 banks as one row of MIM units above them.
The kit's generators draw 1 um poly with the 0.69 um generator, and the MIM
sides are drawn on the 10 nm grid (2.88, 4.04, 5.6 and 13.08 um), within 0.2%
of the netlist. The amplifier and bias devices lie in two NMOS and two PMOS
rows, the trim and start switches in matched slots between them, one slice of
five slots for each trim bit, and the four bias filters each in a well of its
own on a rail of its output. The netlist drops its two estimated wire loads,
which the extraction replaces.

Bias line shorted to vss
  LVS first found bias_p joined to vss. The gate column of the filter xfn and
  that of the timer xmtimer stood on one x, one rising to the vss lane and the
  other falling to the bias_p lane. The timer now starts 5 um further right.

Lone gate pads and close lanes
  DRC then found 135 lower gate pads of the short switches under the metal1
  area rule, the filters' gate tracks 0.1 um from the lane above them, the
  out_f column within 1.34 um of two MIM plates, and one source drop too close
  to the vss trunk. Every run of gate pads now has its lower pads joined, the
  lanes above the filters moved up by 0.2 um, out_f rises left of the MIM row,
  and the drop is merged with the trunk.

Time constant up after extraction
  The shaper1 testbench (code 3, tt) gave a transimpedance of 102.4 kOhm and a
  time constant of 40.37 ns from the layout, against 100.8 kOhm and 40.14 ns
  from the netlist. xrbase is drawn as five units, whose contact ends add about
  1.5% to R1. In the channel testbench at tt with the core, the reference and
  shaper1 extracted, the trim then picks code 2 instead of 3, and the gains
  read 5.32 and 21.33 mV/fC against 5.07 and 20.35 mV/fC with shaper1 from its
  netlist. Every row of the channel testbench still holds at the five corners:
  the worst error 13.4% at ss_hot (12.4% before), the low-range peaking time
  79.4 ns at ss_hot (78.7 ns before), the gain ratio 3.914 at ss_cold and the
  high-range gain 5.357 mV/fC at ff_cold. The loops testbench at the five
  corners gave at least 62.2 degrees for the CSA (ss_hot) and 84.7 degrees for
  shaper1 (ff_cold).

Pole at code 3 outside its window
  shaper1's own row holds the time constant at code 3 within 0.75 to 1.30
  times the plan's 40.8 ns, the spread that the plan gives for the product of a
  poly resistor and a MIM capacitor. It is missed at ff_cold, where the layout
  gives 29.65 ns and the netlist 29.49 ns, and at ss_hot, where the layout gives
  53.046 ns against 53.04 ns. The pole at a fixed code spreads by -27% to +31%,
  more than the plan's estimate, because it also carries the amplifier's finite
  loop gain. The row stays, as a stretch row listed in ``signoff/pending``,
  beside the binding row below.

Trimmed pole as the block's row
  The channel trims shaper1 and shaper2 together, so a pole at a fixed code is
  not a figure that the block must hold. The shaper1 testbench now also sweeps
  the eight codes and keeps the one nearest 40.8 ns, as a trim would. The codes
  step by 3.0 ns at code 0 and 4.0 ns at code 7 (30.83 to 55.32 ns at tt,
  extracted), so a trimmed pole lies within 2 ns of 40.8 ns wherever the codes
  cover the corner, and the binding row holds it within 38.4 to 43.2 ns. A
  local run at tt, ff_cold and ss_hot on the extracted block gave 40.37 ns
  (code 3), 40.71 ns (code 7) and 40.45 ns (code 0), so the fast and slow corners
  sit at the two ends of the trim range.

Discriminator layout
--------------------

The discriminator is drawn by ``layout/disc.tcl`` (545 by 400 um). The two
pairs sit in one row of eight single-finger halves (inp, thp, thn, inn, inn,
thn, thp, inp), their eight tail halves in four rows of two below them, the
loads beside the pairs and the two degeneration resistors outside the loads,
each pair of resistors drawn as mirror images. The DAC's units are rows of one
pfet each, every row a run of 2 um fingers with the strips vdd, middle node,
output, middle node, and each bit's rows spread over the array so that its
centroid lies near the middle. The outputs leave the array on the side that
faces the switches, which sit beside the preamplifier.

Snaked resistors extracted short
  The first LVS read xras and xrbs at L=305.28 um against 314 um, the loads
  at 108.62 um against 113.3 um and the 0.35 um resistors about 4 um short,
  because Magic does not count the ends of a generated snake as the netlist's
  length does. Each snake's segment length now adds the shortfall that LVS
  reported for its width and segment count, and every resistor now extracts
  within 0.2% of its netlist length (xrop and xron 99.675 um against 99.5 um,
  xrref 1914.8 um against 1913 um).

Vias on both strips of a 0.15 um gate
  The strips of a minimum-length device are 0.44 um apart, and two via pads
  at one height broke the metal1 spacing (33 errors in KLayout). Each via now
  sits 0.1 um outside its strip. The lone lower gate pad of a single-finger
  device was under the metal1 area rule (24 errors) and is widened to 0.4 um.

Gate lines across the array's output bars
  The mirror's pgate line and the hysteresis source's gate line crossed the
  left edge of the array at the height of a row's output bar, which gave
  metal2 spacing errors and, for the hysteresis gate, a short between pgate
  and an output. The mirror's line rises on metal3 between two rows, and the
  hysteresis source's gate sits 0.72 um higher.

Open nets at metal3 jumps
  LVS split en_b, out3 and every th pin, because metal2 wires met a metal3
  jump between its ends, where no via was drawn, and the th spines stopped
  above the wire to their switch. Each such crossing now has its via.

Power and delay of the first drawing
  The first drawing gave the tails four fingers of 10 um (nf=10 of 4 um in
  the netlist) and xgain_tail four of 12 um, with the pair's bars running the
  full 108 um between loads at the block's edge. On the disc testbench at tt
  the supply current rose from 58.3 to 62.7 uA (0.125 mW against 0.12 mW),
  because the kit's models are binned by finger width, so the wider fingers
  no longer mirror xnbias at the netlist's ratio. The delay rose from 8.47 to
  11.49 ns, with 29.4 fF of wiring on each of xa and xb, 6.4 fF of it between
  the two. The tails are now four rows of two halves with the netlist's 4 um
  fingers (A C, D B, B D, C A from the bottom), xgain_tail is two rows of six
  4 um fingers, the loads stand beside the pairs as snakes of six segments,
  and each bar spans only its own taps.

Delay over the limit on the extracted block (open)
  With the drawn block extracted, the disc testbench at tt reads a delay of
  11.57 ns against the 10 ns limit (8.47 ns from the netlist), while the
  power (0.1172 mW), the load on inp and inn (68.3 and 67.7 fF) and the
  hysteresis (3.55 to 3.62 mV) hold. Shortening xa and xb from 29.4 to
  20.7 fF of wiring moved the delay by less than 0.1 ns, so the preamplifier
  is not the cause. The slow nodes are those of the second stage and the
  output: out2 carries 13.7 fF of wiring on its 50 um climb to xout, sg
  18.8 fF, out3 9.4 fF and hit 61.8 fF on its run to the right edge. The next
  drawing must put xout, xout_sink and the output inverters directly above
  the mirror load, so that out2 and out3 are a few um long, and drive the
  long hit route from a larger buffer. The hits testbench on the extracted
  core and discriminator reads 11.87 ns on the low range and 11.00 ns on the
  high range at tt, so hit_delay is missed as well.

Testbench that never saw the drawing
  The disc testbench instantiated disc_open, whose DAC loop is open for the
  Tian probe, so with the layout in place its delay, load and power still
  came from the netlist. It now measures the drawn disc, and probes the loop
  on a copy of disc_open with its own supply and bandgap, so pm_dac remains
  a schematic figure.

Model
-----

Discriminator run of the model without a bandgap
  With the reference drawn, the netlist that the model testbench's block runs
  include holds the extracted reference and no bandgap subcircuit of its own,
  so the discriminator run stopped at its bandgap instance. It now places the
  whole reference, as the channel does, with a resistor on ibc, so the model's
  trip point, LSB, hysteresis and delay come from the drawn bandgap and the drawn
  discriminator.

Core tail at the end of its fitted range
  With every block extracted, the model testbench's core run at tt gives a
  pole-zero tail so small that the exponential fit over 0.3 to 1.5 us after
  each pulse ends at the top of its time-constant grid (30 us) on the high
  range and at 1.53 us on the low range, with residues of -1.7% and -2.3% of
  the main charge. With the core alone extracted the fit gave 1.01 us and 170
  ns, with +0.9% and +0.3%. The model's peaks still agree with the transistors
  (1.42% and 1.63% at tt), and the channel's own tail rows read 0.33% at
  worst (CI on ceb40e3), so the fit was left as it is. A longer tail window
  would be needed before the model's tail can be read as a figure.

Shaper1's loop lag left out
  The first model had shaper2's fitted real pole as its only lag. At tt with the
  extracted core it read 0.67% high on the high range and 1.34% high on the low
  range. The .ac fit of shaper1's transimpedance gives a second real pole of
  1.7 ns beside its 42 ns decay. Both lags now act as one pole of their sum, and
  the same run reads 0.05% and 0.62% high.

Range changes inside the core's tails
  The core testbench first used the channel testbench's timing, with the low-range
  pulse 2.5 us after a range change. The pulse's tail fit then took up the change's
  own slow recovery, and on the schematic both changes read about +22 fC into
  shaper1 in the first 150 ns. Every pulse and change now stands 5 us from the one
  before. A change to the low range then drives 22.2 fC and a change to the high
  range -8.3 fC on the schematic, and 27.6 and -23.9 fC on the extracted core, all
  at tt.

Range change to the high range after a pulse
  With one fixed charge for each range change, the model put +81 mV on the
  output for the channel testbench's change to the high range, 2.5 us after a
  full-scale low-range pulse, where the transistors give -31 mV (tt, extracted
  core). The change's charge depends on the CSA output step left from the pulse.
  Schematic core runs at tt, with the change 2.5 us after 20 or 40 fC or 1.5 us
  after 40 fC, gave 2.6, 23.7 and 57.6 fC into shaper1 for 11.7, 23.0 and 48.2 mV
  left at the CSA output, against -23.7 fC with no pulse. The model now keeps the CSA step as a state and adds a
  charge in proportion to it, fitted from a change at rest and one 2.5 us after a
  pulse. The same change now gives -62 mV in the model. The rest of the
  difference is left, and the change to the low range reads -104 mV against
  -110 mV.

Error lines that were figures
  The model testbench first failed any ngspice run with a line starting with
  "error", which caught the channel testbench's own error_pct figure. Only lines
  starting with "Error" or "ERROR" as a word now count.

Rice's count with the wrong sign in its exponent
  The first noise hit-rate record gave Rice's count at three times the rms as
  2.8e5 hits in 1 ms, where the record counted 33. SystemVerilog binds a unary
  minus tighter than ``**``, so ``-u ** 2`` is the square of -u and the exponent
  came out as +u^2/2. It is now written ``-(u ** 2)``, and the same record (the
  earlier tt parameters with placeholder discriminator figures, high range, 2 ns
  step) gives 35.0 against 33 hits.

Discriminators on outp - outn
  The record's extra discriminators first watched outp - outn. The model updates
  outp and outn one after the other in the same time step, so the difference
  changed twice a step and passed through a value halfway between the old and
  the new output, from which the crossing was placed. They now watch the model's
  own differential output, which changes once a step, as the model's own
  discriminator does. With the time above each threshold taken from hit's edges
  instead of every step, 1 ms of record at a 2 ns step went from 35 s to 28 s.

Hit-rate record too short at a 2 ns step
  At a 2 ns step the record ran 1 ms of noise on both ranges in 28 s, so a run
  of a few minutes would expect only about 10 hits at four times the rms. The
  record now steps at 4 ns, which halves the run time for the same length and
  lowers Rice's nu0 by 0.2% (3.148 against 3.155 MHz at a 0.25 ns step, high
  range, earlier tt parameters). 24 ms of record then took 4 min 48 s and
  expects 25 hits at four times the rms.

Self-check stopped by its planted bugs
  The self-checking testbench sizes the discriminator's pulses from the gains it
  has just measured, and first stopped with an error when it could not measure
  them. Both planted bugs of the self-check (the stuck NaN and the unsettled range
  change) then ended the run instead of printing failures. It now counts a
  failure and goes on at the nominal gains, so every later check is printed.

Testbenches
-----------

Drifting baseline read as pulses
  The ready-time script first accepted any positive settled amplitude. Its test
  case with a drifting baseline and no pulses read a ready time of 15 us, because
  the drift after each pulse time gives tiny amplitudes of nearly equal size. The
  script now refuses a settled pulse under rd_floor, which the power-up
  testbench sets to 0.4 V, half the nominal 0.8 V.

Trim at the corner's temperature
  The trim script set option temp=27, which ngspice ignores in a sourced
  script, so the trim's transient ran at the corner's temperature (TEMP = 70 in
  the ss_hot log). It now sets the variable temp, which does take effect, and
  the reset after the trim returns every later analysis to the corner's own
  temperature, as each log's "Doing analysis at TEMP" lines show. The range and
  trim pins now follow the 1.8 V trim supply too, where they stayed at the
  corner's supply. At ss_hot the trim's peaking time at code 3 moved from 89.7
  to 88.6 ns, and the code stayed 0.

Operating point taken from a transient
  When Newton, gmin and source stepping all fail, ngspice runs a transient and
  takes wherever it ends as the operating point, with only a note in the log.
  The noise and loops benches turn this fallback off before their operating point
  and check the rest levels, so a missing or false operating point fails the run.
  With the fallback off, the whole channel converges by dynamic gmin stepping at
  all five corners. The failure seen in the review of the first landing was not
  reproduced, and its cause is not known.

Peaking time in steps of the time grid
  The transient allows 2 ns steps, and the largest sample was taken as the peak,
  so peaking times came in steps of about 2 ns. The peak is now interpolated by a
  parabola through the largest sample and its two neighbours. At tt the peaking
  time moved from 75.3 to 75.5 ns on the high range and from 77.5 to 78.1 ns on the
  low range.

Trim code lost
  The first shared trim script cleared every vector before applying the chosen
  code, so alterparam received an empty value. The code is now applied before the
  vectors are cleared.

Behavioural discriminator read through a divider
  The behavioural discriminator that tests the discriminator block testbench
  first fed its delay RC from the node between the comparator and its own 1 kOhm
  filter. That made a divider, so the testbench read 10.0 ns of delay and 3.06 mV
  of hysteresis where 5 ns and 3.3 mV were meant. The RC is now fed from the
  comparator's source, and a ten times higher comparator gain keeps the positive
  feedback from tripping it 0.13 mV early, so the testbench reads 4.98 ns,
  3.29 mV and a trip point 0.013 mV from the intended one.

Noise input refused
  The charge source has no AC magnitude, and ngspice refuses such a source as the
  noise input with a misleading message about iterations. The noise bench gives it
  an AC magnitude with alter, which leaves the output noise unchanged. The source
  keeps no AC magnitude in the shared stimulus, because the loops bench must not
  inject at the input.

Loop phase read on the wrong branch
  With the core's xb3 at W=1.65 or 1.85 the loops testbench read pm_csa as -73
  to -97 degrees at tt and ff_cold, while the channel's transient settled as
  before. The loop gain's phase matched that at W=1.5 within 1 degree at 1 MHz
  and 100 MHz, but 360 degrees higher. A sweep of 400 points a decade at ff_cold
  showed the cause: the loop gain has a pole pair near 850 Hz in the right half
  plane, with a peak of 113 dB, and its phase rises through 180 degrees there.
  Holding ibcf or pd0f on an ideal capacitor removed it, while holding vbnc,
  vbncf, vbpc, vgf, vgq or pd2 did not. With the CSA loop broken, the fold
  sink's Cgd carries the CSA output swing into ibcf, and ibcf drives both the
  fold sink and, through pd0f, the fold source. That loop needs the broken CSA
  loop's high output impedance, so the closed channel never shows it, but it
  turns the continuous phase by 360 degrees before the crossing. A capacitor
  from ibcf to vss (xcn1) removes the pair. 5 pF was enough before the fold
  sink family's second doubling and was not after. 25 pF held at the five
  corners, but the crossings run put the pair back at ff_rchigh_cold_1v9 (fast
  transistors, high resistors and capacitors, -20 C, 1.9 V), where pm_csa read
  -96 degrees. 50 pF removed it there on the schematic, and xcn1 is now 60 pF
  (loops testbench on the extracted core, commit 173d723: 63.4 degrees at
  worst over the five corners and 64.3 over the eight crossings).

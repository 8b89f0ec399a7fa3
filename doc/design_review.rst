Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The
table keeps each failing case, its severity, the fix and the run or row that covers
it. Rows marked pending are in ``signoff/pending`` and are not met yet. Figures are
from the CI run on commit ed2486a, with the core extracted and the other blocks
schematic, unless a row says otherwise.

Plan review
-----------

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
1   Trimming C1 alone moved the gain 16% at ss   high      R1 and C1 both trimmed by the square root of a step  gain_high, gain_low at ss_cold and ss_hot
2   Bridged-T feedback adds a real zero          high      input T with a shunt capacitor cancels it            peaking and tail rows (met)
3   CSA loop could not be broken once drawn      high      every loop leaves its cell through a port pair       pm_csa on the extracted core, 64.1 degrees
                                                                                                                at worst (met)
4   Replica loop never checked                   high      1 pF MIM at the replica output, row pm_replica       pm_replica, 77.1 degrees at worst (met)
5   Offset budget used the wrong gain            high      budget at the output, 8 mV each at 3 sigma           offset, offset_mismatch (21.0 mV, met)
6   Trim range missed the fast corners           medium    code 3 nominal, 0.76 to 1.32                         peaking rows at ff_cold, ff_hot
7   1/f noise and input Cgd underbudgeted        medium    L = 0.4 um, 504 um2 gate, an input cascode in place  enc_low in the noise bench (579 e, met)
                                                           of a large folded branch
8   Shaper2 input common mode moves 0.25 V       medium    input pair sized for 1.0 V at ss_cold                function and gain rows at ss_cold
9   High range had no noise budget               medium    high-range column, k = 6 (k = 12 gained 7 e on the   enc_high_stretch, 1180 e, printed (unmet)
                                                           low range for twice the MIM area)
10  Shaping resistor type was open               medium    res_high_po for every time constant                  peaking rows at ff_hot
==  ===========================================  ========  ===================================================  ==========================================

Second review
-------------

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
1   Quiet shaper1 copy has a larger feedback     high      the core loads the quiet input with its own 2 pF     pm_shaper1 prints both instances, 84.3
    factor, and no row covers it                           Cpz and six Mpz units from the replica level         degrees at worst (ff_cold, extracted, met)
2   Gain ratio checked only at 5 pF              medium    the channel bench repeats both ranges at 10 pF and   gain_ratio 3.897 at 10 pF, ff_hot (met);
                                                           every value is judged                                10 pF reads 1.3% below 5 pF
3   A range change that does not settle passes   medium    the channel bench changes range both ways and        range_settle_down, range_settle_up (met);
    every row                                              prints the distance 2 us later, and the model's      model_bench, 0 failures (met, CI on
                                                           self-checking testbench checks its own changes       82fc87a)
==  ===========================================  ========  ===================================================  ==========================================

Review of the first landing
---------------------------

Schematic figures come from ``make schematic`` on commit ed2486a, extracted-core
figures from the CI run on the same commit, both worst over the five corners and
the 20 mismatch samples where the row has them.

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
11  Bias noise swamps the ENC (6,100 e)          high      every core and shaper1 bias gate filtered by a long  enc_low: 568 e schematic, 579 e extracted
                                                           pfet chain and a MOS capacitor (corner near 1.5      (ss_hot, met); the noise testbench ranks
                                                           kHz), source and fold sink at large overdrive, an    its five largest contributors, led by the
                                                           input cascode                                        input device
12  The channel has no DC operating point        high      the small-signal benches turn off ngspice's          noise and loops testbenches at every
                                                           transient fallback and check the rest levels, so a   corner and crossing; tests of the
                                                           missing or false operating point fails the run       operating point check
13  Shaper2 is slow, so the trim runs out at tt  high      shaper2 testbench fits its poles at every code; the  trim code 3 at tt; peaking 64.9 to 75.6 ns,
                                                           poles moved to 6.3 MHz, 0.80 damping at code 3 to    undershoot 0%, tail 0.53% at worst
                                                           take up the chain's fixed lags                       (extracted, met)
14  Mismatch doubles the undershoot and tail     high      cause confirmed from the unit thresholds of each     undershoot 0.002% and tail 0.57% under
                                                           sample; triode units now 45 um long, quiet units on  mismatch (extracted, met)
                                                           a filtered vgf, high-range Mf switched with Cf
15  Offset margin is thin                        medium    NMOS OTA pair and long sinks in shaper2, shaper1's   offset_mismatch 18.9 mV schematic, 21.0 mV
                                                           mirror 1:5.5 with larger bias devices                extracted (met)
16  The common-mode loop has little gain         low       CMFB with an NMOS lvt pair, mirror load and an RC    pm_cmfb 62.6 degrees (ff_cold, met); common
                                                           zero                                                 mode within 3 mV of vcm at every corner;
                                                                                                                crossings table
17  Peaking time read on a coarse time grid      low       the peak is interpolated by a parabola through the   peaking rows and the trim code; tests of
                                                           largest sample and its neighbours, in the trim run   the peak script
                                                           and the measurement alike
==  ===========================================  ========  ===================================================  ==========================================

Review of the drawn core
------------------------

Figures are from the CI run named in the README, with the core extracted and
the other blocks schematic, worst over the five corners and the 20 mismatch
samples where the row has them, unless a row says otherwise.

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
18  Supply noise reaches the input (2.05 V/V at  high      range inverters on a filtered local rail (xrr1,      supply_low and supply_high, 35 and 33 e
    4 MHz, about 500 e for 1 mV rms)                       xrr2, xcrr), a 7 pF capacitor from pd0f to vdd       at worst (met)
                                                           (xcc4); paths ranked in the design notes
19  Start from power-up unmeasured (no gain      medium    power-up testbench; a start aid in the core and in   ready_time, 300 us (met)
    200 us after the ramp at tt)                           shaper1 shorts the bias filters until a slow timer
                                                           trips
20  Trim ran at the corner's temperature         medium    the trim sets the temperature variable, runs at 27   the TEMP lines of each testbench's log;
                                                           C and 1.8 V with the pins at 1.8 V, and reset        peaking rows (met)
                                                           returns to the corner
21  Datasheet gave typical figures as worst      medium    every datasheet entry gives the worst corner beside  the datasheet against the CI run's table
                                                           the typical figure; peaking time at 10 pF and each
                                                           range change's excursion are printed
22  Input net couples to bias and range lines    medium    the input runs up its own metal4 line beside the     couplings of in on the extracted core (vgf
                                                           arrays, over a vss metal3 plane and between vss      0.05 fF, rangeh 0.11 fF, none to ibcf,
                                                           guards, and crosses no routing channel; xcf5 set to  ibc, pzq, rangeb); supply_low and
                                                           43 fF for the new wiring                             supply_high (met)
23  CSA output cascode at its edge at ff_hot     low       fold sink family four times as wide, xm4 three       inl_corners, 0.268% at ff_hot (printed);
                                                           times, xb3 W=3.0: xm4 has 0.19 V against 0.09 V of   the design notes' scratch deck
                                                           vdsat at the 165 fC peak at ff_hot (schematic)
24  Quiet shaper1 doubles shaper1's noise        medium    5 pF across the quiet instance holds its gain near   enc_low 460 e (met), enc_low_stretch
                                                           one in the band; the input devices are               (met), enc_high_stretch 1030 e
                                                           nfet_01v8_lvt for their flicker noise                (unmet, three attempts recorded)
25  Power over its limit in 8 of 20 samples      medium    the reference's pair, mirror and resistor four       power 5.97 mW, power_mismatch
                                                           times larger; shaper1's input path at half           6.10 mW (met)
                                                           current; the fold sink family wider
==  ===========================================  ========  ===================================================  ==========================================

Review of the discriminator plan
--------------------------------

Figures are from the CI run on commit 3f27e06 (discriminator and bandgap from
their netlists, core extracted).

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
26  The discriminator breaks the power limit     high      discriminator with its bandgap held to 0.12 mW;      disc_power 0.117 mW, power 6.09 mW,
                                                           power rows taken with both in place                  power_mismatch 6.25 mW (met)
27  The threshold drifts with temperature        high      a bandgap of the kit's pnp devices, the LSB a ratio  disc_drift 0.37 mV, bandgap_drift 0.143%
                                                           of like resistors times vbg, codes -80 to +430 mV    (met)
28  A plain two-pair preamplifier is not linear  high      split tails with equal res_high_po degeneration,     disc_dnl 0.394, disc_inl 0.326 LSB,
                                                           hysteresis steered by hit in the DAC                 disc_hyst 2.39 to 3.32 mV (met)
29  The crosstalk row would let a neighbour      medium    open: crosstalk judged with the neighbour's noise    open until the array
    fire                                                   and a five-sigma threshold
30  The drawings came before the circuits they   medium    circuits settled first, then every block drawn with  disc_load (met); the tile and its LVS
    draw                                                   its own configuration; the wire loads between        against the channel are open until the
                                                           blocks sit in a testbench include; the load is read  tile is drawn
                                                           as input admittance
31  Hit switches more than once on a slow        medium    open: the dummies cancel the switches' charge on     no row; the README and the datasheet
    threshold crossing at ss_cold, drawn                   the netlist only; the drawn thp and thn are not      state it
                                                           balanced
==  ===========================================  ========  ===================================================  ==========================================

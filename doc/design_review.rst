Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The
table keeps each failing case, its severity, the fix and the run or row that covers
it. Rows marked pending are in ``signoff/pending`` and are not met yet. Figures are
schematic, from the sign-off runs named in the README.

Plan review
-----------

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
1   Trimming C1 alone moved the gain 16% at ss   high      R1 and C1 both trimmed by the square root of a step  gain_high, gain_low at ss_cold and ss_hot
2   Bridged-T feedback adds a real zero          high      input T with a shunt capacitor cancels it            peaking and tail rows (pending)
3   CSA loop could not be broken once drawn      high      every loop leaves its cell through a port pair       pm_csa in the loops bench, 81.0 degrees
                                                                                                                at worst (met)
4   Replica loop never checked                   high      1 pF MIM at the replica output, row pm_replica       pm_replica, 86.1 degrees at worst (met)
5   Offset budget used the wrong gain            high      budget at the output, 8 mV each at 3 sigma           offset, offset_mismatch (54.9 mV, met)
6   Trim range missed the fast corners           medium    code 3 nominal, 0.76 to 1.32                         peaking rows at ff_cold, ff_hot
7   1/f noise and Cgd of the input underbudgeted medium    L = 0.4 um, 504 um2 gate, 0.6 mA folded branch       enc_low in the noise bench (pending,
                                                                                                                bias noise dominates)
8   Shaper2 input common mode moves 0.25 V       medium    input pair sized for 1.0 V at ss_cold                function and gain rows at ss_cold
9   High range had no noise budget               medium    high-range column, k = 6 for now                     enc_high_stretch, printed (unmet)
10  Shaping resistor type was open               medium    res_high_po for every time constant                  peaking rows at ff_hot
==  ===========================================  ========  ===================================================  ==========================================

Second review
-------------

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
1   Quiet shaper1 copy has a larger feedback     high      the core loads the quiet input with its own 2 pF     pm_shaper1 prints both instances, 82.1
    factor, and no row covers it                           Cpz and six Mpz units from the replica level         degrees at worst (quiet copy, ff_cold, met)
2   Gain ratio checked only at 5 pF              medium    the channel bench repeats both ranges at 10 pF and   gain_high, gain_low, gain_ratio, undershoot
                                                           every value is judged                                and tail rows (5 and 10 pF)
3   A range change that does not settle passes   medium    the channel bench changes range both ways and        range_settle_down, range_settle_up (met);
    every row                                              prints the distance 2 us later                       model_bench (pending)
==  ===========================================  ========  ===================================================  ==========================================

Review of the first landing
---------------------------

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
11  Bias noise swamps the ENC (6,100 e)          high      open                                                 enc_low (pending, 6074 e at tt); the noise
                                                                                                                bench ranks its five largest contributors
12  The channel has no DC operating point        high      the small-signal benches turn off ngspice's          noise and loops benches at every corner;
                                                           transient fallback and check the rest levels, so a   tests of the operating point check
                                                           missing or false operating point fails the run
13  Shaper2 is slow, so the trim runs out at tt  high      open                                                 peaking, undershoot and tail rows (pending)
14  Mismatch doubles the undershoot and tail     high      open                                                 undershoot and tail rows under mismatch
                                                                                                                (pending)
15  Offset margin is thin                        medium    open                                                 offset_mismatch (54.9 mV, met)
16  The common-mode loop has little gain         low       open                                                 pm_cmfb (81.7 degrees at worst, met)
17  Peaking time read on a coarse time grid      low       the peak is interpolated by a parabola through the   peaking rows and the trim code; tests of
                                                           largest sample and its neighbours, in the trim run   the peak script
                                                           and the measurement alike
==  ===========================================  ========  ===================================================  ==========================================

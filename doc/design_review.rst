Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The
table keeps each failing case, its severity, the fix and the run or row that covers
it. Rows marked pending are in ``signoff/pending`` and are not met or not measured yet.

Plan review
-----------

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
1   Trimming C1 alone moved the gain 16% at ss   high      R1 and C1 both trimmed by the square root of a step  gain_high, gain_low at ss_cold and ss_hot
2   Bridged-T feedback adds a real zero          high      input T with a shunt capacitor cancels it            peaking and tail rows (pending)
3   CSA loop could not be broken once drawn      high      every loop leaves its cell through a port pair       pm_csa, pm_replica (pending, no loop bench)
4   Replica loop never checked                   high      1 pF MIM at the replica output, row pm_replica       pm_replica (pending)
5   Offset budget used the wrong gain            high      budget at the output, 8 mV each at 3 sigma           offset, offset_mismatch (54.9 mV, met)
6   Trim range missed the fast corners           medium    code 3 nominal, 0.76 to 1.32                         peaking rows at ff_cold, ff_hot
7   1/f noise and Cgd of the input underbudgeted medium    L = 0.4 um, 504 um2 gate, 0.6 mA folded branch       enc_low (pending, no noise bench)
8   Shaper2 input common mode moves 0.25 V       medium    input pair sized for 1.0 V at ss_cold                function and gain rows at ss_cold
9   High range had no noise budget               medium    high-range column, k = 6 for now                     enc_high_stretch (pending)
10  Shaping resistor type was open               medium    res_high_po for every time constant                  peaking rows at ff_hot
==  ===========================================  ========  ===================================================  ==========================================

Second review
-------------

==  ===========================================  ========  ===================================================  ==========================================
#   Failing case                                 Severity  Fix                                                  Covered by
==  ===========================================  ========  ===================================================  ==========================================
1   Quiet shaper1 copy has a larger feedback     high      the core loads the quiet input with its own 2 pF     pm_shaper1 on both instances (pending,
    factor, and no row covers it                           Cpz and six Mpz units from the replica level         no loop bench)
2   Gain ratio checked only at 5 pF              medium    the channel bench repeats both ranges at 10 pF and   gain_high, gain_low, gain_ratio, undershoot
                                                           every value is judged                                and tail rows (5 and 10 pF)
3   A range change that does not settle passes   medium    the channel bench changes range both ways and        range_settle_down, range_settle_up (met);
    every row                                              prints the distance 2 us later                       model_bench (pending)
==  ===========================================  ========  ===================================================  ==========================================

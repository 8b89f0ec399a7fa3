pavcsa datasheet
================

pavcsa is one channel of a charge-sensitive front end on SKY130 at 1.8 V. A
folded-cascode charge amplifier (CSA) integrates the detector charge on a
range-switched MIM capacitor Cf. A triode NMOS (Mf) discharges it, with its
gate set by a self-adaptive replica of the CSA, so that Mf follows process and
temperature. A pole-zero network of the same triode and MIM units (Cpz and
Mpz) passes the charge to shaper1, a scaled copy of the CSA amplifier with one
real pole. Shaper2, a fully differential bridged-T shaper with its own
common-mode feedback, adds a complex pole pair and drives the ADC. A quiet copy
of shaper1 holds shaper2's other input, so the output is differential from the
first pulse on. A capacitor across the quiet copy keeps its noise out of the
shaping band. A beta-multiplier reference biases every block.

The range pin selects 5 mV/fC (high range, 165 fC full scale) or 20 mV/fC (low
range, 40 fC full scale). The peaking time is 70 ns on a 5 to 10 pF detector
and is trimmed by a 3-bit code.

::

                range  tp[2:0]                          tp[2:0]
                  |       |                                |
    in --+--[ CSA, Cf, Mf ]--[ Cpz || Mpz ]--[ shaper1 ]--+--[ shaper2 + CMFB ]--> outp
         |        ^ Vgf          ^ Vgf                    |     (bridged-T)    --> outn
      detector    +--[ replica ]-+        [ shaper1, quiet copy ]--+
      5-10 pF                          [ reference ] --> bias currents

Ports
-----

======================  =========  ====================================================
Port                    Direction  Function
======================  =========  ====================================================
vdd, vss                supply     1.7 to 1.9 V
in                      input      detector, positive charge flows into the pin
range                   input      1 selects the high range, 0 the low range
tp0, tp1, tp2           input      peaking-time trim code (tp0 is the LSB), code 3 nominal
outp, outn              output     differential output, common mode near vdd/2
======================  =========  ====================================================

The digital inputs are static CMOS levels. Each is driven through 1 kOhm in every
testbench. The range pin may change at any time. A change puts a pulse on the
output (up to 191 mV, 23% of full scale, see known limits), and the output is
back within 1% of full scale 2 us later.

Operating conditions
--------------------

=============================  ==========================================
Condition                      Range
=============================  ==========================================
Supply                         1.7 to 1.9 V
Temperature                    -20 to 70 C
Detector capacitance           5 to 10 pF (the model covers 2 to 20 pF)
Load                           2 pF on each output (the ADC input)
Charge                         positive, up to 165 fC (high) or 40 fC (low)
=============================  ==========================================

Results
-------

Every figure below names its source: the extracted layout (the core from
Magic's extraction of the drawn layout with capacitance only, the other blocks
from their SPICE netlists), the schematic (every block from its SPICE netlist)
or the model. The runs are:

- CI: ``signoff run signoff/pavcsa.toml`` in ``.ci/run`` on a clean clone of
  commit 94dc1ba, extracted core, before the bandgap and the discriminator were
  added. The rows that they changed (power, and the discriminator's own) give
  the CI run on commit 3f27e06 instead, and the README's table gives every row
  of that run. Worst over the five corners (tt, ss and ff at
  -20 and 70 C with the supply at its matching end) and, where a row has them,
  over 20 fixed-seed mismatch samples at tt.
- Schematic: ``make schematic`` on commit 2a6bb2a, with 25 pF on ibcf where
  the circuit now has 60 pF.
- Records: ``make records`` on the model with ``model/params_tt.svh``, commit 6cf32ed.

==================================================  ==================  ===============  ===================  =========
Figure                                              Limit               Typical (tt)     Worst                Source
==================================================  ==================  ===============  ===================  =========
Conversion gain, high range (5 and 10 pF)           4.25 to 5.75 mV/fC  5.07 mV/fC       5.33 (ff_cold)       extracted
Conversion gain, low range (5 and 10 pF)            17 to 23 mV/fC      20.4 mV/fC       21.4 (ff_cold)       extracted
Gain ratio, low over high (5 and 10 pF)             3.88 to 4.12        3.96 to 4.02     3.917 (ss_cold)      extracted
Gain ratio, 20 mismatch samples at tt               3.88 to 4.12        3.95 to 4.02     3.953 (sample 3)     extracted
Peaking time at 5 pF, high range                    59.5 to 80.5 ns     72.3 ns          74.8 (ss_hot)        extracted
Peaking time at 5 pF, low range                     59.5 to 80.5 ns     75.1 ns          78.2 (ss_hot)        extracted
Peaking time at 10 pF, high range                   information         72.8 ns          75.4 (ss_hot)        extracted
Peaking time at 10 pF, low range                    information         77.3 ns          80.7 (ss_hot)        extracted
Undershoot at full scale                            1% max              0.07%            0.18% (sample 8)     extracted
Tail 250 ns after the peak, high range              1% max              0.153%           0.200% (sample 7)    extracted
Tail 250 ns after the peak, low range               1% max              0.083%           0.242% (sample 19)   extracted
Differential offset, 3 sigma of 20 samples at tt    60 mV max           21.6 mV          21.6 mV              extracted
Power, with bandgap and discriminator (3f27e06)     6.5 mW max at tt    6.09 mW          7.89 (ff_hot)        extracted
Power, 20 mismatch samples at tt (3f27e06)          6.5 mW max          5.91 to 6.25 mW  6.25 (sample 18)     extracted
ENC at 10 pF, low range                             800 e max           404 e            460 e (ss_hot)       extracted
ENC at 10 pF, high range                            500 e (stretch)     924 e            1030 e (ss_hot)      extracted
Supply noise as input charge, 1 mV rms, low range   150 e max           26 e             35 e (ff_cold)       extracted
Supply noise as input charge, 1 mV rms, high range  150 e max           21 e             33 e (ss_cold)       extracted
Ready time after power-up                           1 ms max            200 us           300 us (ss_cold)     extracted
Phase margin, CSA                                   55 deg min          69.0 deg         63.4 (ss_hot)        extracted
Phase margin, CMFB                                  55 deg min          71.5 deg         68.7 (ff_cold)       extracted
Range change, distance from baseline after 2 us     1% of full scale    0.040%           0.059% (ss_hot)      extracted
Range change, largest excursion, to the low range   information         -93 mV           -191 (ff_cold)       extracted
Range change, largest excursion, to the high range  information         5 mV             113 (ff_cold)        extracted
INL, 10 to 165 fC, high range                       1% (stretch)        0.088%           0.268% (ff_hot)      extracted
Model peak against the transistors, high range      3% max              1.28%            1.80% (ss_cold)      model
Model peak against the transistors, low range       3% max              1.54%            2.18% (ss_cold)      model
Model testbench failures                            0                   0                0                    model
==================================================  ==================  ===============  ===================  =========

Gain and peaking time at tt are at 5 pF. Power is specified at tt. The worst
corners draw more (ss_cold 4.07, ss_hot 5.21, ff_cold 6.93 and ff_hot 7.75 mW).
The full table of every row, with the schematic and the model beside the
extracted core, is in the README. The model and the transistors agree at each
corner as follows. The trim code is the one that the channel's trim run
picked, and the model's parameters come from block runs at that code.

=========  ====  =====================  =====================  ===============  ===============
Corner     Code  Gain high, tr/model    Gain low, tr/model     tp high, tr/mod  ENC 10 pF low
=========  ====  =====================  =====================  ===============  ===============
tt         3     5.07 / 5.00            20.4 / 20.0            72.3 / 72.9      404 / 422 e
ss_cold    0     5.02 / 4.93            20.1 / 19.6            73.2 / 73.3      402 / 420 e
ss_hot     0     5.01 / 4.94            20.1 / 19.8            74.8 / 75.3      460 / 480 e
ff_cold    6     5.33 / 5.27            21.4 / 21.1            65.3 / 65.9      353 / 367 e
ff_hot     6     5.32 / 5.26            21.2 / 21.0            67.0 / 68.1      417 / 433 e
=========  ====  =====================  =====================  ===============  ===============

"tr" is the channel testbench on the extracted core at 5 pF, "model" the model
in Icarus Verilog. The ENC column gives the noise testbench (.noise of the
whole channel, extracted core) and the model's formula, whose noise comes from
the block runs' .noise.

Discriminator
-------------

The discriminator (spice/disc.spice) compares v(outp) - v(outn) with a
threshold of (code - 40) x 2 mV, set by th0 to th7, and drives hit. Two NMOS
pairs with split tails and equal res_high_po degeneration share poly loads, one
on the outputs and one on the DAC's differential threshold, so the trip point
is a ratio of like resistors. The DAC's unit current is the bandgap voltage
over a res_high_po resistor, so the LSB does not drift with temperature. When
hit rises, 2.5 units of DAC current move the threshold down, which gives the
hysteresis. en = 0 holds hit low. The bandgap in the reference block gives
vbg (1.23 V) and ibd (2 uA PTAT).

Calibrate each channel once, at rest: find the highest code whose threshold
lies below the baseline (hit high after en rises), then add the threshold you
want in 2 mV steps. The hits testbench does exactly this and sets 10 codes
(20 mV) above the baseline.

=================================================  ==================  ===================  ==========
Figure (CI on 3f27e06)                             Limit               Worst                Source
=================================================  ==================  ===================  ==========
DNL, codes 40 to 255, 20 samples at tt             0.5 LSB max         0.394 (sample 3)     schematic
INL, codes 40 to 255, 20 samples at tt             0.5 LSB max         0.326 (sample 11)    schematic
Monotonic, 20 samples at tt                        every sample        every sample         schematic
Untrimmed trip point at code 40, 3 sigma           15 mV max           -14.3 mV             schematic
20 mV threshold over -20 to 70 C                   1.5 mV max          0.37 mV (ff_hot)     schematic
Hysteresis at codes 50, 128 and 250                2 to 6 mV           2.39 to 3.32 mV      schematic
Delay on the channel, full scale, 20 mV            10 ns max           9.84 ns (ss_cold)    extracted
Time walk, twice the threshold to full scale       information         24.8 to 32.3 ns      extracted
Dead time after four times full scale              information         0.27 to 0.66 us      extracted
Hits per pulse, 1.5 times threshold to 4 x full    exactly one         one at every corner  extracted
Hits at half the threshold                         none                none                 extracted
Kick-back on outp or outn                          1 mV max            0.173 mV (ss_hot)    extracted
Load on outp and outn (.ac input admittance)       100 fF max          54.1 fF (ff_hot)     schematic
Power with the bandgap, tt                         0.12 mW max         0.117 mW             schematic
Phase margin, DAC reference amplifier              45 deg min          92.6 deg (ff_hot)    schematic
Bandgap voltage                                    1.15 to 1.27 V      1.229 to 1.232 V     schematic
Bandgap drift over -20 to 70 C                     0.5% max            0.143% (ff_cold)     schematic
Bandgap start time after a 10 us or 1 ms ramp      100 us max          8.9 us (ss_cold)     schematic
=================================================  ==================  ===================  ==========

"extracted" rows are the whole channel with its extracted core (the
discriminator from its netlist), "schematic" rows the discriminator and
bandgap's own testbenches. Two of the 20 mismatch samples of the channel
testbench reach their first operating point only through ngspice's transient
fallback, which the discriminator's hysteresis loop makes harder to solve.
Their transient figures met every row.

The model's noise hit-rate record (doc/records/hits.txt, ``make records`` at
tt, 10 pF, 24 ms of noise) counts hit's rising edges at 3 to 6 times the
output rms and compares them with Rice's formula from the model's own output
spectrum (nu0 3.15 MHz on the high range, 3.09 MHz on the low range).

=====  =========  ============  ==============  ==============
Range  rms        Threshold     Hits / Rice     Verdict
=====  =========  ============  ==============  ==============
high   0.768 mV   3.0 rms       803 / 839       agrees
high   0.768 mV   3.5 rms       154 / 165       agrees
high   0.768 mV   4.0 rms       20 / 25.4       agrees
low    1.354 mV   3.0 rms       848 / 825       agrees
low    1.354 mV   3.5 rms       124 / 162       differs
low    1.354 mV   4.0 rms       15 / 24.9       differs
=====  =========  ============  ==============  ==============

The low range counts fewer hits than Rice's formula at 3.5 and 4 times the rms
with this seed. Another seed agreed on every row, and the cause was not found.
The record is too short for 4.5 to 6 times the rms, which need 0.16 to 425 s of
noise. At 4 ns steps a five-sigma threshold is 3.9 mV on the high range and
6.8 mV on the low range.

Supply and power-up
-------------------

The supply testbench puts 1 mV rms of white noise from 10 kHz to 100 MHz on
vdd and gives the output noise it causes as an input charge at 10 pF. The
range inverters run from a filtered local rail, and the filtered bias gates of
PMOS devices are held to vdd and those of NMOS devices to vss, so the figure
stays at 35 e or less at every corner.

After the supply reaches 1.7 V, the gain is within 1% of its settled value
after the ready time (300 us at worst, for a 10 us or a 1 ms supply ramp, read
on the power-up testbench's grid of pulse times). A start aid in the core and
in shaper1 shorts the bias filters until a timer that starts with the bias
trips. While the aid is active the gain reads up to 1.7% high. Nothing
discharges the timers, so a short dip of the supply may not arm the aid
again. That case was not simulated.

Trim procedure
--------------

The peaking time follows the process corner of the resistors and capacitors in
shaper1 and shaper2, so each channel is trimmed once, at 27 C and 1.8 V:

1. Set the code to 3 (tp0 = 1, tp1 = 1, tp2 = 0) and the high range.
2. Inject 165 fC and read the time from the start of the charge to the peak
   of the differential output (tp, in ns).
3. Set the code to round((70/tp - 0.76)/0.08), limited to 0 to 7.

Each code step moves the time constants of both shapers by 8% of their code-3
value. The chain's peaking time moves less than that (see the plot below), so
the rule can leave the channel one code from the best one. The testbenches use
exactly this rule. It picks code 3 at tt, code 0 at the slow corners and code 6 at
the fast ones.

.. figure:: plot_trim.png

   Peaking time against trim code at tt, 5 pF, extracted core (trim sweep).

Using the model
---------------

``model/pavcsa.sv`` holds ``pavcsa_model``, a real-number SystemVerilog model of
the trimmed channel for system simulation. It covers both ranges: charge gain,
peaking time (the core's rise, shaper1's pole, shaper2's pole pair and the lags
of both shapers), the pole-zero residue and its decay, the baseline and common
mode, the charge that each range change injects, the output swing, noise, and
the discriminator.

==========  =========  ==========================================================
Port        Direction  Function
==========  =========  ==========================================================
iin         input      detector current in A (real)
range       input      1 selects the high range; X or Z gives NaN outputs
outp, outn  output     output voltages in V (real)
==========  =========  ==========================================================

=========  =======  ================================================================
Parameter  Default  Function
=========  =======  ================================================================
CDET_PF    5.0      detector capacitance, which sets the noise only
NOISE      0        1 adds seeded white charge noise at the input
SEED       1        seed of the noise
STEP_NS    0.25     time step; the step is exact for an input held over it
=========  =======  ================================================================

The model includes ``pavcsa_params.svh`` from the include path. Each corner has
its own file, written by ``benches/model.py`` from block testbenches of the core
(with both shaper1 instances as its load), of the two shapers, of shaper2's own
noise and of the discriminator, at the trim code that the channel's trim run
picks. The file for tt is kept as ``model/params_tt.svh``. Make it again with ``make model-params``, and
copy it to ``pavcsa_params.svh`` in a folder on your include path::

    iverilog -g2012 -I model -I DIR -o run.vvp model/pavcsa.sv your_tb.sv

The noise is a white charge at the input, sized at start-up so that the output's
rms noise equals that of the block runs' .noise at CDET_PF. The ENC at the peak
is then right, but the output noise spectrum is not the transistors' (which has
1/f and series noise shaped by the chain). Above full scale the model clips only
at shaper2's output swing (1.69 V differential at tt). The transistor channel
may limit earlier in the CSA or in shaper1, which the model does not show. The
model holds the code that its parameters were taken at, and has no trim pins.

The discriminator (``pavcsa_disc``, placed inside ``pavcsa_model``) compares
v(outp) - v(outn) with DISC_TRIP40_MV + (th - 40) x DISC_LSB_MV + TRIP_OFFSET_MV.
hit rises once the output is above the threshold and falls once it is below the
threshold less DISC_HYST_MV, in both cases DISC_DELAY_NS after the crossing. The
crossing is placed on a straight line between the model's samples, so the delay
does not come in whole steps. While en is 0, hit is held low and the comparator
keeps following the output, so hit is high at once when en rises on an output
above the threshold. An unknown th, en or range gives an unknown hit at once.
``benches/model_disc.sp`` measures the figures on the disc's netlist at the
run's corner: the rising trip points at codes 40 and 140 and the falling one at
code 140 on 2 mV/us ramps, and the delay on an 8 mV/ns ramp through the trip
point at code 50 (about 20 mV), with 10 fF on hit.

==============  ==============  ===================================================
Name            Kind            Function
==============  ==============  ===================================================
th[7:0]         input           threshold code, th[0] the LSB
en              input           0 holds hit low
hit             output          1 while the output is above the threshold; X while
                                th, en or range is unknown
TRIP_OFFSET_MV  parameter       added to the threshold (default 0.0), for a
                                channel's own comparator offset
DISC_TRIP40_MV  parameter file  rising trip point at code 40, in mV
DISC_LSB_MV     parameter file  trip point step per code, in mV
DISC_HYST_MV    parameter file  rising less falling trip point at code 140, in mV
DISC_DELAY_NS   parameter file  delay from the crossing to hit, both edges, in ns
==============  ==============  ===================================================

Known limits
------------

- The ENC on the high range misses the stretch limit of 500 e: 1030 e at
  ss_hot (extracted, CI). On the high range 165 fC reaches shaper1's output at
  the same 0.57 V as 40 fC on the low range, so every later stage counts 4.1
  times more in electrons. Shaper2's input resistors and shaper1's feedback
  resistor lead there. The low range meets it, 460 e at ss_hot.
- The gain ratio has the least margin of the binding rows, 3.917 at ss_cold
  against 3.88 (extracted, CI). The low range rises more slowly, so its gain
  reads 1.7 to 2.3% lower at 10 pF than at 5 pF.
- Power is specified at tt (5.97 mW, and 6.10 mW in the worst of 20 mismatch
  samples). The fast corners draw up to 7.75 mW, and the crossing of slow
  transistors with low resistors and capacitors at 70 C and 1.9 V draws
  8.89 mW (``doc/crossings.md``).
- The low-range peaking time at ss_hot is 78.2 ns at 5 pF and 80.7 ns at 10 pF,
  with the trim at code 0, the end of its range.
- The trim rule assumes that the peaking time scales with the code. Over codes 0
  to 7 it scales by 0.84 to 1.25 of its code-3 value on the high range, where the rule
  expects 0.76 to 1.32 (the trim sweep plotted above, extracted core),
  so a channel near the boundary of two codes can be trimmed one code off.
- A range change puts a pulse on the output. In the channel testbench
  (extracted core, CI) a change to the low range 2.5 us after a full-scale
  pulse gives -93 mV at tt and up to -191 mV at ff_cold (23% of full scale),
  and a change to the high range 2.5 us after one gives 5 mV at tt and up to
  113 mV at ff_cold. The output is back within 0.06% of full scale 2 us after
  the change, so discard the events of the first 2 us.
- In the model run at tt (``make plots`` on 2a6bb2a, extracted core) the model
  gives -118 mV for the change to the low range, where the transistors give
  -120 mV, and -16 mV for the change to the high range, where they give 4 mV.
  Its switch charge grows with the CSA step left from earlier charge, fitted
  from a change at rest and one 2.5 us after a pulse, and does not follow
  slower bias disturbances from an earlier change.
- The model's Cdet sets its noise only. Its gain and peaking time are those at
  5 pF, where the transistors read 1.7 to 2.3% higher on the low range than at 10 pF.

Plots
-----

.. figure:: plot_pulses.png

   Pulses on both ranges at 5 pF, transistors (extracted core) and model, at tt.

.. figure:: plot_noise.png

   Output noise density at 10 pF from the block runs, and ENC against detector
   capacitance from the model's record, with the noise testbench at 10 pF.

.. figure:: plot_gain.png

   Gain curve of the model, 1 to 200 fC on both ranges, noise off. The low range
   clips at shaper2's swing above about 83 fC.

.. figure:: core_layout.png

   The drawn core, 517.5 by 478.8 um, with the input's shielded line on the
   right of the capacitor and triode arrays.

.. figure:: shaper1_layout.png

   shaper1, 263.3 by 115 um, one layout for both instances.

.. figure:: shaper2_layout.png

   shaper2, 280 by 305 um, its halves mirrored about the vertical axis.

.. figure:: reference_layout.png

   The reference with its bandgap, 478.5 by 132 um.

.. figure:: disc_layout.png

   The discriminator, 545 by 400 um.

The figures above come from the CI run on commit 3f27e06, with the core alone
drawn and the other blocks from their netlists. Every block is now drawn, and
the channel is simulated with every block extracted. With all five blocks
extracted, the low-range peaking time reads 80.87 ns at ss_hot and the drawn
discriminator is slower than 10 ns, as the README and the design notes give.

Each plot carries the run that made it in its footer. ``make plots`` runs the
model and noise testbenches and the trim sweep at tt and draws the plots with
``doc/plots.py``. The records behind the ENC and gain plots are in
``doc/records``, from ``make records``. The pile-up record there gives, for
pulses of a quarter of full scale at random times, the share of pulses whose
amplitude is off by more than 1%: 1.2% at 10 k pulses per second, 2.4% at 100 k,
23% at 1 M and 97% at 10 M on the high range.

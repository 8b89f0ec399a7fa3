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
output (up to 245 mV, 30% of full scale, see known limits), and the output is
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

Every figure below names its source: the extracted layout (every block from
Magic's extraction of its drawn layout with capacitance only), the schematic
(every block from its SPICE netlist) or the model. The runs are:

- CI: ``signoff run signoff/pavcsa.toml`` in ``.ci/run`` on a clean clone of
  commit ceb40e3, every block extracted. Worst over the five corners (tt, ss
  and ff at -20 and 70 C with the supply at its matching end) and, where a row
  has them, over 20 fixed-seed mismatch samples at tt.
- Schematic: ``make schematic`` on commit 2a6bb2a, before the bandgap and the
  discriminator were added. The README gives it beside the extracted figures.
- Records: ``make records`` on the model with ``model/params_tt.svh``, commit
  6cf32ed, whose parameters came from block runs with the core alone extracted.

==================================================  ==================  ===============  ===================  =========
Figure                                              Limit               Typical (tt)     Worst                Source
==================================================  ==================  ===============  ===================  =========
Conversion gain, high range (5 and 10 pF)           4.25 to 5.75 mV/fC  5.35 mV/fC       5.40 (ff_cold)       extracted
Conversion gain, low range (5 and 10 pF)            17 to 23 mV/fC      21.6 mV/fC       21.8 (ff_cold)       extracted
Gain ratio, low over high (5 and 10 pF)             3.88 to 4.12        3.96 to 4.03     3.930 (ss_cold)      extracted
Gain ratio, 20 mismatch samples at tt               3.88 to 4.12        3.96 to 4.04     3.961 (sample 8)     extracted
Peaking time at 5 pF, high range                    59.5 to 80.5 ns     69.4 ns          76.6 (ss_hot)        extracted
Peaking time at 5 pF, low range                     59.5 to 80.5 ns     72.3 ns          80.0 (ss_hot)        extracted
Peaking time at 10 pF, high range                   information         69.9 ns          77.2 (ss_hot)        extracted
Peaking time at 10 pF, low range                    information         74.4 ns          82.5 (ss_hot)        extracted
Undershoot at full scale                            1% max              0.23%            0.32% (sample 1)     extracted
Tail 250 ns after the peak, high range              1% max              0.051%           0.128% (sample 8)    extracted
Tail 250 ns after the peak, low range               1% max              0.229%           0.325% (sample 1)    extracted
Differential offset, 3 sigma of 20 samples at tt    60 mV max           -29.4 mV         -29.4 mV             extracted
Power, with bandgap and discriminator               6.5 mW max at tt    6.08 mW          7.91 (ff_hot)        extracted
Power, 20 mismatch samples at tt                    6.5 mW max          5.98 to 6.17 mW  6.17 (sample 1)      extracted
ENC at 10 pF, low range                             800 e max           412 e            460 e (ss_hot)       extracted
ENC at 10 pF, high range                            500 e (stretch)     918 e            1029 e (ss_hot)      extracted
Supply noise as input charge, 1 mV rms, low range   150 e max           23 e             36 e (ff_hot)        extracted
Supply noise as input charge, 1 mV rms, high range  150 e max           49 e             64 e (ff_hot)        extracted
Ready time after power-up                           1 ms max            150 us           400 us (ss_hot)      extracted
Phase margin, CSA                                   55 deg min          67.4 deg         62.5 (ss_hot)        extracted
Phase margin, CMFB                                  55 deg min          68.5 deg         66.2 (ff_cold)       extracted
Range change, residue after 2 us (sequence below)   1% of full scale    0.016%           0.030% (ss_hot)      extracted
Range change, largest excursion, to the low range   information         -167 mV          -245 (ff_cold)       extracted
Range change, largest excursion, to the high range  information         65 mV            171 (ff_cold)        extracted
INL, 10 to 165 fC, high range                       1% (stretch)        0.103%           0.310% (ff_hot)      extracted
Model peak against the transistors, high range      3% max              1.42%            1.82% (ss_cold)      model
Model peak against the transistors, low range       3% max              1.63%            2.15% (ss_cold)      model
Model testbench failures                            0                   0                0                    model
==================================================  ==================  ===============  ===================  =========

Gain and peaking time at tt are at 5 pF. The range-change residue is the
distance from the baseline before each change, 2 us after it, in the channel
testbench's sequence that the known limits give. Power is specified at tt.
The other corners draw 4.15 mW (ss_cold), 5.31 mW (ss_hot), 7.07 mW
(ff_cold) and 7.91 mW (ff_hot). The full table of every row, with the
schematic and the model beside the extracted figures, is in the README. The model and the
transistors agree at each corner as follows. The trim code is the one that the
channel's trim run picked, and the model's parameters come from block runs at
that code.

=========  ====  =====================  =====================  ===============  ===============
Corner     Code  Gain high, tr/model    Gain low, tr/model     tp high, tr/mod  ENC 10 pF low
=========  ====  =====================  =====================  ===============  ===============
tt         2     5.35 / 5.27            21.6 / 21.2            69.4 / 69.3      412 / 430 e
ss_cold    0     5.11 / 5.02            20.5 / 20.1            75.1 / 74.3      402 / 421 e
ss_hot     0     5.09 / 5.02            20.5 / 20.2            76.6 / 76.2      460 / 482 e
ff_cold    6     5.40 / 5.33            21.8 / 21.5            66.0 / 66.2      353 / 366 e
ff_hot     6     5.37 / 5.32            21.6 / 21.4            67.7 / 68.4      417 / 433 e
=========  ====  =====================  =====================  ===============  ===============

"tr" is the channel testbench on every block extracted at 5 pF, "model" the
model in Icarus Verilog. The ENC column gives the noise testbench (.noise of
the whole channel, every block extracted) and the model's formula, whose noise
comes from the block runs' .noise.

Discriminator
-------------

The discriminator (spice/disc.spice) compares v(outp) - v(outn) with a
threshold of (code - 40) x 2 mV, set by th0 to th7, and drives hit. Two NMOS
pairs with split tails and equal res_high_po degeneration share poly loads, one
on the outputs and one on the DAC's differential threshold, so the trip point
is a ratio of like resistors. The DAC's unit current is the bandgap voltage
over a res_high_po resistor, so the LSB does not drift with temperature. When
hit rises, 2.5 units of DAC current move the threshold down, which gives the
hysteresis. With the drawn discriminator at the slow cold corner (ss, 1.7 V,
-20 C), a slow crossing of the threshold, such as a drifting baseline, can make
hit switch more than once. en = 0 holds hit low. The bandgap in the reference
block gives vbg (1.23 V) and ibd (2 uA PTAT).

Calibrate each channel once, at rest: find the highest code whose threshold
lies below the baseline (hit high after en rises), then add the threshold you
want in 2 mV steps. The hits testbench does exactly this and sets 10 codes
(20 mV) above the baseline.

=================================================  ==================  =================  ===================  ==========
Figure (CI on ceb40e3)                             Limit               Typical (tt)       Worst                Source
=================================================  ==================  =================  ===================  ==========
DNL, codes 40 to 255, 20 samples at tt             0.5 LSB max         0.046 to 0.340     0.340 (sample 9)     extracted
INL, codes 40 to 255, 20 samples at tt             0.5 LSB max         0.069 to 0.296     0.296 (sample 17)    extracted
Monotonic, 20 samples at tt                        every sample        every sample       every sample         extracted
Untrimmed trip point at code 40, 3 sigma           15 mV max           -10.3 to 7.3 mV    -13.0 mV             extracted
20 mV threshold over -20 to 70 C                   1.5 mV max          0.20 mV            0.40 mV (ff_hot)     extracted
Hysteresis at codes 50, 128 and 250                2 to 6 mV           3.55 to 3.65 mV    2.71 to 3.72 mV      extracted
Delay on its own, full-scale shaped pulse          10 ns max           11.6 ns            13.0 ns (ss_cold)    extracted
Delay on the channel, full scale, 20 mV            10 ns max           11.8 ns            14.0 ns (ss_cold)    extracted
Time walk, twice the threshold to full scale       information         31.0 to 32.0 ns    28.5 to 37.3 ns      extracted
Dead time after four times full scale              information         0.27 to 0.42 us    0.26 to 0.65 us      extracted
Hits per pulse, 1.5 times threshold to 4 x full    exactly one         one                one at every corner  extracted
Hits at half the threshold                         none                none               none                 extracted
Kick-back on outp or outn                          1 mV max            0.162 mV           0.162 mV (tt)        extracted
Load on outp and outn (.ac input admittance)       100 fF max          68.3 fF            70.4 fF (ff_hot)     extracted
Power with the bandgap, tt                         0.12 mW max         0.117 mW           0.117 mW             extracted
Phase margin, DAC reference amplifier              45 deg min          99.1 deg           92.6 deg (ff_hot)    schematic
Bandgap voltage                                    1.15 to 1.27 V      1.232 V            1.229 to 1.232 V     schematic
Bandgap voltage of the drawn reference             1.15 to 1.27 V      1.236 V            1.233 to 1.236 V     extracted
Bandgap drift over -20 to 70 C                     0.5% max            0.132%             0.143% (ff_cold)     schematic
Bandgap start time after a 10 us or 1 ms ramp      100 us max          4.6 us             8.9 us (ss_cold)     schematic
=================================================  ==================  =================  ===================  ==========

"extracted" rows are the drawn discriminator's own testbenches and the whole
channel, every block extracted. For the mismatch rows the typical column gives
the spread of the 20 samples at tt, and for the bandgap voltages the worst
column gives the range over the five corners. The two delays miss their limit
with the discriminator drawn (9.24 and 9.84 ns at ss_cold from its netlist, CI
on 3f27e06), because the wiring of its second stage and output slows the
output stage's 2 uA sink. They stand in ``signoff/pending`` until the output
stage is redrawn. "schematic" rows come from loops opened in the netlist
(disc_open, bandgap_open), which the drawn blocks cannot open. The drawn
reference's own configuration holds its extracted bandgap voltage.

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
stays at 64 e or less at every corner (extracted, CI on ceb40e3).

After the supply reaches 1.7 V, the gain is within 1% of its settled value
after the ready time (400 us at worst, for a 10 us or a 1 ms supply ramp, read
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
exactly this rule. It picks code 2 at tt, code 0 at the slow corners and code 6 at
the fast ones (every block extracted, CI on ceb40e3).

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
threshold less DISC_HYST_MV, in both cases DISC_DELAY_NS after the crossing.
The drawn discriminator can switch more than once on a slow crossing of the
threshold at the slow cold corner, which the model does not show. The crossing
is placed on a straight line between the model's samples, so the delay does
not come in whole steps. While en is 0, hit is held low and the comparator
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

- The ENC on the high range misses the stretch limit of 500 e: 1029 e at
  ss_hot (extracted, CI on ceb40e3). On the high range 165 fC reaches shaper1's output at
  the same 0.57 V as 40 fC on the low range, so every later stage counts 4.1
  times more in electrons. Shaper2's input resistors and shaper1's feedback
  resistor lead there. The low range meets it, 460 e at ss_hot.
- The gain ratio reads 3.930 at ss_cold against 3.88 (extracted, CI on
  ceb40e3). The low range rises more slowly, so its gain reads 1.6 to 2.3%
  lower at 10 pF than at 5 pF.
- Power is specified at tt (6.08 mW, and 6.17 mW in the worst of 20 mismatch
  samples, extracted, CI on ceb40e3). The fast corners draw up to 7.91 mW, and
  in the crossings run with the core alone extracted the crossing of slow
  transistors with low resistors and capacitors at 70 C and 1.9 V draws
  8.89 mW (``doc/crossings.md``).
- The low-range peaking time has the least margin of the binding rows: 80.0 ns
  at 5 pF and 82.5 ns at 10 pF at ss_hot (extracted, CI on ceb40e3), with the
  trim at code 0, the end of its range.
- The trim rule assumes that the peaking time scales with the code. Over codes 0
  to 7 it scales by 0.84 to 1.25 of its code-3 value on the high range, where the rule
  expects 0.76 to 1.32 (the trim sweep plotted above, extracted core),
  so a channel near the boundary of two codes can be trimmed one code off.
- A range change puts a pulse on the output. In the channel testbench
  (every block extracted, CI on ceb40e3) the high range is held from
  power-up, and a change to the low range 2.5 us after a full-scale pulse
  gives -167 mV at tt and up to -245 mV at ff_cold (30% of full scale). A
  change to the high range 2.5 us after the next full-scale pulse, and 5 us
  after the change to the low range, gives 65 mV at tt and up to 171 mV at
  ff_cold. In that sequence the residue 2 us after a change is at most
  0.030% of full scale (ss_hot), after the change to the high range. A
  change to the high range from a low range held since power-up leaves a
  larger residue 2 us after the change. Discard the events of the first 2 us
  after a change.
- In the model run at tt (``make plots`` on 2a6bb2a, extracted core) the model
  gives -118 mV for the change to the low range, where the transistors give
  -120 mV, and -16 mV for the change to the high range, where they give 4 mV.
  Its switch charge grows with the CSA step left from earlier charge, fitted
  from a change at rest and one 2.5 us after a pulse, and does not follow
  slower bias disturbances from an earlier change.
- The model's Cdet sets its noise only. Its gain and peaking time are those at
  5 pF, where the transistors read 1.6 to 2.3% higher on the low range than at 10 pF.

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

The tables above come from the CI run on commit ceb40e3, with every block
drawn and extracted. The plots are older: they come from runs with the core
alone extracted, and each names its run in its footer.

Each plot carries the run that made it in its footer. ``make plots`` runs the
model and noise testbenches and the trim sweep at tt and draws the plots with
``doc/plots.py``. The records behind the ENC and gain plots are in
``doc/records``, from ``make records``. The pile-up record there gives, for
pulses of a quarter of full scale at random times, the share of pulses whose
amplitude is off by more than 1%: 1.2% at 10 k pulses per second, 2.4% at 100 k,
23% at 1 M and 97% at 10 M on the high range.

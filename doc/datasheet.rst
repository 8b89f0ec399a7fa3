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
first pulse on. A beta-multiplier reference biases every block.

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
output (110 mV, 13% of full scale, in the case given under known limits), and
the output is back within 1% of full scale 2 us later.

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
  commit 82fc87a, extracted core. Worst over the five corners (tt, ss and ff at
  -20 and 70 C with the supply at its matching end) and, where a row has them,
  over 20 fixed-seed mismatch samples at tt.
- Schematic: ``make schematic`` on commit ed2486a. The circuit has not changed
  since.
- Records: ``make records`` on the model with ``model/params_tt.svh``, commit 5d23525.

==================================================  ==================  ===============  ===============  =========
Figure                                              Limit               Typical (tt)     Worst            Source
==================================================  ==================  ===============  ===============  =========
Conversion gain, high range (5 and 10 pF)           4.25 to 5.75 mV/fC  5.04 mV/fC       5.28 (ff_cold)   extracted
Conversion gain, low range (5 and 10 pF)            17 to 23 mV/fC      20.1 mV/fC       21.0 (ff_cold)   extracted
Gain ratio, low over high (5 and 10 pF)             3.88 to 4.12        3.94 to 4.00     3.897 (ff_hot)   extracted
Peaking time at 5 pF, high range                    59.5 to 80.5 ns     71.1 ns          64.9 (ff_cold)   extracted
Peaking time at 5 pF, low range                     59.5 to 80.5 ns     73.7 ns          75.6 (ss_hot)    extracted
Undershoot at full scale                            1% max              0%               0%               extracted
Tail 250 ns after the peak, high range              1% max              0.419%           0.454% (ss_hot)  extracted
Tail 250 ns after the peak, low range               1% max              0.464%           0.526% (ff_hot)  extracted
Differential offset, 3 sigma of 20 samples at tt    60 mV max           21.0 mV          21.0 mV          extracted
Power                                               6.5 mW max at tt    6.31 mW          6.31 mW          extracted
ENC at 10 pF, low range                             800 e max           536 e            579 e (ss_hot)   extracted
ENC at 10 pF, high range                            none binding        1080 e           1180 e (ss_hot)  extracted
Phase margin, CSA                                   55 deg min          69.8 deg         64.1 (ss_hot)    extracted
Phase margin, CMFB                                  55 deg min          65.8 deg         62.6 (ff_cold)   extracted
Range change, distance from baseline after 2 us     1% of full scale    0.018%           0.027%           extracted
INL, 10 to 165 fC, high range                       1% (stretch)        0.089%           0.089%           extracted
Model peak against the transistors, high range      3% max              0.05%            0.20% (ff_hot)   model
Model peak against the transistors, low range       3% max              0.75%            1.16% (ff_hot)   model
Model testbench failures                            0                   0                0                model
==================================================  ==================  ===============  ===============  =========

Gain and peaking time at tt are at 5 pF. The full table of every row, with the
schematic and the model beside the extracted core, is in the README. The model and the transistors agree at each corner as follows.
The trim code is the one that the channel's trim run picked, and the model's
parameters come from block runs at that code.

=========  ====  =====================  =====================  ===============  ===============
Corner     Code  Gain high, tr/model    Gain low, tr/model     tp high, tr/mod  ENC 10 pF low
=========  ====  =====================  =====================  ===============  ===============
tt         3     5.04 / 5.03            20.1 / 20.3            71.1 / 71.1      536 / 540 e
ss_cold    0     5.00 / 5.00            20.0 / 20.1            72.3 / 71.4      525 / 533 e
ss_hot     0     5.01 / 5.00            20.1 / 20.2            72.7 / 72.4      579 / 584 e
ff_cold    6     5.28 / 5.27            21.0 / 21.2            64.9 / 65.0      502 / 506 e
ff_hot     6     5.26 / 5.27            20.8 / 21.0            66.7 / 67.1      552 / 552 e
=========  ====  =====================  =====================  ===============  ===============

"tr" is the channel testbench on the extracted core at 5 pF, "model" the model
in Icarus Verilog. The ENC column gives the noise testbench (.noise of the
whole channel, extracted core) and the model's formula, whose noise comes from
the block runs' .noise.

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
mode, the charge that each range change injects, the output swing, and noise.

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
(with both shaper1 instances as its load), of the two shapers, and of shaper2's
own noise, at the trim code that the channel's trim run picks. The file for tt
is kept as ``model/params_tt.svh``. Make it again with ``make model-params``, and
copy it to ``pavcsa_params.svh`` in a folder on your include path::

    iverilog -g2012 -I model -I DIR -o run.vvp model/pavcsa.sv your_tb.sv

The noise is a white charge at the input, sized at start-up so that the output's
rms noise equals that of the block runs' .noise at CDET_PF. The ENC at the peak
is then right, but the output noise spectrum is not the transistors' (which has
1/f and series noise shaped by the chain). Above full scale the model clips only
at shaper2's output swing (1.69 V differential at tt). The transistor channel
may limit earlier in the CSA or in shaper1, which the model does not show. The
model holds the code that its parameters were taken at, and has no trim pins.

Known limits
------------

- The ENC misses the stretch limit of 500 e: 579 e on the low range and
  1180 e on the high range at ss_hot (extracted, CI). The input device alone
  gives about 440 e on the low range. Shaper2's input resistors and shaper1's
  feedback resistor lead on the high range.
- The gain ratio has the least margin of the binding rows, 3.897 at ff_hot
  against 3.88 (extracted, CI). The low range rises more slowly, so its gain
  reads 1.3% lower at 10 pF than at 5 pF.
- Power is specified at tt (6.31 mW). At the fast and the slow-with-low-resistor
  crossings of the corners the channel draws up to 9.5 mW (``doc/crossings.md``).
- The trim rule assumes that the peaking time scales with the code. Over codes 0
  to 7 it scales by 0.83 to 1.26 of its code-3 value on the high range, where the rule
  expects 0.76 to 1.32 (the trim sweep plotted above, extracted core),
  so a channel near the boundary of two codes can be trimmed one code off.
- A range change puts a pulse on the output. In the channel testbench at tt
  (``make plots`` on 5d23525, extracted core) a change to the low range 2.5 us
  after a full-scale pulse gives -110 mV (13% of full scale), and a change to
  the high range 2.5 us after one gives -31 mV. Discard the events of the first
  500 ns after a change.
- In the same run the model gives -104 mV for the change to the low range but
  -62 mV for the change to the high range. Its switch charge
  grows with the CSA step left from earlier charge, fitted from a change at rest
  and one 2.5 us after a pulse, and does not follow slower bias disturbances
  from an earlier change.
- The model's Cdet sets its noise only. Its gain and peaking time are those at
  5 pF, where the transistors read 1.3% higher on the low range than at 10 pF.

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

   The drawn core, 287 by 370 um.

Each plot carries the run that made it in its footer. ``make plots`` runs the
model and noise testbenches and the trim sweep at tt and draws the plots with
``doc/plots.py``. The records behind the ENC and gain plots are in
``doc/records``, from ``make records``. The pile-up record there gives, for
pulses of a quarter of full scale at random times, the share of pulses whose
amplitude is off by more than 1%: 1.2% at 10 k pulses per second, 2.4% at 100 k,
23% at 1 M and 97% at 10 M on the high range.

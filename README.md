# pavcsa

pavcsa is one channel of a charge-sensitive front end on SKY130 at 1.8 V. A folded-cascode CSA integrates the detector charge on a range-switched MIM capacitor and is discharged by a triode NMOS whose gate comes from a self-adaptive replica of the CSA. A pole-zero network of the same triode units feeds the first shaper, a scaled copy of the CSA amplifier with one real pole. A fully differential bridged-T second shaper with CMFB adds the complex pole pair and drives the ADC. A beta-multiplier reference biases the channel, and a small bandgap in the same block gives the discriminator its threshold reference and bias. The discriminator compares the differential output with a threshold set by an 8-bit code and drives the CMOS output hit. The range pin selects 5 mV/fC (high range, 165 fC full scale) or 20 mV/fC (low range, 40 fC), and the peaking time is 70 ns on a 5 to 10 pF sensor.

```
             range  tp[2:0]                          tp[2:0]
               |       |                                |
 in --+--[ CSA, Cf, Mf ]--[ Cpz || Mpz ]--[ shaper1 ]--+--[ shaper2 + CMFB ]--+--> outp
      |        ^ Vgf          ^ Vgf                    |     (bridged-T)      +--> outn
   detector    +--[ replica ]-+        [ shaper1, quiet copy ]--+               |
   5-10 pF                                                        th[7:0], en --[ disc ]--> hit
                     [ reference: beta multiplier --> bias currents              ^ ^
                                  bandgap ----------> vbg, ibd ------------------+-+ ]
```

## Results

Three sources give the figures below, each worst over the five corners and over the 20 mismatch samples where the row has them.

- Extracted core: `signoff run signoff/pavcsa.toml` in `.ci/run` on a clean clone of commit 94dc1ba. The core (CSA, feedback network, replica, pole-zero network) is simulated from Magic's extraction of `layout/core.tcl` with capacitance only, and shaper1, shaper2 and the reference from their SPICE netlists. This is the run that is judged. The whole CI run took 22 min 17 s on 8 cores, of which the channel's three planted faults took 10 min 50 s.
- Schematic: `make schematic` on commit 2a6bb2a, every block from its SPICE netlist. The one circuit change since is the capacitor on ibcf in the core (xcn1), 25 pF then and 60 pF now. The core's netlist has no estimated wire loads, because the drawn core takes them from extraction.
- Model: the SystemVerilog model in Icarus Verilog, on parameters from block runs at each corner in the same CI run (core extracted), at the trim code that the channel's own trim run picked there.

The margin is the extracted figure's distance to the limit, and for the model's own rows the model figure's.

| Row | Limit | Schematic | Extracted core | Model | Margin | Status |
|---|---|---|---|---|---|---|
| Whole channel at typical, worst error | ≤ 15% | 6.06% (tt) | 7.29% (tt) |  | 7.71% | met |
| Whole channel at every corner | ≤ 15% | 10.3% (ss_hot) | 11.7% (ss_hot) |  | 3.27% | met |
| Gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC | 5.17 mV/fC (ff_cold) | 5.33 mV/fC (ff_cold) | 5.27 mV/fC (ff_cold) | 0.415 mV/fC | met |
| Gain, low range | ≥ 17 and ≤ 23 mV/fC | 21.1 mV/fC (ff_cold) | 21.4 mV/fC (ff_cold) | 21.1 mV/fC (ff_cold) | 1.62 mV/fC | met |
| Gain ratio | ≥ 3.88 and ≤ 4.12 | 4.089 (ff_cold) | 3.917 (ss_cold) |  | 0.0373 | met |
| Gain ratio under mismatch | ≥ 3.88 and ≤ 4.12 | 4.092 (tt sample 20) | 3.953 (tt sample 3) |  | 0.0726 | met |
| Peaking time, high range | ≥ 59.5 and ≤ 80.5 ns | 64.9 ns (ff_cold) | 74.8 ns (ss_hot) | 75.3 ns (ss_hot) | 5.67 ns | met |
| Peaking time, low range | ≥ 59.5 and ≤ 80.5 ns | 77.2 ns (ss_hot) | 78.2 ns (ss_hot) | 79.2 ns (ss_hot) | 2.29 ns | met |
| Undershoot, high range | ≤ 1% | 0% (tt) | 0% (tt) |  | 1% | met |
| Undershoot, low range | ≤ 1% | 0% (tt) | 0.0986% (ff_cold) |  | 0.901% | met |
| Undershoot under mismatch, high range | ≤ 1% | 0% (tt sample 1) | 0% (tt sample 1) |  | 1% | met |
| Undershoot under mismatch, low range | ≤ 1% | 0% (tt sample 1) | 0.177% (tt sample 8) |  | 0.823% | met |
| Tail 250 ns after the peak, high range | ≤ 1% | 0.409% (ff_hot) | 0.156% (ss_hot) |  | 0.844% | met |
| Tail 250 ns after the peak, low range | ≤ 1% | 0.312% (ff_hot) | 0.105% (ss_hot) |  | 0.895% | met |
| Tail under mismatch, high range | ≤ 1% | 0.448% (tt sample 3) | 0.2% (tt sample 7) |  | 0.8% | met |
| Tail under mismatch, low range | ≤ 1% | 0.36% (tt sample 10) | 0.242% (tt sample 19) |  | 0.758% | met |
| Differential offset | ≥ -60 and ≤ 60 mV | 0.0504 mV (ss_cold) | 0.0538 mV (ss_cold) |  | 59.9 mV | met |
| Differential offset, 3 sigma of 20 samples | ≥ -60 and ≤ 60 mV | -22.0 mV (tt, 3 sigma of 20 samples) | -21.6 mV (tt, 3 sigma of 20 samples) |  | 38.4 mV | met |
| Power at typical | ≤ 6.5 mW | 5.97 mW (tt) | 5.97 mW (tt) |  | 0.531 mW | met |
| Power at typical, every mismatch sample | ≤ 6.5 mW | 6.17 mW (tt sample 10) | 6.1 mW (tt sample 5) |  | 0.403 mW | met |
| ENC at 10 pF, low range | ≤ 800 e | 453 e (ss_hot) | 460 e (ss_hot) | 480 e (ss_hot) | 340 e | met |
| ENC at 10 pF, low range (stretch) | ≤ 500 e | 453 e (ss_hot) | 460 e (ss_hot) | 480 e (ss_hot) | 40.3 e | met, stretch |
| ENC at 10 pF, high range (stretch) | ≤ 500 e | 1040 e (ss_hot) | 1030 e (ss_hot) | 1072 e (ss_hot) | -530 e | missed, stretch |
| Supply noise as input charge, low range | ≤ 150 e | 120 e (ff_hot) | 34.9 e (ff_cold) |  | 115 e | met |
| Supply noise as input charge, high range | ≤ 150 e | 123 e (ff_hot) | 33.3 e (ss_cold) |  | 117 e | met |
| Phase margin, CSA (both ranges, 5 and 10 pF) | ≥ 55 deg | 65.8 deg (ss_hot) | 63.4 deg (ss_hot) |  | 8.35 deg | met |
| Phase margin, replica | ≥ 55 deg | 75.3 deg (ff_hot) | 73.8 deg (ff_hot) |  | 18.8 deg | met |
| Phase margin, shaper1 (both instances) | ≥ 55 deg | 87.7 deg (ff_cold) | 88.9 deg (ff_cold) |  | 33.9 deg | met |
| Phase margin, shaper2 (differential) | ≥ 55 deg | 88.5 deg (ss_cold) | 88.5 deg (ss_cold) |  | 33.5 deg | met |
| Phase margin, CMFB | ≥ 55 deg | 68.7 deg (ff_cold) | 68.7 deg (ff_cold) |  | 13.7 deg | met |
| Reference start-up | ≥ 95 and ≤ 105% | 100.0% (ff_cold) | 100.0% (ff_cold) |  | 5% | met |
| Ready time after power-up | ≤ 1000 us | 300 us (ss_cold) | 300 us (ss_cold) |  | 700 us | met |
| Model peak against the extracted channel, high range | ≤ 3% |  |  | 1.8% (ss_cold) | 1.2% | met |
| Model peak against the extracted channel, low range | ≤ 3% |  |  | 2.18% (ss_cold) | 0.817% | met |
| Model testbench failures | ≤ 0 |  |  | 0 (tt) | 0 | met |
| Model gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC |  |  | 5.27 mV/fC (ff_cold) | 0.484 mV/fC | met |
| Model gain, low range | ≥ 17 and ≤ 23 mV/fC |  |  | 21.1 mV/fC (ff_cold) | 1.91 mV/fC | met |
| INL, 10 to 165 fC, high range, at tt (stretch) | ≤ 1% | 0.0496% (tt) | 0.0879% (tt) |  | 0.912% | met, stretch |
| INL, 10 to 165 fC, high range, every corner (printed) | ≤ 1% | 0.181% (ff_hot) | 0.268% (ff_hot) |  | 0.732% | met, stretch |
| Range change to low settles in 2 us | ≤ 1% | 0.0207% (tt) | 0.0237% (ff_cold) |  | 0.976% | met |
| Range change to high settles in 2 us | ≤ 1% | 0.0351% (ss_hot) | 0.0591% (ss_hot) |  | 0.941% | met |

Rows taken at 5 pF and 10 pF (gain, ratio, undershoot, tail, range change) judge the worse of the two. The model's gain and peaking time are at 5 pF, and its ENC at 10 pF from the block runs' .noise. The trim runs at 27 C and 1.8 V and picks code 3 at tt, code 0 at the slow corners and code 6 at the fast ones. The low-range peaking time at ss_hot has the least margin (78.2 ns against 80.5 ns), because the trim has reached code 0 there. The gain ratio follows (3.917 at ss_cold): the low range rises more slowly, so its gain reads about 2% lower at 10 pF than at 5 pF. The power rows hold at typical alone, where every one of the 20 mismatch samples draws 6.10 mW or less. The fast corners draw up to 7.75 mW.

The supply rows put 1 mV rms of white noise from 10 kHz to 100 MHz on vdd and give the output noise it causes as an input charge at 10 pF. The ready time is read after the supply reaches 1.7 V, for a 10 us and a 1 ms ramp. The high-range stretch row stays unmet with three attempts recorded in `doc/design_notes.rst`: on the high range 165 fC reaches shaper1's output at the same swing as 40 fC does on the low range, so every later stage counts 4.1 times more in electrons.

The core alone has its own configuration, `signoff/core.toml`, of kind analog. On the same CI run it ended in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, extraction, and its own row, the CSA's charge gain on the high range at 96.7 to 97.6% of 1/Cf (limit 95 to 105%). The drawn core is 660 by 454 um.

![core layout](doc/core_layout.png)

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were caught in the same CI run. A reference without its start-up kick device misses reference_startup (it stays off at every corner but ff_hot). A pole-zero unit drawn as a dummy fails LVS of the core. One high-range Cf unit left out of both the schematic and the layout passes LVS, and is caught twice: by gain_high on the transistors (6.48 to 6.92 mV/fC over the corners) and by model_gain_high, the model's own gain row (6.44 to 6.87 mV/fC).

The datasheet for a designer who places this channel is `doc/datasheet.rst`, with its plots.

## Using it

You need the tools that CI uses: ngspice 45, Magic, Icarus Verilog 13, Python 3 with NumPy, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. `make plots` also needs Matplotlib, which CI does not use. Only a run whose last line is SIGNOFF PASS is signed off. Both configurations end in SIGNOFF PASS today. `signoff/pending` lists what is still unmet, with its reason: the high-range stretch ENC row, which gates nothing.

| Command | What it does |
|---|---|
| `make` | runs the whole channel at the typical corner and prints its figures |
| `make test` | runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make check` | runs the tests of the measurement scripts alone |
| `make layout` | draws the core in Magic into `build/layout/core.gds` |
| `make schematic` | runs every testbench with every block from its SPICE netlist |
| `make crossings` | runs each block's testbenches at the eight crossings of transistor and passive corners, outside CI, and writes `doc/crossings.md` |
| `make model-params` | runs the model testbench at tt and keeps its parameter file as `model/params_tt.svh` |
| `make records` | runs the model's long records (ENC against detector capacitance, gain curve, pile-up, noise hit rate against the threshold) into `doc/records/` |
| `make plots` | runs the model, noise and trim-sweep testbenches at tt and draws the datasheet's plots |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in | input | detector, positive charge flows into the pin |
| range | input | 1 selects the high range, 0 the low range |
| tp0, tp1, tp2 | input | peaking-time trim code, code 3 nominal, each step 8% of the time constant |
| outp, outn | output | differential output, common mode at vdd/2, 2 pF load each |
| th0 .. th7 | input | discriminator threshold code, th0 the LSB; the threshold is (code - 40) x 2 mV of v(outp) - v(outn) |
| en | input | 1 enables hit, 0 holds it low |
| hit | output | CMOS, high while v(outp) - v(outn) is above the threshold, low again below the threshold minus the hysteresis |

## Files

| Folder | Contents |
|---|---|
| spice/ | one SPICE file for each block (core, shaper1, shaper2, reference with its bandgap, disc), the shared inverter cell (inv.spice) and the channel (pavcsa.spice) |
| benches/ | ngspice testbenches (channel, hits, noise, supply rejection, power-up, loops, linearity, startup, bandgap, shaper2, core, the discriminator's scan, drift, hysteresis and block testbench, the model's core, shaper and discriminator block runs, trim sweep), the shared stimuli, the measurement scripts that they source (trim, peak, pulse, gain per electron, operating point, Tian probe, linearity fit, noise ranking, supply noise integral, ready time, biquad fit, step, hit counting, threshold calibration, trip point, DNL and INL), and the model testbench's script (model.py) |
| model/ | the SystemVerilog model of the channel with its discriminator, its testbenches (pulse, self-checking, ENC, gain curve, pile-up, noise hit rate) and its parameters at tt, generated by `make model-params` |
| layout/ | the Magic script that draws the core from the PDK's device generators, and the script that renders its picture |
| sweeps/ | the configurations of the crossings and of the trim sweep for the plots |
| tests/ | tests of the measurement scripts and of the model, with their inputs in tests/cases/ (the model's planted bugs among them), and the planted circuit and layout faults in tests/faults/ |
| signoff/ | the sign-off configurations (pavcsa.toml for the channel, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the datasheet and its plots with their script (plots.py), the model's records, design notes, the design review table, the crossings table and the layout picture |

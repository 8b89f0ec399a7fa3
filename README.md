# pavcsa

pavcsa is one channel of a charge-sensitive front end on SKY130 at 1.8 V. A folded-cascode CSA integrates the detector charge on a range-switched MIM capacitor and is discharged by a triode NMOS whose gate comes from a self-adaptive replica of the CSA. A pole-zero network of the same triode units feeds the first shaper, a scaled copy of the CSA amplifier with one real pole. A fully differential bridged-T second shaper with CMFB adds the complex pole pair and drives the ADC. A beta-multiplier reference biases the channel. The range pin selects 5 mV/fC (high range, 165 fC full scale) or 20 mV/fC (low range, 40 fC), and the peaking time is 70 ns on a 5 to 10 pF sensor.

```
             range  tp[2:0]                          tp[2:0]
               |       |                                |
 in --+--[ CSA, Cf, Mf ]--[ Cpz || Mpz ]--[ shaper1 ]--+--[ shaper2 + CMFB ]--> outp
      |        ^ Vgf          ^ Vgf                    |     (bridged-T)    --> outn
   detector    +--[ replica ]-+        [ shaper1, quiet copy ]--+
   5-10 pF                          [ reference ] --> bias currents
```

## Results

Three sources give the figures below, each worst over the five corners and over the 20 mismatch samples where the row has them.

- Extracted core: `signoff run signoff/pavcsa.toml` in `.ci/run` on a clean clone of commit 82fc87a. The core (CSA, feedback network, replica, pole-zero network) is simulated from Magic's extraction of `layout/core.tcl` with capacitance only, and shaper1, shaper2 and the reference from their SPICE netlists. This is the run that is judged. The whole CI run took 16 min 51 s on 8 cores, of which the channel's three planted faults took 8 min 27 s.
- Schematic: `make schematic` on commit ed2486a, every block from its SPICE netlist. The circuit has not changed since. The core's netlist has no estimated wire loads, because the drawn core takes them from extraction.
- Model: the SystemVerilog model in Icarus Verilog, on parameters from block runs at each corner in the same CI run (core extracted), at the trim code that the channel's own trim run picked there.

The margin is the extracted figure's distance to the limit, and for the model's own rows the model figure's.

| Row | Limit | Schematic | Extracted core | Model | Margin | Status |
|---|---|---|---|---|---|---|
| Whole channel at typical, worst error | ≤ 15% | 4.2% (tt) | 5.24% (tt) |  | 9.76% | met |
| Whole channel at every corner | ≤ 15% | 13.4% (ss_cold) | 8% (ss_hot) |  | 7% | met |
| Gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC | 4.63 mV/fC (ss_cold) | 5.28 mV/fC (ff_cold) | 5.27 mV/fC (ff_cold) | 0.469 mV/fC | met |
| Gain, low range | ≥ 17 and ≤ 23 mV/fC | 18.8 mV/fC (ss_cold) | 21.0 mV/fC (ff_cold) | 21.2 mV/fC (ff_cold) | 2 mV/fC | met |
| Gain ratio | ≥ 3.88 and ≤ 4.12 | 4.11 (ss_cold) | 3.9 (ff_hot) |  | 0.0172 | met |
| Gain ratio under mismatch | ≥ 3.88 and ≤ 4.12 | 4.11 (tt sample 19) | 3.94 (tt sample 16) |  | 0.0568 | met |
| Peaking time, high range | ≥ 59.5 and ≤ 80.5 ns | 76.8 ns (ss_cold) | 64.9 ns (ff_cold) | 65.0 ns (ff_cold) | 5.44 ns | met |
| Peaking time, low range | ≥ 59.5 and ≤ 80.5 ns | 79.4 ns (ss_cold) | 75.6 ns (ss_hot) | 75.7 ns (ss_hot) | 4.9 ns | met |
| Undershoot, high range | ≤ 1% | 0% (tt) | 0% (tt) |  | 1% | met |
| Undershoot, low range | ≤ 1% | 0% (tt) | 0% (tt) |  | 1% | met |
| Undershoot under mismatch, high range | ≤ 1% | 0% (tt sample 1) | 0% (tt sample 1) |  | 1% | met |
| Undershoot under mismatch, low range | ≤ 1% | 0.0357% (tt sample 12) | 0% (tt sample 1) |  | 1% | met |
| Tail 250 ns after the peak, high range | ≤ 1% | 0.696% (ss_cold) | 0.454% (ss_hot) |  | 0.546% | met |
| Tail 250 ns after the peak, low range | ≤ 1% | 0.595% (ss_cold) | 0.526% (ff_hot) |  | 0.474% | met |
| Tail under mismatch, high range | ≤ 1% | 0.619% (tt sample 6) | 0.457% (tt sample 8) |  | 0.543% | met |
| Tail under mismatch, low range | ≤ 1% | 0.559% (tt sample 5) | 0.568% (tt sample 15) |  | 0.432% | met |
| Differential offset | ≥ -60 and ≤ 60 mV | 0.0457 mV (ss_cold) | 0.021 mV (ss_cold) |  | 60.0 mV | met |
| Differential offset, 3 sigma of 20 samples | ≥ -60 and ≤ 60 mV | -18.9 mV (tt, 3sigma of 20 samples) | -21.0 mV (tt, 3sigma of 20 samples) |  | 39.0 mV | met |
| Power at typical | ≤ 6.5 mW | 6.31 mW (tt) | 6.31 mW (tt) |  | 0.192 mW | met |
| ENC at 10 pF, low range | ≤ 800 e | 568.5 e (ss_hot) | 579.1 e (ss_hot) | 584 e (ss_hot) | 220.9 e | met |
| ENC at 10 pF, low range (stretch) | ≤ 500 e | 568.5 e (ss_hot) | 579.1 e (ss_hot) | 584 e (ss_hot) | -79.1 e | missed, stretch |
| ENC at 10 pF, high range (stretch) | ≤ 500 e | 1185 e (ss_hot) | 1180 e (ss_hot) | 1210 e (ss_hot) | -680.0 e | missed, stretch |
| Phase margin, CSA (both ranges, 5 and 10 pF) | ≥ 55 deg | 66.1 deg (ss_hot) | 64.1 deg (ss_hot) |  | 9.14 deg | met |
| Phase margin, replica | ≥ 55 deg | 78.8 deg (ff_cold) | 77.1 deg (ff_hot) |  | 22.1 deg | met |
| Phase margin, shaper1 (both instances) | ≥ 55 deg | 82.3 deg (ff_cold) | 84.3 deg (ff_cold) |  | 29.3 deg | met |
| Phase margin, shaper2 (differential) | ≥ 55 deg | 90.0 deg (ss_cold) | 88.9 deg (ss_cold) |  | 33.9 deg | met |
| Phase margin, CMFB | ≥ 55 deg | 62.6 deg (ff_cold) | 62.6 deg (ff_cold) |  | 7.63 deg | met |
| Reference start-up | ≥ 95 and ≤ 105% | 100.0% (ss_cold) | 100.0% (ss_cold) |  | 5% | met |
| Model peak against the extracted channel, high range | ≤ 3% | | | 0.199% (ff_hot) | 2.80% | met |
| Model peak against the extracted channel, low range | ≤ 3% | | | 1.16% (ff_hot) | 1.84% | met |
| Model testbench failures | ≤ 0 | | | 0 (tt) | 0 | met |
| Model gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC | | | 5.27 mV/fC (ff_cold) | 0.476 mV/fC | met |
| Model gain, low range | ≥ 17 and ≤ 23 mV/fC | | | 21.2 mV/fC (ff_cold) | 1.79 mV/fC | met |
| INL, 10 to 165 fC, high range (stretch) | ≤ 1% | 0.0664% (tt) | 0.0888% (tt) |  | 0.911% | met, stretch |
| Range change to low settles in 2 us | ≤ 1% | 0.0304% (ss_cold) | 0.0269% (ff_cold) | 0.0313% (tt) | 0.973% | met |
| Range change to high settles in 2 us | ≤ 1% | 0.0584% (ss_cold) | 0.0263% (ss_hot) | 0.0311% (tt) | 0.974% | met |

Rows taken at 5 pF and 10 pF (gain, ratio, undershoot, tail, range change) judge the worse of the two. The model's gain and peaking time are at 5 pF, its ENC at 10 pF from the block runs' .noise, and its range-change figures from its own pulse testbench, which repeats the channel testbench's stimulus. The trim picks code 3 at tt, code 0 at the slow corners and code 6 at the fast ones. The gain ratio has the least margin: the low range rises more slowly, so its gain reads 1.3% lower at 10 pF than at 5 pF, and the extracted core reads about 2.5% lower than the schematic because of wiring from the input to the feedback node. A small trim capacitor on the high range (xcf5) centres the extracted ratio. The power row holds at typical alone, and the fast and the slow-with-low-resistor crossings draw up to 9.5 mW (see `doc/crossings.md`).

The core alone has its own configuration, `signoff/core.toml`, of kind analog. On the same CI run it ended in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, extraction, and its own row, the CSA's charge gain on the high range at 96.7 to 97.7% of 1/Cf (limit 95 to 105%). The drawn core is 287 by 370 um.

![core layout](doc/core_layout.png)

Four planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were caught in the same CI run. A reference without its start-up kick device misses reference_startup (it stays off at ss_cold and ff_cold). A pole-zero unit drawn as a dummy fails LVS of the core. One high-range Cf unit left out of both the schematic and the layout passes LVS, and is caught twice: by gain_high on the transistors (6.47 to 6.86 mV/fC over the corners) and by model_gain_high, the model's own gain row (6.53 to 6.89 mV/fC).

The datasheet for a designer who places this channel is `doc/datasheet.rst`, with its plots.

## Using it

You need the tools that CI uses: ngspice 45, Magic, Icarus Verilog 13, Python 3 with NumPy, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. `make plots` also needs Matplotlib, which CI does not use. Only a run whose last line is SIGNOFF PASS is signed off. Both configurations end in SIGNOFF PASS today. `signoff/pending` lists what is still unmet, with its reason: the two stretch ENC rows, which gate nothing.

| Command | What it does |
|---|---|
| `make` | runs the whole channel at the typical corner and prints its figures |
| `make test` | runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make check` | runs the tests of the measurement scripts alone |
| `make layout` | draws the core in Magic into `build/layout/core.gds` |
| `make schematic` | runs every testbench with every block from its SPICE netlist |
| `make crossings` | runs each block's testbenches at the eight crossings of transistor and passive corners, outside CI, and writes `doc/crossings.md` |
| `make model-params` | runs the model testbench at tt and keeps its parameter file as `model/params_tt.svh` |
| `make records` | runs the model's long records (ENC against detector capacitance, gain curve, pile-up) into `doc/records/` |
| `make plots` | runs the model, noise and trim-sweep testbenches at tt and draws the datasheet's plots |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in | input | detector, positive charge flows into the pin |
| range | input | 1 selects the high range, 0 the low range |
| tp0, tp1, tp2 | input | peaking-time trim code, code 3 nominal, each step 8% of the time constant |
| outp, outn | output | differential output, common mode at vdd/2, 2 pF load each |

## Files

| Folder | Contents |
|---|---|
| spice/ | one SPICE file for each block (core, shaper1, shaper2, reference), the shared inverter cell (inv.spice) and the channel (pavcsa.spice) |
| benches/ | ngspice testbenches (channel, noise, supply rejection, loops, linearity, startup, shaper2, core, the model's core and shaper block runs, trim sweep), the shared stimulus, the measurement scripts that they source (trim, peak, pulse, operating point, Tian probe, linearity fit, noise ranking, supply noise integral, biquad fit, step), and the model testbench's script (model.py) |
| model/ | the SystemVerilog model of the channel, its testbenches (pulse, self-checking, ENC, gain curve, pile-up) and its parameters at tt, generated by `make model-params` |
| layout/ | the Magic script that draws the core from the PDK's device generators, and the script that renders its picture |
| sweeps/ | the configurations of the crossings and of the trim sweep for the plots |
| tests/ | tests of the measurement scripts and of the model, with their inputs in tests/cases/ (the model's planted bugs among them), and the planted circuit and layout faults in tests/faults/ |
| signoff/ | the sign-off configurations (pavcsa.toml for the channel, core.toml for the drawn core), the locked limits and the pending list |
| doc/ | the datasheet and its plots with their script (plots.py), the model's records, design notes, the design review table, the crossings table and the layout picture |

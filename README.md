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

The table below comes from the CI run on commit 3f27e06, when only the core was drawn, and from `make schematic` on commit 2a6bb2a. Every block is drawn since then, and the channel's configuration now simulates every block from its extraction. A CI run on commit 118d9fb with every block extracted was still running when this was written, and its figures are not in the table yet. The design notes give the channel's figures with the blocks drawn, from local runs. A schematic run of every testbench at the five corners without mismatch samples (`signoff sim` with `--schematic --samples 0`, commit 1a6b9ef) misses three rows on the schematic alone, because shaper2's MIM parts were made 4.5% smaller for its drawn wiring: the low-range peaking time at ss_hot (81.09 ns against 80.5 ns), the whole-channel row there (15.8% against 15%) and the hit delay at ss_cold (10.03 ns against 10 ns). The judged run is the extracted one.

- Extracted core: `signoff run signoff/pavcsa.toml` in `.ci/run` on a clean clone of commit 3f27e06. The core (CSA, feedback network, replica, pole-zero network) is simulated from Magic's extraction of `layout/core.tcl` with capacitance only, and shaper1, shaper2, the reference with its bandgap and the discriminator from their SPICE netlists. The whole CI run took 39 min 35 s on 8 cores, of which the five planted faults took 20 min 3 s, while the model's records ran beside it.
- Schematic: `make schematic` on commit 2a6bb2a, every block from its SPICE netlist, before the bandgap, the discriminator and the 60 pF capacitor on ibcf (xcn1, 25 pF then) were added. It has no column for the rows added since.
- Model: the SystemVerilog model in Icarus Verilog, on parameters from block runs at each corner in the same CI run (core extracted), at the trim code that the channel's own trim run picked there.

The margin is the extracted figure's distance to the limit, and for the model's own rows the model figure's. The discriminator and bandgap rows come from their SPICE netlists in the same run, the hits rows from the whole channel with its extracted core.

| Row | Limit | Schematic | Extracted core | Model | Margin | Status |
|---|---|---|---|---|---|---|
| Whole channel at typical, worst error | ≤ 15% | 6.06% (tt) | 7.78% (tt) |  | 7.22% | met |
| Whole channel at every corner | ≤ 15% | 10.3% (ss_hot) | 12.4% (ss_hot) |  | 2.6% | met |
| Gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC | 5.17 mV/fC (ff_cold) | 5.33 mV/fC (ff_cold) | 5.27 mV/fC (ff_cold) | 0.417 mV/fC | met |
| Gain, low range | ≥ 17 and ≤ 23 mV/fC | 21.1 mV/fC (ff_cold) | 21.4 mV/fC (ff_cold) | 21.1 mV/fC (ff_cold) | 1.62 mV/fC | met |
| Gain ratio | ≥ 3.88 and ≤ 4.12 | 4.09 (ff_cold) | 3.92 (ss_cold) |  | 0.0369 | met |
| Gain ratio under mismatch | ≥ 3.88 and ≤ 4.12 | 4.09 (tt sample 20) | 3.92 (tt sample 7) |  | 0.0402 | met |
| Peaking time, high range | ≥ 59.5 and ≤ 80.5 ns | 64.9 ns (ff_cold) | 75.3 ns (ss_hot) |  | 5.2 ns | met |
| Peaking time, low range | ≥ 59.5 and ≤ 80.5 ns | 77.2 ns (ss_hot) | 78.7 ns (ss_hot) |  | 1.82 ns | met |
| Undershoot, high range | ≤ 1% | 0% (tt) | 0% (tt) |  | 1% | met |
| Undershoot, low range | ≤ 1% | 0% (tt) | 0.105% (ff_cold) |  | 0.895% | met |
| Undershoot under mismatch, high range | ≤ 1% | 0% (tt sample 1) | 0.0215% (tt sample 7) |  | 0.979% | met |
| Undershoot under mismatch, low range | ≤ 1% | 0% (tt sample 1) | 0.237% (tt sample 20) |  | 0.763% | met |
| Tail 250 ns after the peak, high range | ≤ 1% | 0.409% (ff_hot) | 0.149% (tt) |  | 0.851% | met |
| Tail 250 ns after the peak, low range | ≤ 1% | 0.312% (ff_hot) | 0.105% (ff_cold) |  | 0.895% | met |
| Tail under mismatch, high range | ≤ 1% | 0.448% (tt sample 3) | 0.227% (tt sample 6) |  | 0.773% | met |
| Tail under mismatch, low range | ≤ 1% | 0.36% (tt sample 10) | 0.244% (tt sample 6) |  | 0.756% | met |
| Differential offset | ≥ -60 and ≤ 60 mV | 0.0504 mV (ss_cold) | 0.0538 mV (ss_cold) |  | 59.9 mV | met |
| Differential offset, 3 sigma of 20 samples | ≥ -60 and ≤ 60 mV | -22.0 mV (tt, 3 sigma of 20 samples) | 26.6 mV (tt, 3 sigma of 20 samples) |  | 33.4 mV | met |
| Power at typical | ≤ 6.5 mW | 5.97 mW (tt) | 6.09 mW (tt) |  | 0.413 mW | met |
| Power at typical, every mismatch sample | ≤ 6.5 mW | 6.17 mW (tt sample 10) | 6.25 mW (tt sample 18) |  | 0.252 mW | met |
| ENC at 10 pF, low range | ≤ 800 e | 453 e (ss_hot) | 459 e (ss_hot) |  | 341 e | met |
| ENC at 10 pF, low range (stretch) | ≤ 500 e | 453 e (ss_hot) | 459 e (ss_hot) |  | 40.8 e | met, stretch |
| ENC at 10 pF, high range (stretch) | ≤ 500 e | 1040 e (ss_hot) | 1028 e (ss_hot) |  | -528 e | missed, stretch |
| Supply noise as input charge, low range | ≤ 150 e | 120 e (ff_hot) | 34.9 e (ff_cold) |  | 115 e | met |
| Supply noise as input charge, high range | ≤ 150 e | 123 e (ff_hot) | 33.5 e (ss_cold) |  | 116 e | met |
| Phase margin, CSA (both ranges, 5 and 10 pF) | ≥ 55 deg | 65.8 deg (ss_hot) | 63.4 deg (ss_hot) |  | 8.35 deg | met |
| Phase margin, replica | ≥ 55 deg | 75.3 deg (ff_hot) | 73.8 deg (ff_hot) |  | 18.8 deg | met |
| Phase margin, shaper1 (both instances) | ≥ 55 deg | 87.7 deg (ff_cold) | 88.9 deg (ff_cold) |  | 33.9 deg | met |
| Phase margin, shaper2 (differential) | ≥ 55 deg | 88.5 deg (ss_cold) | 88.3 deg (ss_cold) |  | 33.3 deg | met |
| Phase margin, CMFB | ≥ 55 deg | 68.7 deg (ff_cold) | 68.4 deg (ff_cold) |  | 13.4 deg | met |
| Reference start-up | ≥ 95 and ≤ 105% | 100.0% (ff_cold) | 100.0% (ff_cold) |  | 5% | met |
| Ready time after power-up | ≤ 1000 us | 300 us (ss_cold) | 300 us (ss_cold) |  | 700 us | met |
| Model peak against the extracted channel, high range | ≤ 3% |  |  | 1.84% (ss_cold) | 1.16% | met |
| Model peak against the extracted channel, low range | ≤ 3% |  |  | 2.22% (ss_cold) | 0.782% | met |
| Model testbench failures | ≤ 0 |  |  | 0 (tt) | 0 | met |
| Model gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC |  |  | 5.27 mV/fC (ff_cold) | 0.484 mV/fC | met |
| Model gain, low range | ≥ 17 and ≤ 23 mV/fC |  |  | 21.1 mV/fC (ff_cold) | 1.91 mV/fC | met |
| INL, 10 to 165 fC, high range, at tt (stretch) | ≤ 1% | 0.0496% (tt) | 0.12% (tt) |  | 0.88% | met, stretch |
| INL, 10 to 165 fC, high range, every corner (printed) | ≤ 1% | 0.181% (ff_hot) | 0.305% (ff_hot) |  | 0.695% | met, stretch |
| Range change to low settles in 2 us | ≤ 1% | 0.0207% (tt) | 0.0171% (ff_cold) |  | 0.983% | met |
| Range change to high settles in 2 us | ≤ 1% | 0.0351% (ss_hot) | 0.0618% (ss_hot) |  | 0.938% | met |
| Hits per pulse, 1.5 times the threshold to 4 times full scale, fewest | ≥ 1 |  | 1 (tt) |  | 0 | met |
| Hits per pulse, 1.5 times the threshold to 4 times full scale, most | ≤ 1 |  | 1 (tt) |  | 0 | met |
| Hits of pulses at half the threshold | ≤ 0 |  | 0 (tt) |  | 0 | met |
| Delay from the threshold crossing to hit, full scale, 20 mV | ≤ 10 ns |  | 9.84 ns (ss_cold) |  | 0.164 ns | met |
| Kick-back on outp or outn when hit switches | ≤ 1 mV |  | 0.173 mV (ss_hot) |  | 0.827 mV | met |
| Discriminator DNL, 20 samples | ≤ 0.5 LSB |  | 0.394 LSB (tt sample 3) |  | 0.106 LSB | met |
| Discriminator INL, 20 samples | ≤ 0.5 LSB |  | 0.326 LSB (tt sample 11) |  | 0.174 LSB | met |
| Discriminator monotonic, 20 samples | ≥ 1 |  | 1 (tt sample 1) |  | 0 | met |
| Untrimmed trip point at code 40, 3 sigma of 20 samples | ≥ -15 and ≤ 15 mV |  | -14.3 mV (tt, 3 sigma of 20 samples) |  | 0.742 mV | met |
| 20 mV threshold over -20 to 70 C after a 27 C calibration | ≤ 1.5 mV |  | 0.373 mV (ff_hot) |  | 1.13 mV | met |
| Hysteresis, narrowest of codes 50, 128, 250 | ≥ 2 mV |  | 2.39 mV (ss_hot) |  | 0.393 mV | met |
| Hysteresis, widest of codes 50, 128, 250 | ≤ 6 mV |  | 3.32 mV (ff_cold) |  | 2.68 mV | met |
| Discriminator delay on its own, full-scale shaped pulse | ≤ 10 ns |  | 9.24 ns (ss_cold) |  | 0.764 ns | met |
| Discriminator load on outp | ≤ 100 fF |  | 54.1 fF (ff_hot) |  | 45.9 fF | met |
| Discriminator load on outn | ≤ 100 fF |  | 54.0 fF (ss_cold) |  | 46.0 fF | met |
| Discriminator power with the bandgap, at typical | ≤ 0.12 mW |  | 0.117 mW (tt) |  | 0.00279 mW | met |
| Phase margin, DAC reference amplifier | ≥ 45 deg |  | 92.6 deg (ff_hot) |  | 47.6 deg | met |
| Bandgap voltage | ≥ 1.15 and ≤ 1.27 V |  | 1.23 V (tt) |  | 0.0381 V | met |
| Bandgap drift over -20 to 70 C | ≤ 0.5% |  | 0.143% (ff_cold) |  | 0.357% | met |
| Bandgap after a 1 ms supply ramp | ≥ 99 and ≤ 101% |  | 100.0% (tt) |  | 1% | met |
| Bandgap after a 10 us supply ramp | ≥ 99 and ≤ 101% |  | 100.0% (tt) |  | 1% | met |
| Bandgap start time after the supply reaches 1.7 V | ≤ 100 us |  | 8.93 us (ss_cold) |  | 91.1 us | met |
| Bandgap supply current at typical | ≤ 8 uA |  | 6.78 uA (tt) |  | 1.22 uA | met |
| Phase margin, bandgap amplifier | ≥ 45 deg |  | 65.9 deg (ss_hot) |  | 20.9 deg | met |

Rows taken at 5 pF and 10 pF (gain, ratio, undershoot, tail, range change) judge the worse of the two. The model's gain is at 5 pF, and its ENC at 10 pF from the block runs' .noise. The trim runs at 27 C and 1.8 V and picks code 3 at tt, code 0 at the slow corners and code 6 at the fast ones. The low-range peaking time at ss_hot has the least margin of the specification's rows (78.7 ns against 80.5 ns), because the trim has reached code 0 there. The power rows now include the bandgap and the discriminator and hold at typical alone, where every one of the 20 mismatch samples draws 6.25 mW or less. The fast corners draw up to 7.89 mW.

The supply rows put 1 mV rms of white noise from 10 kHz to 100 MHz on vdd and give the output noise it causes as an input charge at 10 pF. The ready time is read after the supply reaches 1.7 V, for a 10 us and a 1 ms ramp. The high-range stretch row stays unmet with three attempts recorded in `doc/design_notes.rst`: on the high range 165 fC reaches shaper1's output at the same swing as 40 fC does on the low range, so every later stage counts 4.1 times more in electrons.

The hits testbench calibrates each range at rest, as a production threshold scan would: it finds the highest code whose threshold lies below the baseline and sets the threshold 10 codes (20 mV) above it. It then sends pulses at twice, 1.5 times and half the threshold, at full scale and at four times full scale, with charges taken from the nominal gains. The delay row has the least margin of the new rows (9.84 ns at ss_cold on the low range, whose pulse rises more slowly). The time walk from twice the threshold to full scale is 24.8 to 32.3 ns and the dead time after four times full scale, the width of its one hit, 0.27 to 0.66 us. The discriminator's own table, with its calibration, is in the datasheet.

## Layout

Every block is drawn by its own Magic script from the PDK's device generators, and `layout/draw.tcl` holds the few primitives that every script uses (vias, via stacks, wires, pins, device placement). Each drawn block has its own configuration of kind analog with DRC in the kit's KLayout deck and Magic's full rules, LVS against its netlist, extraction with capacitance only, and one row of its own on the block alone. The channel's configuration lists the five blocks with their layouts, so every testbench simulates the channel with every block extracted. The wire loads between blocks, which only the channel tile will draw, are estimates in `benches/wires.inc`, loaded by the testbenches and not by the channel netlist.

| Block | Script | Size (um) | Matching | Own row | Limit | Extracted, five corners |
|---|---|---|---|---|---|---|
| core | `layout/core.tcl` | 517.5 x 478.8 | input and replica devices in one common-centroid diffusion, Cf, Cpz and Cq units in a common-centroid MIM array with dummies, triode units on a plan symmetric about its centre, the input on its own shielded line | csa_gain_high, CSA charge gain on the high range | 95 to 105% of 1/Cf | 96.97 to 97.77% (CI on commit 118d9fb) |
| shaper1 | `layout/shaper1.tcl` | 263.3 x 115 | R1 as matched poly units with dummies, C1 banks as MIM units, one layout for both instances | shaper1_tau_trimmed, real pole at the code nearest 40.8 ns | 38.4 to 43.2 ns | 39.51 to 42.61 ns (local run on commit 118d9fb) |
| shaper2 | `layout/shaper2.tcl` | 280 x 305 | halves mirrored about the vertical axis, input pair, fold sources and sinks in common-centroid rows | shaper2_zeta, damping of the pole pair at the trimmed code | 0.72 to 0.87 | 0.728 to 0.792 (local run on commit 308c890, before the merge) |
| reference | `layout/reference.tcl` | 478.5 x 132 | beta pair in common centroid, PMOS mirror in one interdigitated array with dummies, resistors with dummies, the bandgap's pnp devices in a 3 x 3 common-centroid array | reference_vbg, bandgap voltage of the reference alone | 1.15 to 1.27 V | 1.2328 to 1.2356 V (local run on the branch that drew it, before the merge) |
| disc | `layout/disc.tcl` | 545 x 400 | input and threshold pairs in one common-centroid row, tails in common centroid, DAC units in one array | disc_trip50, rising trip point at code 50 | 18 to 22 mV | 18.90 to 19.74 mV (CI on commit 118d9fb) |

Each of these runs ended in SIGNOFF PASS. In the CI run on commit 118d9fb the core and the discriminator did, and that run had not reached the other three when this was written. The planted layout fault of shaper2, its left sense resistor with its terminals swapped, fails LVS. The hysteresis fault and the reference's kick fault are now patched into the layouts too, and the pole-zero dummy fault still fails LVS of the core. The input of the core runs from its pin on the bottom edge up a metal4 line over a vss plane and between vss guards, and crosses no routing channel. Its coupling to the bias and range lines fell from about 42 fF to 0.2 fF, as `doc/design_notes.rst` gives. The drawn discriminator is too slow. Its delay and the channel's hit delay miss their 10 ns limit once it is extracted and stand in `signoff/pending`.

![core layout](doc/core_layout.png)
![shaper1 layout](doc/shaper1_layout.png)
![shaper2 layout](doc/shaper2_layout.png)
![reference layout](doc/reference_layout.png)
![disc layout](doc/disc_layout.png)

Six planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were caught in the same CI run. A reference without its start-up kick device misses reference_startup. A bandgap without its start-up device reaches 1.9 to 38% of its vbg after either ramp and misses bandgap_start_fast. A discriminator whose hysteresis current is no longer steered by hit reads -0.49 to 0.02 mV of hysteresis and misses disc_hyst_min. A pole-zero unit drawn as a dummy fails LVS of the core. One high-range Cf unit left out of both the schematic and the layout passes LVS, and is caught twice: by gain_high on the transistors (6.47 to 6.92 mV/fC over the corners) and by model_gain_high, the model's own gain row.

The datasheet for a designer who places this channel is `doc/datasheet.rst`, with its plots.

## Using it

You need the tools that CI uses: ngspice 45, Magic, Icarus Verilog 13, Python 3 with NumPy, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. `make plots` also needs Matplotlib, which CI does not use. Only a run whose last line is SIGNOFF PASS is signed off, and a run whose failures all stand in `signoff/pending` ends in SIGNOFF OPEN. `signoff/pending` lists what is still unmet, with its reason: the two stretch rows (the high-range ENC and shaper1's pole at a fixed code), and the drawn discriminator's delay and the channel's hit delay.

| Command | What it does |
|---|---|
| `make` | runs the whole channel at the typical corner and prints its figures |
| `make test` | runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make check` | runs the tests of the measurement scripts alone |
| `make layout` | draws every block in Magic into `build/layout/` |
| `make pex` | extracts every drawn block in its own configuration and merges the parallel fingers of each transistor into one instance, into `build/pex/`, which the channel's configuration simulates |
| `make pictures` | renders each drawn block to `doc/BLOCK_layout.png` |
| `make schematic` | runs every testbench with every block from its SPICE netlist (`JOBS=N` sets the cores, 8 by default) |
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
| benches/ | ngspice testbenches (channel, hits, noise, supply rejection, power-up, loops, linearity, startup, bandgap, shaper1, shaper2, shaper2's pole pair on its own, core, reference, the discriminator's scan, drift, hysteresis, trip point and block testbench, the model's core, shaper and discriminator block runs, trim sweep), the shared stimuli and the wire loads between blocks (wires.inc), the measurement scripts that they source (trim, peak, pulse, gain per electron, operating point, Tian probe, linearity fit, noise ranking, supply noise integral, ready time, biquad fit, step, hit counting, threshold calibration, trip point, DNL and INL), and the model testbench's script (model.py) |
| model/ | the SystemVerilog model of the channel with its discriminator, its testbenches (pulse, self-checking, ENC, gain curve, pile-up, noise hit rate) and its parameters at tt, generated by `make model-params` |
| layout/ | the shared drawing primitives (draw.tcl), one Magic script for each block from the PDK's device generators, the placement and routing procedures that the reference and shaper1 scripts share (devices.tcl), the finger merge of the extracted netlists (merge_fingers.py) and the script that renders the pictures |
| sweeps/ | the configurations of the crossings and of the trim sweep for the plots |
| tests/ | tests of the measurement scripts and of the model, with their inputs in tests/cases/ (the model's planted bugs among them), and the planted circuit and layout faults in tests/faults/ |
| signoff/ | the sign-off configurations (pavcsa.toml for the channel, and core.toml, shaper1.toml, shaper2.toml, reference.toml and disc.toml for the drawn blocks, which include the corners in common/analog.toml), the locked limits and the pending list |
| doc/ | the datasheet and its plots with their script (plots.py), the model's records, design notes, the design review table, the crossings table and the layout picture |

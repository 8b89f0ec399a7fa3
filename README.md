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

The table below comes from the CI run on commit ceb40e3, with every block drawn and simulated from its extraction, and from schematic runs of the earlier design. A schematic run of every testbench at the five corners without mismatch samples (`signoff sim` with `--schematic --samples 0`, commit 1a6b9ef) misses three rows on the schematic alone, because shaper2's MIM parts were made 4.5% smaller for its drawn wiring: the low-range peaking time at ss_hot (81.09 ns against 80.5 ns), the whole-channel row there (15.8% against 15%) and the hit delay at ss_cold (10.03 ns against 10 ns). The judged run is the extracted one.

- Extracted: `signoff run signoff/pavcsa.toml` in `.ci/run` on a clean clone of commit ceb40e3. Each block (core, shaper1, shaper2, the reference with its bandgap, the discriminator) is simulated from Magic's extraction of its layout with capacitance only, with the parallel fingers of each transistor merged by `make pex`. The whole CI run took 39 min 25 s on 2 cores, of which the channel's configuration took 33 min 17 s (13 min 27 s for its rows and 19 min 50 s for its five planted faults).
- Schematic: `make schematic` on commit 2a6bb2a, every block from its SPICE netlist, before the bandgap, the discriminator and the 60 pF capacitor on ibcf (xcn1, 25 pF then) were added. For the hits, discriminator and bandgap rows the column gives the CI run on commit 3f27e06 instead, whose discriminator and bandgap came from their netlists. The bandgap rows and the DAC amplifier's phase margin are taken in every run on loops opened in the netlist (bandgap_open, disc_open), so their figures are schematic figures from the CI run on commit ceb40e3; the drawn bandgap's own row, in the Layout section, holds its extracted voltage.
- Model: the SystemVerilog model in Icarus Verilog, on parameters from block runs at each corner in the same CI run (every block extracted), at the trim code that the channel's own trim run picked there.

The margin is the extracted figure's distance to the limit, and for the model's own rows the model figure's. Two rows stand in `signoff/pending`: the discriminator's delay and the channel's hit delay, which the drawn discriminator misses (see Layout).

| Row | Limit | Schematic | Extracted | Model | Margin | Status |
|---|---|---|---|---|---|---|
| Whole channel at typical, worst error | ≤ 15% | 6.06% (tt) | 7.764% (tt) |  | 7.236% | met |
| Whole channel at every corner | ≤ 15% | 10.3% (ss_hot) | 14.35% (ss_hot) |  | 0.653% | met |
| Gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC | 5.17 mV/fC (ff_cold) | 5.4 mV/fC (ff_cold) |  | 0.3496 mV/fC | met |
| Gain, low range | ≥ 17 and ≤ 23 mV/fC | 21.1 mV/fC (ff_cold) | 21.81 mV/fC (ff_cold) |  | 1.186 mV/fC | met |
| Gain ratio | ≥ 3.88 and ≤ 4.12 | 4.09 (ff_cold) | 3.93 (ss_cold) |  | 0.0502 | met |
| Gain ratio under mismatch | ≥ 3.88 and ≤ 4.12 | 4.09 (tt sample 20) | 3.961 (tt sample 8) |  | 0.0805 | met |
| Peaking time, high range | ≥ 59.5 and ≤ 80.5 ns | 64.9 ns (ff_cold) | 76.62 ns (ss_hot) |  | 3.88 ns | met |
| Peaking time, low range | ≥ 59.5 and ≤ 80.5 ns | 77.2 ns (ss_hot) | 80.04 ns (ss_hot) |  | 0.457 ns | met |
| Undershoot, high range | ≤ 1% | 0% (tt) | 0.0774% (ff_cold) |  | 0.9226% | met |
| Undershoot, low range | ≤ 1% | 0% (tt) | 0.3039% (ff_cold) |  | 0.6962% | met |
| Undershoot under mismatch, high range | ≤ 1% | 0% (tt sample 1) | 0.1284% (tt sample 8) |  | 0.8716% | met |
| Undershoot under mismatch, low range | ≤ 1% | 0% (tt sample 1) | 0.3246% (tt sample 1) |  | 0.6754% | met |
| Tail 250 ns after the peak, high range | ≤ 1% | 0.409% (ff_hot) | 0.0774% (ff_cold) |  | 0.9226% | met |
| Tail 250 ns after the peak, low range | ≤ 1% | 0.312% (ff_hot) | 0.3039% (ff_cold) |  | 0.6962% | met |
| Tail under mismatch, high range | ≤ 1% | 0.448% (tt sample 3) | 0.1284% (tt sample 8) |  | 0.8716% | met |
| Tail under mismatch, low range | ≤ 1% | 0.36% (tt sample 10) | 0.3246% (tt sample 1) |  | 0.6754% | met |
| Differential offset | ≥ -60 and ≤ 60 mV | 0.0504 mV (ss_cold) | 0.05201 mV (ss_cold) |  | 59.95 mV | met |
| Differential offset, 3 sigma of 20 samples | ≥ -60 and ≤ 60 mV | -22.0 mV (tt, 3 sigma of 20 samples) | -29.44 mV (tt, 3 sigma of 20 samples) |  | 30.56 mV | met |
| Power at typical | ≤ 6.5 mW | 5.97 mW (tt) | 6.085 mW (tt) |  | 0.4152 mW | met |
| Power at typical, every mismatch sample | ≤ 6.5 mW | 6.17 mW (tt sample 10) | 6.165 mW (tt sample 1) |  | 0.3346 mW | met |
| ENC at 10 pF, low range | ≤ 800 e | 453 e (ss_hot) | 460.3 e (ss_hot) |  | 339.7 e | met |
| ENC at 10 pF, low range (stretch) | ≤ 500 e | 453 e (ss_hot) | 460.3 e (ss_hot) |  | 39.7 e | met, stretch |
| ENC at 10 pF, high range (stretch) | ≤ 500 e | 1040 e (ss_hot) | 1029 e (ss_hot) |  | -529.3 e | missed, stretch |
| Supply noise as input charge, low range | ≤ 150 e | 120 e (ff_hot) | 36.47 e (ff_hot) |  | 113.5 e | met |
| Supply noise as input charge, high range | ≤ 150 e | 123 e (ff_hot) | 63.9 e (ff_hot) |  | 86.1 e | met |
| Phase margin, CSA (both ranges, 5 and 10 pF) | ≥ 55 deg | 65.8 deg (ss_hot) | 62.46 deg (ss_hot) |  | 7.457 deg | met |
| Phase margin, replica | ≥ 55 deg | 75.3 deg (ff_hot) | 72.15 deg (ff_hot) |  | 17.15 deg | met |
| Phase margin, shaper1 (both instances) | ≥ 55 deg | 87.7 deg (ff_cold) | 84.88 deg (ff_cold) |  | 29.88 deg | met |
| Phase margin, shaper2 (differential) | ≥ 55 deg | 88.5 deg (ss_cold) | 87.95 deg (ss_cold) |  | 32.95 deg | met |
| Phase margin, CMFB | ≥ 55 deg | 68.7 deg (ff_cold) | 66.19 deg (ff_cold) |  | 11.19 deg | met |
| Reference start-up | ≥ 95 and ≤ 105% | 100.0% (ff_cold) | 100% (ss_cold) |  | 5% | met |
| Ready time after power-up | ≤ 1000 us | 300 us (ss_cold) | 400 us (ss_hot) |  | 600 us | met |
| Model peak against the extracted channel, high range | ≤ 3% |  |  | 1.821% (ss_cold) | 1.179% | met |
| Model peak against the extracted channel, low range | ≤ 3% |  |  | 2.145% (ss_cold) | 0.855% | met |
| Model testbench failures | ≤ 0 |  |  | 0 (tt) | 0 | met |
| Model gain, high range | ≥ 4.25 and ≤ 5.75 mV/fC |  |  | 5.331 mV/fC (ff_cold) | 0.4193 mV/fC | met |
| Model gain, low range | ≥ 17 and ≤ 23 mV/fC |  |  | 21.54 mV/fC (ff_cold) | 1.46 mV/fC | met |
| INL, 10 to 165 fC, high range, at tt (stretch) | ≤ 1% | 0.0496% (tt) | 0.1033% (tt) |  | 0.8967% | met, stretch |
| INL, 10 to 165 fC, high range, every corner (printed) | ≤ 1% | 0.181% (ff_hot) | 0.3098% (ff_hot) |  | 0.6902% | met, stretch |
| Range change to low settles in 2 us | ≤ 1% | 0.0207% (tt) | 0.01136% (ff_cold) |  | 0.9886% | met |
| Range change to high settles in 2 us | ≤ 1% | 0.0351% (ss_hot) | 0.03042% (ss_hot) |  | 0.9696% | met |
| Hits per pulse, 1.5 times the threshold to 4 times full scale, fewest | ≥ 1 | 1 (tt) | 1 hits (tt) |  | 0 hits | met |
| Hits per pulse, 1.5 times the threshold to 4 times full scale, most | ≤ 1 | 1 (tt) | 1 hits (tt) |  | 0 hits | met |
| Hits of pulses at half the threshold | ≤ 0 | 0 (tt) | 0 hits (tt) |  | 0 hits | met |
| Delay from the threshold crossing to hit, full scale, 20 mV | ≤ 10 ns | 9.84 ns (ss_cold) | 13.99 ns (ss_cold) |  | -3.99 ns | pending |
| Kick-back on outp or outn when hit switches | ≤ 1 mV | 0.173 mV (ss_hot) | 0.1617 mV (tt) |  | 0.8383 mV | met |
| Discriminator DNL, 20 samples | ≤ 0.5 LSB | 0.394 LSB (tt sample 3) | 0.3404 LSB (tt sample 9) |  | 0.1596 LSB | met |
| Discriminator INL, 20 samples | ≤ 0.5 LSB | 0.326 LSB (tt sample 11) | 0.2959 LSB (tt sample 17) |  | 0.2041 LSB | met |
| Discriminator monotonic, 20 samples | ≥ 1 | 1 (tt sample 1) | 1 (tt sample 1) |  | 0 | met |
| Untrimmed trip point at code 40, 3 sigma of 20 samples | ≥ -15 and ≤ 15 mV | -14.3 mV (tt, 3 sigma of 20 samples) | -13.03 mV (tt, 3 sigma of 20 samples) |  | 1.967 mV | met |
| 20 mV threshold over -20 to 70 C after a 27 C calibration | ≤ 1.5 mV | 0.373 mV (ff_hot) | 0.3997 mV (ff_hot) |  | 1.1 mV | met |
| Hysteresis, narrowest of codes 50, 128, 250 | ≥ 2 mV | 2.39 mV (ss_hot) | 2.71 mV (ss_hot) |  | 0.71 mV | met |
| Hysteresis, widest of codes 50, 128, 250 | ≤ 6 mV | 3.32 mV (ff_cold) | 3.723 mV (ss_hot) |  | 2.277 mV | met |
| Discriminator delay on its own, full-scale shaped pulse | ≤ 10 ns | 9.24 ns (ss_cold) | 13.01 ns (ss_cold) |  | -3.009 ns | pending |
| Discriminator load on outp | ≤ 100 fF | 54.1 fF (ff_hot) | 70.43 fF (ff_hot) |  | 29.57 fF | met |
| Discriminator load on outn | ≤ 100 fF | 54.0 fF (ss_cold) | 69.74 fF (ss_cold) |  | 30.26 fF | met |
| Discriminator power with the bandgap, at typical | ≤ 0.12 mW | 0.117 mW (tt) | 0.1172 mW (tt) |  | 0.00281 mW | met |
| Phase margin, DAC reference amplifier | ≥ 45 deg | 92.62 deg (ff_hot) | from the netlist |  | 47.62 deg | met |
| Bandgap voltage | ≥ 1.15 and ≤ 1.27 V | 1.232 V (tt) | from the netlist |  | 0.0381 V | met |
| Bandgap drift over -20 to 70 C | ≤ 0.5% | 0.1431% (ff_cold) | from the netlist |  | 0.3569% | met |
| Bandgap after a 1 ms supply ramp | ≥ 99 and ≤ 101% | 100% (tt) | from the netlist |  | 1% | met |
| Bandgap after a 10 us supply ramp | ≥ 99 and ≤ 101% | 100% (tt) | from the netlist |  | 1% | met |
| Bandgap start time after the supply reaches 1.7 V | ≤ 100 us | 8.925 us (ss_cold) | from the netlist |  | 91.08 us | met |
| Bandgap supply current at typical | ≤ 8 uA | 6.775 uA (tt) | from the netlist |  | 1.225 uA | met |
| Phase margin, bandgap amplifier | ≥ 45 deg | 65.89 deg (ss_hot) | from the netlist |  | 20.89 deg | met |

Rows taken at 5 pF and 10 pF (gain, ratio, undershoot, tail, range change) judge the worse of the two. The range-change rows are read 2 us after each change of the channel testbench's sequence, in which every change follows a full-scale pulse by 2.5 us and the change to the high range comes 5 us after the change to the low range. A change to the high range from a low range held since power-up leaves a larger residue (the datasheet, Known limits). The model's gain is at 5 pF, and its ENC at 10 pF from the block runs' .noise. The trim runs at 27 C and 1.8 V and picks code 2 at tt, code 0 at the slow corners and code 6 at the fast ones. The low-range peaking time at ss_hot has the least margin of the specification's rows (80.04 ns against 80.5 ns), because the trim has reached code 0 there and the peaking time rises from 27 to 70 C. The power rows include the bandgap and the discriminator and hold at typical alone, where every one of the 20 mismatch samples draws 6.17 mW or less. The fast corners draw up to 7.91 mW.

The supply rows put 1 mV rms of white noise from 10 kHz to 100 MHz on vdd and give the output noise it causes as an input charge at 10 pF. The ready time is read after the supply reaches 1.7 V, for a 10 us and a 1 ms ramp. The high-range stretch row stays unmet with three attempts recorded in `doc/design_notes.rst`: on the high range 165 fC reaches shaper1's output at the same swing as 40 fC does on the low range, so every later stage counts 4.1 times more in electrons.

The hits testbench calibrates each range at rest, as a production threshold scan would: it finds the highest code whose threshold lies below the baseline and sets the threshold 10 codes (20 mV) above it. It then sends pulses at twice, 1.5 times and half the threshold, at full scale and at four times full scale, with charges taken from the nominal gains. With the discriminator drawn, the delay misses its 10 ns limit (13.99 ns at ss_cold on the low range, whose pulse rises more slowly). The time walk from twice the threshold to full scale is 28.5 to 37.3 ns and the dead time after four times full scale, the width of its one hit, 0.26 to 0.65 us. The discriminator's own table, with its calibration, is in the datasheet.

## Layout

Every block is drawn by its own Magic script from the PDK's device generators, and `layout/draw.tcl` holds the few primitives that every script uses (vias, via stacks, wires, pins, device placement). Each drawn block has its own configuration of kind analog with DRC in the kit's KLayout deck and Magic's full rules, LVS against its netlist, extraction with capacitance only, and one row of its own on the block alone. The channel's configuration lists the five blocks with their layouts, so every testbench simulates the channel with every block extracted. The wire loads between blocks, which only the channel tile will draw, are estimates in `benches/wires.inc`, loaded by the testbenches and not by the channel netlist.

| Block | Script | Size (um) | Matching | Own row | Limit | Extracted, five corners |
|---|---|---|---|---|---|---|
| core | `layout/core.tcl` | 517.5 x 478.8 | input and replica devices in one common-centroid diffusion, Cf, Cpz and Cq units in a common-centroid MIM array with dummies, triode units on a plan symmetric about its centre, the input on its own shielded line | csa_gain_high, CSA charge gain on the high range | 95 to 105% of 1/Cf | 96.97 to 97.77% (CI on commit ceb40e3) |
| shaper1 | `layout/shaper1.tcl` | 263.3 x 115 | R1's base as five matched poly units between dummies, drawn as such in the netlist too, C1 banks as MIM units, one layout for both instances | shaper1_tau_trimmed, real pole at the code nearest 40.8 ns | 38.4 to 43.2 ns | 39.31 to 42.46 ns (CI on commit ceb40e3) |
| shaper2 | `layout/shaper2.tcl` | 280 x 305 | halves mirrored about the vertical axis, input pair, fold sources and sinks in common-centroid rows | shaper2_zeta, damping of the pole pair at the trimmed code | 0.72 to 0.87 | 0.728 to 0.792 (CI on commit ceb40e3) |
| reference | `layout/reference.tcl` | 478.5 x 132 | beta pair in common centroid, PMOS mirror in one interdigitated array with dummies, resistors with dummies, the bandgap's pnp devices in a 3 x 3 common-centroid array | reference_vbg, bandgap voltage of the reference alone | 1.15 to 1.27 V | 1.2328 to 1.2356 V (CI on commit ceb40e3) |
| disc | `layout/disc.tcl` | 545 x 400 | input and threshold pairs in one common-centroid row, tails in common centroid, DAC units in one array | disc_trip50, rising trip point at code 50 | 18 to 22 mV | 18.90 to 19.74 mV (CI on commit ceb40e3) |

Each of these configurations ended in SIGNOFF PASS in the CI run on commit ceb40e3. Magic extracts every transistor finger as a device of its own, which made a channel testbench run about nine times slower than the netlists, so `make pex` merges the parallel fingers of each transistor into one instance (with m, and mult for the kit's mismatch spread) before the channel's configuration simulates it. R1's base in shaper1 is drawn as five units, whose contact heads added 1.7% to R1, and the units are now shorter in the layout and in the netlist alike, which brought the low-range peaking time at ss_hot from 80.87 to 80.04 ns. The input of the core runs from its pin on the bottom edge up a metal4 line over a vss plane and between vss guards, and crosses no routing channel. Its coupling to the bias and range lines fell from about 42 fF to 0.2 fF, as `doc/design_notes.rst` gives. The drawn discriminator is too slow. Its own delay (13.01 ns at ss_cold) and the channel's hit delay (13.99 ns at ss_cold) miss their 10 ns limit once it is extracted, against 9.24 and 9.84 ns from its netlist, and stand in `signoff/pending` until its output stage is redrawn beside the mirror load.

![core layout](doc/core_layout.png)
![shaper1 layout](doc/shaper1_layout.png)
![shaper2 layout](doc/shaper2_layout.png)
![reference layout](doc/reference_layout.png)
![disc layout](doc/disc_layout.png)

Six planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were caught in the CI run on commit ceb40e3. A reference without its start-up kick device misses reference_startup (7.6e-5% of its kick-started current at ff_cold). A bandgap without its start-up device reaches 2.1 to 8.3% of its vbg after the fast ramp and misses bandgap_start_fast. A discriminator whose hysteresis current is no longer steered by hit reads -0.16 to 0.41 mV of hysteresis and misses disc_hyst_min. A pole-zero unit drawn as a dummy fails LVS of the core. One high-range Cf unit left out of both the schematic and the layout passes LVS, and is caught twice: by gain_high on the transistors (6.59 to 7.03 mV/fC over the corners) and by model_gain_high, the model's own gain row (6.56 to 6.98 mV/fC). The sense resistor of shaper2 with its terminals swapped fails LVS of shaper2.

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
| hit | output | CMOS, high while v(outp) - v(outn) is above the threshold, low again below the threshold minus the hysteresis; with the drawn discriminator at the slow cold corner, a slow crossing of the threshold (a drifting baseline) can make hit switch more than once |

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

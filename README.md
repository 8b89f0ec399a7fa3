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

Schematic figures from `signoff run signoff/pavcsa.toml` in `.ci/run` on a clean clone of commit 7ef5835 (every block simulated from its SPICE netlist, no layout). The whole CI run took 82 s on 8 cores, and one channel run takes about 14 s (`signoff sim signoff/pavcsa.toml channel --corner tt --samples 0`). The worst value over the five corners is given, and over 20 mismatch samples where the row has them. The margin is the distance to the limit, negative where the row is missed.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| Whole channel at typical, worst error | at most 15% | 11.6% | tt | 3.4% | met |
| Whole channel at every corner | at most 15% | 38.1% | ss_hot | -23.1% | missed, pending |
| Gain, high range | 4.25 to 5.75 mV/fC | 4.46 mV/fC | ss_cold | 0.21 mV/fC | met |
| Gain, low range | 17.0 to 23.0 mV/fC | 17.7 mV/fC | ss_cold | 0.73 mV/fC | met |
| Gain ratio | 3.88 to 4.12 | 3.883 | ff_hot | 0.003 | met |
| Gain ratio under mismatch | 3.88 to 4.12 | 3.924 | tt, sample 16 | 0.044 | met |
| Peaking time, high range | 59.5 to 80.5 ns | 93.6 ns | ss_hot | -13.1 ns | missed, pending |
| Peaking time, low range | 59.5 to 80.5 ns | 96.7 ns | ss_hot | -16.2 ns | missed, pending |
| Undershoot, high range | at most 1% | 2.23% | tt | -1.23% | missed, pending |
| Undershoot, low range | at most 1% | 2.19% | tt | -1.19% | missed, pending |
| Undershoot under mismatch, high and low range | at most 1% | 3.16% and 3.85% | tt, sample 12 | -2.85% | missed, pending |
| Tail 250 ns after the peak, high range | at most 1% | 1.31% | ss_hot | -0.31% | missed, pending |
| Tail 250 ns after the peak, low range | at most 1% | 1.26% | ss_hot | -0.26% | missed, pending |
| Tail under mismatch, high range | at most 1% | 0.990% | tt, sample 13 | 0.010% | met |
| Tail under mismatch, low range | at most 1% | 1.34% | tt, sample 12 | -0.34% | missed, pending |
| Differential offset | within 60 mV | 0.16 mV | ss_cold | 59.8 mV | met |
| Differential offset, 3 sigma of 20 samples | within 60 mV | 54.9 mV | tt | 5.1 mV | met |
| Power at typical | at most 6.5 mW | 5.56 mW | tt | 0.94 mW | met |
| ENC at 10 pF, low range | at most 800 e | 6560 e | ss_hot | -5760 e | missed, pending |
| ENC at 10 pF, low and high range (stretch) | at most 500 e | 6560 e and 6989 e | ss_hot | | missed, stretch |
| Phase margin, CSA (both ranges, 5 and 10 pF) | at least 55 deg | 81.0 deg | ss_cold | 26.0 deg | met |
| Phase margin, replica | at least 55 deg | 86.1 deg | tt | 31.1 deg | met |
| Phase margin, shaper1 (both instances) | at least 55 deg | 82.0 deg | ff_cold | 27.0 deg | met |
| Phase margin, shaper2 (differential) | at least 55 deg | 113.9 deg | ss_hot | 58.9 deg | met |
| Phase margin, CMFB | at least 55 deg | 81.7 deg | ff_hot | 26.7 deg | met |
| Reference start-up | 95 to 105% | 100.0% | every corner | 5.0% | met |
| INL, 10 to 165 fC, high range (stretch) | at most 1% | 0.14% | tt | 0.86% | met, stretch |
| Range change settles in 2 us, both directions | at most 1% of full scale | 0.048% | ss_hot | 0.95% | met |
| Model rows | | | | | not built, pending |

The gain, ratio, undershoot and tail rows are taken at 5 pF and 10 pF, and the worse of the two is judged. At typical the trim picks code 0 because the chain peaks at 91 ns at code 3, so the trim range is used up. Two met rows have almost no margin: the gain ratio at ff_hot and the high-range tail under mismatch. The noise is almost all bias and reference noise multiplied by the core's current mirrors (the noise bench lists the five largest contributors in its log).

## Using it

You need the tools that CI uses: ngspice 45, Python 3, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, and `signoff/pending` lists every row and part that is not met yet, with its reason.

| Command | What it does |
|---|---|
| `make` | runs the whole channel at the typical corner and prints its figures |
| `make test` | runs the tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make check` | runs the tests of the measurement scripts alone |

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
| benches/ | ngspice testbenches (channel, noise, loops, linearity, startup), the shared stimulus and the measurement scripts that they source (trim, peak, pulse, operating point, Tian probe, linearity fit, noise ranking) |
| tests/ | tests of the measurement scripts, with their input decks in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |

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

Schematic figures from `signoff run signoff/pavcsa.toml` in the CI run on a clean clone of commit 50dcc1a (every block simulated from its SPICE netlist, no layout). The worst value over the five corners is given, and over 20 mismatch samples where the row has them.

| Row | Limit | Worst | Status |
|---|---|---|---|
| Whole channel at typical, worst error | at most 15% | 10.7% | met |
| Whole channel at every corner | at most 15% | 39.3% (ss_hot) | missed, pending |
| Gain, high range | 4.25 to 5.75 mV/fC | 4.46 (ss_cold) | met |
| Gain, low range | 17.0 to 23.0 mV/fC | 17.7 (ss_cold) | met |
| Gain ratio | 3.88 to 4.12 | 3.89 (ff_hot) | met |
| Gain ratio under mismatch | 3.88 to 4.12 | 3.92 | met |
| Peaking time, high and low range | 59.5 to 80.5 ns | 93.3 and 97.5 ns (ss_hot) | missed, pending |
| Undershoot, both ranges | at most 1% | 2.2% (tt), 3.9% under mismatch | missed, pending |
| Tail 250 ns after the peak | at most 1% | 1.36% (ss_hot), 1.34% under mismatch | missed, pending |
| Differential offset, 3 sigma of 20 samples | within 60 mV | 54.9 mV | met |
| Power at typical | at most 6.5 mW | 5.56 mW | met |
| Reference start-up | 95 to 105% | 100.0% | met |
| Range change settles in 2 us, both directions | at most 1% of full scale | 0.046% | met |
| ENC, phase margins, model | | no testbench yet | pending |

The ratio and tail rows are taken at 5 pF and 10 pF, and the worse of the two is judged. At typical the trim picks code 0 because the chain peaks at 91 ns at code 3, so the trim range is used up.

## Using it

You need the tools that CI uses: ngspice 45, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF FAIL or SIGNOFF OPEN, and `signoff/pending` lists every row and part that is not met yet, with its reason.

| Command | What it does |
|---|---|
| `make` | runs the whole channel at the typical corner and prints its figures |
| `make test` | runs `signoff run` on every configuration in `signoff/` |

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
| spice/ | one SPICE file for each block (core, shaper1, shaper2, reference) and the channel (pavcsa.spice) |
| benches/ | ngspice testbenches (channel, startup) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |

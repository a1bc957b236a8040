# Untrimmed spread, source by source

Mismatch leaves each die with an error in VREF that is nearly constant over temperature. The 27 C trim takes it out with the PTAT term, so each 1% it removes leaves about 33 ppm/C of slope (1% over 300 K). The spread before trim therefore sets each die's drift after its own trim, on top of the nominal drift.

## Sensitivities and shares

We move one source at a time at the nominal code, 27 C and 1.8 V: a 1 mV gate offset on one 48-unit mirror group, 1% more on one resistor string, 1 mV of op-amp offset. The sigmas are the kit's constants for our units, typed into the bench: pfet_01v8_lvt 10.9 mV*um, so 5.45 mV a W=0.5 L=8 unit and 0.79 mV a group of 48; res_high_po 0.41% a unit, over the square root of a string's units. Figures are from `signoff sim signoff/loubri.toml budget --corner tt` (the budget bench, schematic core with the probes added; its DC point equals the extracted core's, VREF 0.74967 V in both).

| source | ratio it moves | VREF per step | sigma | share of VREF, 1 sigma |
|---|---|---|---|---|
| op-amp offset | B against A | -13.9 mV per mV | 0.17 mV in the loop (trim bench, 20 samples, second op-amp; 0.80 mV with the first) | 2.3 mV (11.1 mV with the first) |
| MB gate | MB/MA | +2.30 mV per mV | 0.79 mV | 1.81 mV |
| RSB, 10 units | MB/MA | +9.76 mV per % | 0.13% | 1.26 mV |
| MO gate | MO/MA | -1.38 mV per mV | 0.79 mV | 1.08 mV |
| MA gate | MB/MA, MO/MA | -1.11 mV per mV | 0.79 mV | 0.87 mV |
| RSO, 10 units | MO/MA | -5.79 mV per % | 0.13% | 0.75 mV |
| Rout, 21 units | Rout/R0 | +7.47 mV per % | 0.089% | 0.67 mV |
| RSA, 10 units | MB/MA, MO/MA | -4.70 mV per % | 0.13% | 0.61 mV |
| R0B, 30 units | R0B/R0A | -7.97 mV per % | 0.075% | 0.60 mV |
| RP, 6.25 units | RP/R0 | -3.51 mV per % | 0.16% | 0.57 mV |
| R0A, 30 units | R0B/R0A | +3.77 mV per % | 0.075% | 0.28 mV |
| RDB, RDA, 4 units | Rd | +0.17, -0.09 mV per % | 0.21% | 0.03, 0.02 mV |

- Everything but the offset adds up to 2.99 mV, 0.40% (root sum of squares). The bipolars' mismatch is not in this table. The budget bench ran with the first op-amp; the sensitivities depend on the core alone.
- By ratio: MB/MA 2.3 mV, MO/MA 1.5 mV, R0B/R0A 0.66 mV, offset 13.9 mV per mV of sigma.
- The degeneration that cut the mirror's gate share about three times (finding R14 of the review) brings its own resistor share: RSB, RSO and RSA together give 1.5 mV, as much as the gates of MA and MO.

## Against the measured spread

From the trim bench's 20 samples at tt (extracted core), with the first op-amp (offset sigma 1.18 mV on its replica load, in the CI run of the drawn core) and with the second (pair of 2400 um2 and loads of 1568 um2 a side, 173 uV on its replica load; `signoff sim -j 6 signoff/loubri.toml trim --corner tt --samples 20`):

| figure | first op-amp | second op-amp |
|---|---|---|
| untrimmed VREF at code 31, mean | 0.7583 V (+1.11%) | 0.7480 V (-0.26%) |
| untrimmed VREF, sigma | 11.2 mV (1.49%) | 3.42 mV (0.46%) |
| V(B) - V(A) at code 31, mean and sigma | +0.68 mV, 0.80 mV | -0.08 mV, 0.17 mV |
| the table's prediction from that offset and the rest | 11.6 mV | 3.77 mV |
| drift after each sample's own trim | 2.0 to 85.3 ppm/C, 12 of 20 above 30 | 1.1 to 25.2 ppm/C, all within 30 |

- With the first op-amp the offset in the loop had a mean of 0.68 mV over the 20 samples (nominal die 21 uV), so the spread was not centred on 0.75 V. With the second, mean and sigma are both small against the rest of the budget.
- Drift after each sample's own trim grows by about 25 to 30 ppm/C for each 1% of untrimmed error away from the best point, near +0.4% (first op-amp's samples).

## What a die needs

- Every sample at 30 ppm/C after its own trim needs its error within about 1% of the best point; over 20 samples the largest error is near 2 sigma, so the untrimmed sigma must be about 0.45% or less. The second op-amp gives 0.46%, and the worst of the 20 samples is at 25.2 ppm/C.
- The mirror and resistors alone give 0.40%; they are now the larger part. Twice the gate area of MA, MB and MO, and four times the units in RSA, RSB and RSO (two strings of twice the length in parallel, the same drop), would take that part to about 0.28% if more margin is wanted.
- The trim range rows take the measured mean and 3 sigma with 1% beyond: +2.2% at code 0 and -2.7% at code 63. The DAC gives +4.2% and -3.8% at tt.

# Drift after trim, source by source

The trim bench drifts each sample at the model's code, the code the trim procedure sets from one 27 C measurement at code 31. Over its 20 samples at tt (extracted core, `signoff sim -j 2 signoff/loubri.toml trim --corner tt --samples 20`) the drifts are 0.7 to 24.5 ppm/C, mean 12.4, sigma 7.6, so mean plus 3 sigma is 35.1 ppm/C against the 30 of the drift_mismatch_3sigma row. Every sample is within 30 (sample 14 worst, 24.5). The untrimmed sigma is 3.42 mV (0.46%). The model's code misses the sweep's by one code in 1 of 20.

Those figures are from the op-amp before its start-up change. On the present op-amp (tail of 12 units, Cc 11.6 pF, Cout 14 pF), the CI run named in the README gives 1.4 to 35.9 ppm/C over 20 samples, mean plus 3 sigma 44.7, two samples over 30. The samples are a new draw (any added instance moves every later draw), and the budget bench on this op-amp (`signoff sim signoff/loubri.toml drift_budget --corner tt --samples 0`) gives the same picture as the table below: a slope sigma of 18.4 ppm/C, the pair halves at 4.8 and the load sides at 2.9 ppm/C each, mean plus 3 sigma 49.0 predicted.

A sample's drift follows its untrimmed error only loosely. Over these 20 samples the end-to-end slope is -17.5 ppm/C a 1% of untrimmed error, with 10.8 ppm/C of sigma left over that the untrimmed error does not explain. The budget below finds that part.

## Method

- The bench is benches/drift_budget.py, run as `signoff sim signoff/loubri.toml drift_budget --corner tt --samples 0`. It takes the schematic core and op-amp, with a source behind each mismatch. 34 decks of 70 DC points each, two ngspice runs at a time, about 7 minutes. No row reads it, so CI leaves it out, like the budget bench.
- We move one source at a time by one sigma, at 1.8 V. The die is trimmed again at 27 C between codes 29 and 30, treating the code as linear, so that every case lands on 0.75 V exactly. Then it is swept from -40 to 125 C in 5 C steps, 27 C included.
- For each source we print the change of the trimmed VREF(T) against the nominal die's. The slope left is that change's end-to-end slope (signed, so sources add as a root sum of squares). The box is its spread.
- For the population, we build 20000 dies by superposition (fixed seed): the nominal curve plus each source's change times a normal number of sigmas. We take the box drift of each die, trimmed continuously or at its nearest code.
- Sigmas are the kit's constants, typed in:
  - pfet_01v8_lvt: 10.89 mV*um over the square root of a group's gate area.
  - nfet_01v8_lvt: 5.456 mV*um.
  - res_high_po: 0.41% a unit, over the square root of a string's effective units.
  - pnp_05v5_W3p40L3p40: is 0.216% and bf 2.49% a unit, over the square root of a group's units. The kit ties xti to is (xti = 5*(1 + mm_is)), and ise and vaf to bf. The bench copies the kit's pnp cell with these two draws as parameters.
- MOS gates are moved by a source in the group's gate. The op-amp's pair halves and load sides are moved the same way, so the offset keeps its own temperature law. A resistor string is moved by a controlled source in series that adds d times the string's own drop, so the string keeps its TC.
- A constant offset of 173 uV at the op-amp's input (the opamp bench's sigma) is printed for comparison and left out of the totals.
- Every deck has `.option rshunt=1e12`. Without it, one point in about 1600 hit a singular matrix in gmin stepping. The shunt moves VREF by 10 ppm at most, the same in every deck.

## Table

Figures from `signoff sim signoff/loubri.toml drift_budget --corner tt --samples 0`, schematic core and op-amp:

| source | sigma | VREF untrimmed, 1 sigma | trim, steps | slope left, 1 sigma | box of the change |
|---|---|---|---|---|---|
| Q2 is (and xti) | 0.216 % | -0.061% | -0.49 | -11.50 ppm/C | 11.50 ppm/C |
| constant offset, comparison | 0.173 mV | -0.319% | -2.58 | +7.48 ppm/C | 7.48 ppm/C |
| MB gate | 0.786 mV | +0.241% | +1.95 | -6.82 ppm/C | 6.82 ppm/C |
| op-amp pair, INP half | 0.111 mV | -0.205% | -1.66 | +4.81 ppm/C | 4.81 ppm/C |
| op-amp pair, INN half | 0.111 mV | +0.205% | +1.65 | -4.81 ppm/C | 4.81 ppm/C |
| RSB | 0.13 % | +0.170% | +1.37 | -4.62 ppm/C | 4.62 ppm/C |
| R0B | 0.0749 % | -0.080% | -0.65 | +3.96 ppm/C | 3.96 ppm/C |
| MO gate | 0.786 mV | -0.144% | -1.16 | +3.49 ppm/C | 3.49 ppm/C |
| MA gate | 0.786 mV | -0.117% | -0.94 | +3.47 ppm/C | 3.47 ppm/C |
| op-amp load, output side | 0.275 mV | -0.132% | -1.07 | +3.28 ppm/C | 3.28 ppm/C |
| op-amp load, diode side | 0.275 mV | +0.129% | +1.05 | -3.19 ppm/C | 3.19 ppm/C |
| Q1 is (and xti) | 0.108 % | +0.013% | +0.11 | +2.44 ppm/C | 2.44 ppm/C |
| RSO | 0.13 % | -0.101% | -0.82 | +2.35 ppm/C | 2.35 ppm/C |
| RSA | 0.13 % | -0.082% | -0.66 | +2.35 ppm/C | 2.35 ppm/C |
| Q2 bf | 2.49 % | +0.048% | +0.38 | -2.27 ppm/C | 2.27 ppm/C |
| R0A | 0.0749 % | +0.039% | +0.31 | -1.95 ppm/C | 1.95 ppm/C |
| Rout | 0.0895 % | +0.089% | +0.72 | -1.66 ppm/C | 1.66 ppm/C |
| RDB | 0.205 % | +0.004% | +0.03 | -1.62 ppm/C | 1.62 ppm/C |
| QB is (and xti) | 0.0441 % | +0.006% | +0.05 | +1.19 ppm/C | 1.19 ppm/C |
| RDA | 0.205 % | -0.002% | -0.02 | +0.90 ppm/C | 0.90 ppm/C |
| RP | 0.161 % | -0.076% | -0.61 | -0.80 ppm/C | 0.80 ppm/C |
| DAC bit 5 | 1.11 mV | -0.022% | -0.18 | +0.59 ppm/C | 0.59 ppm/C |
| Q1 bf | 1.25 % | -0.010% | -0.08 | +0.51 ppm/C | 0.51 ppm/C |
| DAC fixed units | 0.728 mV | +0.024% | +0.19 | -0.36 ppm/C | 0.36 ppm/C |
| QB bf | 0.509 % | -0.006% | -0.05 | +0.27 ppm/C | 0.27 ppm/C |
| DAC bits 0 to 4, MBIAS, RSD, RS | 1.57 to 3.14 mV; 0.18, 0.06% | 0.019% or less | 0.15 or less | 0.16 ppm/C or less | 0.16 ppm/C or less |

By family, as a root sum of squares of the slope left (and of the untrimmed VREF):

| family | slope left, 1 sigma | untrimmed, 1 sigma | share of the variance |
|---|---|---|---|
| bipolars (Q2 is alone 11.5) | 12.0 ppm/C | 0.08% | 42% |
| mirror gates MA, MB, MO | 8.4 ppm/C | 0.30% | 21% |
| op-amp pair and loads | 8.2 ppm/C | 0.34% | 20% |
| resistor strings | 7.7 ppm/C | 0.26% | 17% |
| DAC and MBIAS gates | 0.7 ppm/C | 0.04% | 0.2% |
| all | 18.5 ppm/C | 0.53% | |

- The nominal die trimmed between codes 29 and 30 drifts 2.6 ppm/C.
- The population by superposition has a median of 12.6 ppm/C and mean plus 3 sigma 48.3 ppm/C, with 11% of dies above 30. At the nearest code these are 12.6, 48.3 and 11.0%.
- Measured, 20 samples on the extracted core: median 11.3, mean plus 3 sigma 35.1, none above 30. The 100 samples of finding R21 of the review gave 11.5, 42.5 and 5 of 100.
- The budget reads high, as its untrimmed sigma does: 0.53% against 0.46% measured. We have not found which source it overstates.

## What the budget says

- Q2 leads. It is one unit, and the kit moves its xti with its is, so its VBE error is not PTAT. It enters the loop's PTAT voltage with the offset's gain, and a PTAT trim cannot take it out: -11.5 ppm/C a sigma for only 0.06% of untrimmed error. Q1 and QB, with 4 and 24 units, give 2.4 and 1.2.
- RP's error is PTAT and the trim takes it out: 0.08% untrimmed leaves 0.8 ppm/C. A constant error leaves about 19 to 30 ppm/C for each 1% it had: the offset, a mirror ratio or Rout. An error on R0, a VBE weight, leaves about 50.
- The B side counts twice: MB, RSB and R0B leave 6.8, 4.6 and 4.0 ppm/C against 3.5, 2.4 and 2.0 for MA, RSA and R0A.
- The op-amp's pair and loads leave 8.2 ppm/C a sigma, and the core cannot change them. For drifts spread like the absolute value of a normal slope, mean plus 3 sigma is 2.6 times that slope's sigma. The op-amp alone then gives about 21 ppm/C, before the core adds anything.
- The DAC's units hardly count: their error moves Q1's current, which the trim sets anyway.
- We tried Q2 at four units, with QB at 96 and Q1 at 20 (design failures, drift after trim). That halves Q2's sigma, and so its share. But the lower current density moved the nominal slope to -16 ppm/C. With the slope re-centred, the 20 samples did not improve.
- We tried RSA, RSB and RSO at four times the units, two strings of 20 in parallel a group (design failures, drift after trim, attempt 3). The budget on that core, `signoff sim signoff/loubri.toml drift_budget --corner tt --samples 0` on the schematic core, halved their shares to 1.18, 2.32 and 1.16 ppm/C. The slope sigma fell from 18.4 to 17.8 ppm/C and the predicted mean plus 3 sigma from 49.0 to 47.3. The 20 samples gave 45.1 against 44.57, so we did not keep it.
- Each netlist change redraws every sample, so a 20-sample figure can move by several ppm/C between designs from the draw alone. A budget over many dies is the better measure of an attempt.

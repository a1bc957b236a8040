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

# Untrimmed spread, source by source

Mismatch leaves each die with an error in VREF that is nearly constant over temperature. The 27 C trim takes it out with the PTAT term, so each 1% it removes leaves about 33 ppm/C of slope (1% over 300 K). The spread before trim therefore sets each die's drift after its own trim, on top of the nominal drift.

## Sensitivities and shares

We move one source at a time at the nominal code, 27 C and 1.8 V: a 1 mV gate offset on one 48-unit mirror group, 1% more on one resistor string, 1 mV of op-amp offset. The sigmas are the kit's constants for our units, typed into the bench: pfet_01v8_lvt 10.9 mV*um, so 5.45 mV a W=0.5 L=8 unit and 0.79 mV a group of 48; res_high_po 0.41% a unit, over the square root of a string's units. Figures are from `signoff sim signoff/loubri.toml budget --corner tt` (the budget bench, schematic core with the probes added; its DC point equals the extracted core's, VREF 0.74967 V in both).

| source | ratio it moves | VREF per step | sigma | share of VREF, 1 sigma |
|---|---|---|---|---|
| op-amp offset | B against A | -13.9 mV per mV | 1.18 mV (opamp bench, 20 samples, first op-amp) | 16.4 mV |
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

- Everything but the offset adds up to 2.99 mV, 0.40% (root sum of squares). The bipolars' mismatch is not in this table.
- By ratio: MB/MA 2.3 mV, MO/MA 1.5 mV, R0B/R0A 0.66 mV, offset 13.9 mV per mV of sigma.
- The degeneration that cut the mirror's gate share about three times (finding R14 of the review) brings its own resistor share: RSB, RSO and RSA together give 1.5 mV, as much as the gates of MA and MO.

## Against the measured spread

From the trim bench's 20 samples at tt in a whole sign-off run of this circuit with the first op-amp (the clean run that the planted faults are judged against, extracted core):

| figure | mean | sigma |
|---|---|---|
| untrimmed VREF at code 31 | 0.7583 V (+1.11%) | 11.2 mV (1.49%) |
| V(B) - V(A) at code 31, the op-amp's offset in the loop | +0.68 mV | 0.80 mV |
| the table's prediction from that offset and the rest | | 11.6 mV |

- The offset in the loop has a mean of 0.68 mV over the 20 samples (nominal die 21 uV), so the spread is not centred on 0.75 V; the trim range must cover the mean and 3 sigma.
- Drift after each sample's own trim, against its untrimmed error: 2.0 to 5.9 ppm/C for errors of -0.3 to +1.0%; 15.6 to 30.3 ppm/C near -0.9%, +0.7% and +1.1%; 35.6 to 46.6 ppm/C from +1.6 to +2.5%; 59.3 ppm/C at -2.6%; 66.3 to 85.3 ppm/C from +2.7 to +3.5%. That is about 25 to 30 ppm/C for each 1% away from an error near +0.4%.

## What a die needs

- Every sample at 30 ppm/C after its own trim needs its error within about 1% of the best point. Over 20 samples the largest error is near 2 sigma, so the untrimmed sigma must be about 0.45% or less.
- The mirror and resistors alone give 0.40%. An offset of 0.25 mV sigma adds 3.5 mV and takes the total to 0.61%.
- So the row drift_mismatch needs an offset sigma in the loop near 0.15 mV with the mirror as it is, or a smaller mirror share as well: twice the gate area of MA, MB and MO, and four times the units in RSA, RSB and RSO (two strings of twice the length in parallel, the same drop), would take the non-offset part to about 0.28%.

# Corner crossings

The locked corners pair slow transistors with high R and C, the cold end and the low supply (ss_cold), and fast transistors with low R and C, the hot end and the high supply (ff_hot). We also ran every bench once at the crossings that the specification's ranges allow, outside CI and with no mismatch samples.

| corner | transistors | supply | temperature | R and C |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 125 C | low |
| ss_low_rc | ss | 1.62 V | -40 C | low |
| ff_high_rc | ff | 1.98 V | 125 C | high |

Rows with temperatures (PSRR, start-up, phase margin, false states) ran at -40, 27 and 125 C at each corner. The drift and op-amp benches sweep -40 to 125 C themselves. The supply current ran at the corner's own temperature. The trim bench trims at 1.8 V and 27 C at every corner, so at ss_cold_hv and ff_hot_lv it repeats ss_cold and ff_hot exactly.

## How it runs

- crossings/crossings.toml includes signoff/loubri.toml, so it has the same cells, benches and rows and, through it, the locked limits, and it adds the four corners. It sits outside signoff/ because a whole `signoff run` of it would run the three locked corners as well as these four, far beyond CI's 30 minutes.
- `make crossings` runs `signoff sim -j 2 crossings/crossings.toml opamp idd psrr startup loop falsestate drift trim --corner CORNER --samples 0 --out build/crossings/CORNER` for each corner and writes build/crossings/table.md from the four logs. `signoff sim` judges each row at the corner it is given, so the rows limited to tt (supply current, trim range and step) are judged here too. The rows with mismatch samples are left out. A run that stops shows in the table as stopped.
- It takes about 35 minutes with two simulations at a time.

## Results

Every figure is from one run of `make crossings` at commit e5ee1f2 on 2026-12-25 (34 minutes), with the extracted core (C only) and the op-amp, trim and start-up cells as schematics. Each entry gives the worst value over the temperatures of the row.

| row | limit | ss_cold_hv | ff_hot_lv | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| VREF after the 27 C trim | within 0.5% | -0.073% | -0.036% | +0.047% | -0.014% |
| drift, box | 30 ppm/C (stretch 15) | 3.76 | 4.38 | 2.33 | 4.24 |
| PSRR at DC | 45 dB | 62.1 (125 C) | 48.2 (125 C) | 45.5 (125 C) | 62.8 (125 C) |
| PSRR at 100 kHz | 35 dB | 48.0 (125 C) | 45.0 (125 C) | 44.7 (-40 C) | 47.8 (125 C) |
| supply current | 40 uA | 21.3 | 25.1 | 27.0 | 20.3 |
| start-up, 10 us ramp | 50 us | **53.5** (125 C) | 36.5 (125 C) | 38.1 (-40 C) | **53.2** (125 C) |
| phase margin, codes 0, 24, 31, 63 | 45 deg | 76.4 | 72.5 | 73.3 | 75.8 |
| op-amp offset at 27 C | 100 uV | 48.7 | 43.1 | 33.3 | 59.5 |
| op-amp offset change | 40 uV | 20.6 | **44.6** | 27.6 | **48.2** |
| op-amp DC gain | 80 dB | 93.9 | 90.3 | 91.5 | 94.8 |
| input pair VDS margin | 0 mV | 735 | 491 | 370 | 859 |
| tail VDS | 100 mV | 179 | 189 | 157 | 210 |
| escape from false states | 50 us | 47.4 (125 C) | 30.1 (125 C) | 31.7 (-40 C) | 47.2 (125 C) |
| trim, code 0 | beyond +4% | +4.42% | +4.24% | +4.32% | +4.34% |
| trim, code 63 | beyond -4% | **-3.55%** | **-3.72%** | **-3.64%** | **-3.62%** |
| trim step | 0.25% | 0.186% | 0.179% | 0.187% | 0.177% |

Bold figures miss their row. No block stopped working: every run stayed in the normal-state window and gave its figures. Two rows pass with little margin, PSRR at DC at ss_low_rc and 125 C (45.5 dB) and the false-state escape with high R and C (47.4 us).

For comparison we ran the same benches at the locked corners on the same cells (`signoff sim -j 2 signoff/loubri.toml startup --corner ss_cold,ff_hot,tt --samples 0`, and the same with `trim opamp`, extracted core).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start-up | 44.5 us | **54.8 us** | 35.2 us |
| trim, code 63 | **-3.64%** | **-3.55%** | **-3.72%** |
| op-amp offset change | 27.7 uV | 24.0 uV | **46.6 uV** |

## Misses and their causes

We changed no cell. The node voltages below come from copies of the bench decks of this run with more nodes saved, run by plain ngspice outside the project.

### Start-up with high R and C

- The detector trips between 10 and 12 us. The op-amp's bias-lost clamp then holds X at VDD, so the second stage's PMOS is off, until NB, behind its 1 Mohm and 3.2 pF filter, is near its final level. At ff_high_rc and 27 C the clamp lets go at 22 us, with NB at 0.50 V of 0.546 V.
- Meanwhile the second stage's sink grows with NB and pulls GATE down unopposed, from 1.05 V at 12 us to 0.66 V at 22 us. It keeps pulling while X slews down to its working level, and GATE reaches 0.28 V at 24 us (2 mV at ss and 1.62 V), against 0.99 V when settled. The supply current reaches 42 uA against 20.6 uA, and VREF overshoots to 1.21 V at 28 us.
- VREF then decays with the output filter, about 5 us with high R and C against 3 to 3.5 us with low R and C, and enters the 1% band at 52 to 53.5 us.
- The passives decide it. ff transistors with high R and C miss (53.2 us), ss transistors with low R and C pass (38.1 us). The supply matters little, since ss with high R and C at 27 C settles at 52.3 us at 1.98 V and at 53.5 us at 1.62 V.
- The locked corner ss_cold misses too on these cells (54.8 us), so the fix belongs in the op-amp and start-up cells: for example a sink that stays off while the clamp holds X, or a shorter wait for NB.

### Trim range at code 63

- On the trim bench at tt, E1 rises 6.25 mV from code 0 to code 31 and only 5.15 mV from code 31 to code 63. The DAC adds equal currents while Q1's VBE follows their logarithm. VREF follows E1 with the weight -Rout/Rd (-5.25), so it falls 32.7 mV over the lower half of the codes and 27.0 mV over the upper half.
- Code 63 therefore reaches -3.6% against +4.3% at code 0, at tt as at every crossing. The DAC units are in the drawn core, so we list it.

### Op-amp offset change at ff

- The offset rises steeply at the hot end, from 71 to 103 uV between 80 and 125 C at ff_high_rc, against 55 to 71 uV from -40 to 80 C.
- With the input common mode held at 0.62 V in place of the pnp, the change is still 24 uV, and 19 uV of it lies between 80 and 125 C. Without the clamp switch XCS the change is 46.2 uV instead of 48.2 uV.
- About half of the change thus follows the common mode as VBE falls, and the rest grows about 1.6 times every 15 C at the hot end, which points to leakage in the op-amp's ff devices other than XCS. The same row is open at ff_hot (46.6 uV).

# Loubri

Loubri is a trimmed 0.75 V voltage reference hard macro on SKY130, for an image-sensor chip where it sits beside the pixel-timing logic. It adds two pnp base-emitter voltages with weights of opposite sign, a1*VBE1 + a2*VBE2, together with the PTAT term of its own op-amp loop, so that the curvature of one VBE cancels that of the other. A 6-bit trim of Q1's current, set once at 27 C, restores both the value and the slope.

The technique follows "Physical design to verify theoretical 0.1 ppm/°C stability in a bandgap type circuit" (Polanco, Nagy, Alvarez), sections 1 and 5.

## Block diagram

    VDD ──┬──────────┬──────────┬──────────────┬──────────────┬────────────┐
         MA (48u)   MB (48u)   MO (48u)      DAC: 48 + TRIM   MBIAS (10u)   start-up
          │A         │B         │VREF          │E1             │IB          │ 4:1 PTAT detector,
      R0 ─┤      R0 ─┤      Rout ∥ Cout       Q1 (4)         op-amp bias    │ B sink, GATE pull-down
      Rd ─┼─ E1  Rd ─┼─ E1                                    (RC filter)   │
          Q2 (1)     RP                                                      │
                     QB (24)
    op-amp: + at B, - at A; its output GATE drives every PMOS above.
    TRIM[5:0] -> inverters -> switches put each DAC bit's gates on GATE or VDD.

VREF = Rout * IM, with IM = VT*ln(24)/RP + VBE2/R0 + (VBE2 - VBE1)/Rd. So a1 = -Rout/Rd, a2 = Rout*(1/R0 + 1/Rd) and the PTAT weight is Rout/RP. Every resistor is a count of one res_high_po unit (w = 1 um, l = 30 um, about 10.1 kohm), and every mirror and DAC ratio is a count of one pfet_01v8_lvt unit (W = 0.5 um, L = 8 um).

## Results

All figures are from the schematic with estimated wire loads (no core is drawn yet), from one `signoff run signoff/loubri.toml` of this tree on 2026-12-25 (the sign-off run), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C); rows with temperatures were run at -40, 27 and 125 C at each corner. The worst value over the corners is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| VREF after the 27 C trim, tt | within 0.5% | -0.036% | tt, code 31 | met |
| VREF after the 27 C trim, every corner | within 0.5% | +0.078% | ff_hot | met |
| drift, box, -40 to 125 C | 30 ppm/C (stretch 15) | 12.4 ppm/C | ss_cold (tt 5.7, ff_hot 3.7) | met, stretch met |
| VREF after trim, 20 mismatch samples | within 0.5% | 9 samples within 0.08%; 11 give no value | tt | open: op-amp offset leaves the window |
| PSRR at DC | 45 dB | 55.2 dB | ss_cold, 125 C | met |
| PSRR at 100 kHz | 35 dB | 31.7 dB | ff_hot, 125 C | open |
| supply current | 40 uA | 20.3 uA | tt | met |
| start-up, 10 us ramp | 50 us | 50.0 us | ss_cold, 27 C | met, no margin |
| phase margin, codes 0, 24, 31, 63 | 45 deg | 47.3 deg | ff_hot, -40 C | met |
| model against transistors | 0.1% | no model yet | | open |

Design figures of the same run, held by the project's own rows:

| figure | budget | worst | status |
|---|---|---|---|
| op-amp offset at 27 C, replica load | 100 uV | 59.6 uV (ff_hot) | met |
| op-amp offset change, -40 to 125 C | 40 uV | 46.6 uV (ff_hot) | open |
| op-amp DC gain | 80 dB | 91.3 dB (ss_cold) | met |
| input pair VDS above 4 VT + 50 mV | 0 mV | 380 mV (ss_cold) | met |
| tail VDS | 100 mV | 177 mV (ss_cold) | met |
| escape from false states | 50 us | 44.1 us (ss_cold, 27 C) | met |
| trim range, codes 0 and 63 | beyond +4% and -4% | +6.1% and -4.7% (tt) | met |
| trim step | 0.25% | 0.235% (tt) | met |
| mirror ratio change over temperature | reported | 0.07 to 0.25% | |
| op-amp offset sigma, 20 samples (opamp bench, `signoff sim --samples 20`) | 0.4 mV | 1.19 mV | over budget |

The drift and trim benches pick the code by successive approximation over the 64 codes and then both neighbours of the result, each a DC point solved from scratch and checked against the normal-state window; the design failures notes give the reason. Over the 9 mismatch samples that stay in the window, the untrimmed VREF spans 0.739 to 0.765 V and the drift after trim 1.7 to 61 ppm/C (reported, not a row of the specification).

![VREF against temperature after the 27 C trim, schematic, drift bench of the sign-off run](doc/vref_temperature.png)

![Start-up from a 10 us ramp, schematic, startup bench of the sign-off run](doc/startup.png)

The start-up overshoots to about 1.75 V before it settles, because the GATE pull-down stays on until the PTAT detector trips.

## Pinout

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| TRIM0 to TRIM5 | input | static trim code, TRIM5 the MSB, 1.8 V logic levels; nominal code 31 |
| VREF | output | 0.75 V after trim, 20 pF on chip; drives the follow-on buffer's input (0.5 pF) |

## Use

- `make typical` runs every bench at the typical corner and prints a table of its figures.
- `make test` runs the unit tests of the measurement code, then `signoff run signoff/loubri.toml`.

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice 45 and the SKY130 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending, which `.ci/run` prints; the open items are listed there with their reasons.

## Files

| path | content |
|---|---|
| cells/ | SPICE subcircuits: loubri_core, loubri_opamp, loubri_trim, loubri_startup and the top, loubri |
| benches/ | ngspice decks and the Python command benches (drift, trim, opamp) |
| loubri/ | measurement code: box drift, code pick, settling, loop margins, the normal-state window, ngspice output |
| tests/ | unit tests of the measurement code; own inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits it includes, and the pending list |
| doc/ | the design review table, the design failures, plots and their generator |

The plots are made by `make plots` (doc/plots.py) from the sign-off run's build folder.

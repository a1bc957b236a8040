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

RESULTS_TABLE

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

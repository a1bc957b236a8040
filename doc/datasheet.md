# Loubri datasheet

Loubri is a trimmed 0.75 V voltage reference hard macro on SKY130 for an image-sensor chip. It sits beside the pixel-timing logic and holds its value through that logic's supply noise and through temperature. VREF is a weighted sum of two pnp base-emitter voltages and the op-amp loop's PTAT term; one 6-bit code, set once at 27 C, trims both the value and the slope.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted core. SIGNOFF_RUN

## Block diagram

    VDD ─┬───────────┬───────────┬───────────┬──────────────────────┬─────────────┐
        RS (10)     RS (10)     RS (10)     RSD (4.67)             RS (48)       start-up
        MA (48u)    MB (48u)    MO (48u)    DAC: 56u fixed         MBIAS (10u)   4:1 PTAT detector,
         │A          │B          │VREF        + 0.75u to 24u        │IB           B sink,
     R0 ─┤       R0 ─┤       Rout ∥ Cout      steered by TRIM       op-amp bias   GATE pull-down
     Rd ─┼─ E1   Rd ─┼─ E1                    into E1 or ground     (RC filter)
         Q2 (1)      RP                       │E1
                     QB (24)                  Q1 (4)
    op-amp: + at B, - at A; its output GATE drives every PMOS above.

    VREF = a1*VBE1 + a2*VBE2 + a3*VT*ln(N)

## Pinout

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| TRIM0 to TRIM5 | input | static trim code, TRIM5 the MSB; CMOS levels of the VDD domain, each into one inverter; nominal code 31 |
| VREF | output | 0.75 V after trim, 20 pF on chip, source resistance about 212 kohm; for a high-impedance input only |

## Electrical characteristics

ELECTRICAL

## Trim procedure

1. Power the macro at 1.8 V and 27 C with code 31 on TRIM5 to TRIM0.
2. Measure VREF once.
3. Pick the code with the model: `fit.pick_code(measured, 0.75, fit.pick_params(measured))` in model/fit.py. It takes the measured VREF and the unit counts alone, and solves the code's shift of Q1's base-emitter voltage with the loop's own response.
4. Store the code in the chip's fuses or registers that drive the TRIM pins.

PICK

## Noise

NOISE

## Model

model/loubri.va is the Verilog-A model, compiled by `make model` with OpenVAF for ngspice. Its parameters come from the model bench: at each corner it simulates the loaded core at -40, 27 and 125 C and one resistor unit, fits eta and VG0 from VBE2 with Q2's own current (model/fit.py, scipy), solves a1, a2 and VBE1(Tr), writes the .model card into its run folder and runs the compiled model from -40 to 125 C.

MODEL

## Application notes

- VREF load. VREF is the output resistor (21 units, about 212 kohm) with 20 pF across it; a DC load of 1 Mohm lowers it by about 17%. Drive a high-impedance input only, such as the follow-on buffer's (0.5 pF in the benches).
- Cout. The 20 pF is on chip (cap_mim_m3_1, 100 um x 100 um); it sets the output pole near 37 kHz and the rejection at 100 kHz. Nothing is needed outside.
- Start-up. A PTAT detector in the macro pulls GATE down and sinks a bias unit from B until the loop's PTAT voltage is there; a supply ramp of 10 us settles as in the table. No enable or reset pin.
- TRIM pins. Static levels of the VDD domain; each pin drives one minimum inverter, so a pin must not float. The code acts as long as it is applied; the settling after a code change was not simulated.
- Logic. The macro has no logic (the static pins drive inverters), so no digital flow, logic bench or logic fault applies.

## Curves

CURVES

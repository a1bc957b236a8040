# Loubri datasheet

Loubri is a trimmed 0.75 V voltage reference hard macro on SKY130 for an image-sensor chip. It sits beside the pixel-timing logic and holds its value through that logic's supply noise and through temperature. VREF is a weighted sum of two pnp base-emitter voltages and the op-amp loop's PTAT term; one 6-bit code, set once at 27 C, trims both the value and the slope.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted core. Unless a line says otherwise, figures come from the CI run of this tree on a clean clone on 2026-12-25 (`bash .ci/run`, SIGNOFF PASS for both configurations; its tables are in doc/results.md): the core extracted from its drawn layout (capacitance), the op-amp, trim and start-up cells as schematics. Corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C); mismatch samples are 20 fixed seeds at tt (start-up also at ss_cold).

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

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| VREF after trim | 27 C, each corner's process and supply, the code of its own sweep | 749.63 | 750.40 (tt) | 750.40 | mV | drift bench (-0.050 to +0.054%) |
| VREF after trim, mismatch | 27 C, 1.8 V, 20 samples at tt | -0.057 | | +0.075 | % | trim bench |
| VREF before trim | code 31, 27 C, 1.8 V, mean and 3 sigma of 20 samples | 737.8 | 748.0 | 758.3 | mV | trim bench |
| drift, box, after the 27 C trim | -40 to 125 C | | 3.3 (tt) | 5.3 (ff_hot) | ppm/C | drift bench, 3.6 at ss_cold |
| drift of each sample after its own trim | tt, 20 samples | 1.7 | | 24.5 | ppm/C | trim bench |
| PSRR at DC | every corner, -40, 27, 125 C | 48.4 | | 64.7 | dB | psrr bench |
| PSRR at 100 kHz | every corner, -40, 27, 125 C | 44.9 | | 60.8 | dB | psrr bench |
| supply current | tt, settled | | 27.7 | | uA | idd bench |
| supply current | crossings of the ranges | 23.9 | | 33.2 | uA | idd bench, `make crossings` (doc/crossings.md) |
| start-up, VREF within 1% | 10 us ramp, no initial conditions, codes 0, 31, 63, every corner and temperature | 23.1 | 34.9 (tt, 27 C) | 47.0 | us | startup bench |
| start-up over samples | tt and ss_cold, -40 and 27 C, 20 samples | 27.6 | | 40.4 | us | startup bench |
| VREF peak during start-up | every corner and temperature | 0.776 | | 0.787 | V | startup bench |
| escape from a false state | resistor-only, GATE low, 1 ms ramp | 16.1 | | 44.0 | us | falsestate bench |
| loop phase margin | codes 0, 24, 31, 63, every corner and temperature | 60.3 | | 72.6 | deg | loop bench |
| trim range, code 0 | 27 C, 1.8 V, every corner | +4.06 | | +4.31 | % | trim bench |
| trim range, code 63 | 27 C, 1.8 V, every corner | -3.91 | | -3.66 | % | trim bench |
| trim step | all 64 codes, every corner | | | 0.186 | % | trim bench, monotonic |
| supply range | | 1.62 | 1.8 | 1.98 | V | corners |
| temperature range | | -40 | | 125 | C | benches |

## Trim procedure

1. Power the macro at 1.8 V and 27 C with code 31 on TRIM5 to TRIM0.
2. Measure VREF once, with an input resistance above 1.2 Gohm. VREF's source is Rout, about 212 kohm, so a meter of R ohms reads low by about 212 kohm/R: a 10 Mohm meter reads 2.08% low, about eleven codes, and 100 Mohm still 0.21%, one code. 1.2 Gohm keeps the error within a tenth of a step of 0.18%, near the largest (trim bench). An electrometer input, or the chip's own ADC behind a unity-gain buffer, serves.
3. Pick the code with the model: `fit.pick_code(measured, 0.75, fit.pick_params(measured))` in model/fit.py. It takes the measured VREF and the unit counts alone, and solves the code's shift of Q1's base-emitter voltage with the loop's own response.
4. Store the code in the chip's fuses or registers that drive the TRIM pins.

Over the trim bench's 20 samples at tt, the model's code from the one measurement lands on the sweep's code or one beside it (1 code at most), and VREF at the model's code is within -0.057% to +0.075% of 0.75 V (rows model_code_pick and model_code_vref of the CI run). At the nominal die the model picks code 30 at tt against the sweep's 29 (model bench); both are within 0.06% of 0.75 V.

## Noise

From the noise bench at 27 C (`.noise` from VDD to VREF at code 31; the kit's models that signoff loads give res_high_po its thermal noise, and the bench checks one unit against sqrt(4kTR): ratio 1.00 at every corner).

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| density at 1 kHz | 1.23 | 1.17 | 1.26 | uV/rtHz |
| integrated, 0.1 to 10 Hz | 70.9 | 65.1 | 75.2 | uV rms |
| integrated, 10 Hz to 100 kHz | 163 | 153 | 170 | uV rms |

- The noise is high for a reference: the op-amp's input noise reaches VREF times the offset gain of 13.9, like its offset. The specification sets no noise limit; a follow-on filter or a larger op-amp pair lowers it.

## Model

model/loubri.va is the Verilog-A model, compiled by `make model` with OpenVAF for ngspice. Its parameters come from the model bench: at each corner it simulates the loaded core at -40, 27 and 125 C and one resistor unit, fits eta and VG0 from VBE2 with Q2's own current (model/fit.py, scipy), solves a1, a2 and VBE1(Tr), writes the .model card into its run folder and runs the compiled model from -40 to 125 C.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model against transistors, -40 to 125 C | 0.0061% | 0.0063% | 0.0063% |
| model against transistors at code 0 / code 63, 27 C | -0.015 / +0.043% | -0.003 / +0.043% | -0.017 / +0.041% |
| eta | 5.599 | 5.590 | 5.607 |
| VG0 | 1.1100 V | 1.1108 V | 1.1092 V |
| m1 (Q1's current, I ~ T^m) | 0.016 | 0.014 | 0.017 |
| m2 (Q2's current) | 0.842 | 0.841 | 0.843 |
| N as the loop sees it | 24.87 | 24.92 | 24.83 |

- eta and VG0 sit near the kit model's XTI (5) and EG (1.125 V). We attribute the difference to Q2's alpha: the fit takes Q2's emitter current (the PTAT current), while VBE follows the collector current, short of it by the base current, which moves with temperature; no run separates the two. Their spread over the corners is 0.017 in eta and 1.6 mV in VG0.
- The code acts through -Rout/Rd and the share of DAC units in Q1's current, with the Rd currents' pull on Q1 (design failures, the model's trim range).

## Application notes

- VREF load. VREF is the output resistor (21 units, about 212 kohm) with 20 pF across it; a DC load of 1 Mohm lowers it by about 17%. Drive a high-impedance input only, such as the follow-on buffer's (0.5 pF in the benches).
- Cout. The 20 pF is on chip (cap_mim_m3_1, 100 um x 100 um); it sets the output pole near 37 kHz and the rejection at 100 kHz. Nothing is needed outside.
- Start-up. A PTAT detector in the macro pulls GATE down and sinks a bias unit from B until the loop's PTAT voltage is there; a supply ramp of 10 us settles as in the table. No enable or reset pin.
- TRIM pins. Static levels of the VDD domain; each pin drives one minimum inverter, so a pin must not float. The code acts as long as it is applied; the settling after a code change was not simulated.
- Logic. The macro has no logic (the static pins drive inverters), so no digital flow, logic bench or logic fault applies.

## Curves

Made by `make plots` (doc/plots.py) from the CI run's build folder.

![VREF against temperature after the 27 C trim, per corner, extracted core](vref_temperature.png)

![20 mismatch samples after their own trim, tt](samples.png)

![PSRR against frequency, per corner at -40 and 125 C](psrr.png)

![Start-up from a 10 us ramp](startup.png)

![The drawn core](layout.png)

# Loubri datasheet

Loubri is a trimmed 0.75 V voltage reference hard macro on SKY130 for an image-sensor chip. It sits beside the pixel-timing logic and holds its value through temperature. It rejects supply noise as the PSRR rows give, at DC and 100 kHz; large supply noise at tens of MHz, such as clocked logic's, shifts VREF's mean and reaches VREFBUF, so VDD must come through a filter or from a supply apart from the logic's. VREF is a weighted sum of two pnp base-emitter voltages and the op-amp loop's PTAT term; one 6-bit code, set once at 27 C, trims both the value and the slope.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted core. Unless a line says otherwise, figures come from the CI run of this tree on a clean clone on 2026-12-26 (`bash .ci/run`, SIGNOFF PASS for loubri_core and SIGNOFF OPEN for loubri, with three own rows of the buffer open in signoff/pending; its tables are in doc/results.md): the core extracted from its drawn layout (capacitance), the op-amp, trim, start-up, filter and buffer cells as schematics. Corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C); mismatch samples are 20 fixed seeds at tt (start-up also at ss_cold). VREFBUF carries 10 pF unless a line says otherwise.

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
    PD high -> GATE to VDD, IB to VSS, the clamp's pull-down opened, start-up string and trim inverters cut.

    VREF ──┬──────────── S1 ──┐                                MBUF (10u) on its own 48 units -> IBUF
           └── RF ──┬── CF    ├── buffer, unity gain ──┬── VREFBUF
                    ├─ S2 ────┼────────────────────────┘
                    └─ S3 ────┘
    S1, S2 closed until the timer ends (started by the detector's S), S3 after; PD high -> VREFBUF to VSS.

    VREF = a1*VBE1 + a2*VBE2 + a3*VT*ln(N)

## Pinout

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| TRIM0 to TRIM5 | input | static trim code, TRIM5 the MSB; CMOS levels of the VDD domain, each into one inverter; nominal code 31 |
| PD | input | power-down, high: everything off, VREF falls to 0 V; a static CMOS level of the VDD domain into the gates of two inverters and the power-down switches; must not float (tie it to VSS where unused) |
| VREF | output | 0.75 V, unbuffered: 12.9 pF on chip, source resistance about 212 kohm; for a high-impedance input and for test |
| VREFBUF | output | 0.75 V after trim, buffered and filtered, for an ADC's reference input (10 to 100 pF, 0 to 10 uA); the trim is measured here; pulled to VSS with PD high |

## Electrical characteristics

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| VREF after trim | 27 C, each corner's process and supply, the code of its own sweep at VREFBUF | 749.58 | 749.58 (tt) | 750.39 | mV | drift bench (-0.056 to +0.052%) |
| VREF after trim, mismatch | 27 C, 1.8 V, 20 samples at tt, the sweep's code at VREFBUF | -0.087 | | +0.097 | % | trim bench |
| VREF after trim at the model's code | 27 C, 1.8 V, 20 samples at tt, the code from one VREFBUF measurement | -0.208 | | +0.097 | % | trim bench |
| VREF before trim | code 31, 27 C, 1.8 V, mean and 3 sigma of 20 samples | 741.9 | 750.2 | 758.5 | mV | trim bench |
| drift, box, after the 27 C trim | -40 to 125 C | | 3.3 (tt) | 7.7 (ff_hot) | ppm/C | drift bench, 2.2 at ss_cold |
| drift at codes 31 and 32 | each against its own 27 C value, every corner | | | 6.5 (ss_cold) | ppm/C | drift bench |
| drift of each sample after its trim at the model's code | tt, 20 samples; mean plus 3 sigma 21.8 | 1.9 | 8.6 (mean) | 19.4 | ppm/C | trim bench |
| PSRR at DC | every corner, -40, 27, 125 C | 48.4 | | 85.9 | dB | psrr bench |
| PSRR at 100 kHz | every corner, -40, 27, 125 C | 39.8 | | 44.2 | dB | psrr bench |
| supply current | tt, settled, buffer on, no DC load at VREFBUF | | 37.1 | | uA | idd bench |
| supply current, PD high | tt, 27 C | | 0.88 | 1 | nA | powerdown bench (design figure 0.5) |
| supply current, PD high | every corner, -40 to 125 C | 0.69 | | 155 | nA | powerdown bench (ff_hot, 125 C: the core's lvt units at VGS = 0) |
| start-up, VREF within 1% | 10 us ramp, no initial conditions, codes 0, 31, 63, every corner and temperature | 22.1 | | 38.6 | us | startup bench |
| start-up over samples | tt and ss_cold, -40 and 27 C, 20 samples | 19.1 | | 34.0 | us | startup bench |
| VREF peak during start-up | every corner and temperature | 0.778 | | 0.806 | V | startup bench |
| wake-up from PD, VREF within 1% | after 1 ms of PD, codes 0, 31, 63; after a 1 us pulse; PD held through the ramp; every corner and temperature | 14.5 | | 33.9 | us | powerdown bench |
| VREF peak after PD falls | every corner and temperature | 0.776 | | 0.787 | V | powerdown bench |
| escape from a false state | resistor-only, GATE low, 1 ms ramp | 10.8 | | 35.6 | us | falsestate bench |
| loop phase margin | codes 0, 24, 31, 63, every corner and temperature | 66.9 | | 76.0 | deg | loop bench |
| trim range, code 0 | 27 C, 1.8 V, every corner | +4.07 | | +4.33 | % | trim bench |
| trim range, code 63 | 27 C, 1.8 V, every corner | -3.90 | | -3.64 | % | trim bench |
| trim step | all 64 codes, every corner | | | 0.186 | % | trim bench, monotonic; also at -40 and 125 C (drift bench) |
| VREFBUF after trim at the model's code | 27 C, 1.8 V, 20 samples at tt, the code from one VREFBUF measurement | -0.129 | | +0.061 | % | trim bench |
| buffer offset, VREFBUF less VREF | code 31, 27 C, 1.8 V, sigma of 20 samples at tt | | 317 | | uV | trim bench (budget 300, pending) |
| buffer offset change | -40 to 125 C, every corner | | 16.1 (tt) | 22.9 (ff_hot) | uV | drift bench (budget 20, pending) |
| VREFBUF drift, box, after the 27 C trim there | -40 to 125 C, every corner | | 3.5 (tt) | 7.9 (ff_hot) | ppm/C | drift bench (design 20, limit 30) |
| VREFBUF load regulation | 0 to 10 uA, every corner and temperature | | | 4.1 | uV | psrr bench (budget 75) |
| VREFBUF after a 1 pF kick from 0 V, within 0.01% of the value before the kick | 10 and 100 pF, every corner and temperature | | | 4.63 | us | kick bench (budget 5) |
| buffer loop phase margin | 10 and 100 pF, every corner and temperature | 65.3 | | | deg | loop bench (budget 60) |
| PSRR at VREFBUF at DC | 10 and 100 pF, every corner and temperature | 48.3 | | | dB | psrr bench |
| PSRR at VREFBUF at 100 kHz | 10 and 100 pF, every corner and temperature | 41.1 | | | dB | psrr bench |
| start-up, VREFBUF within 1% | 10 us ramp, codes 0, 31, 63, 10 and 100 pF, every corner and temperature | 19.3 | | 38.8 | us | startup bench |
| timer release after VREF's 1% point | every corner and temperature | 12.0 | | | us | startup bench |
| wake-up from PD, VREFBUF within 1% | as for VREF | 14.8 | | 34.1 | us | powerdown bench |
| supply range | | 1.62 | 1.8 | 1.98 | V | corners |
| temperature range | | -40 | | 125 | C | benches |

## Trim procedure

1. Power the macro at 1.8 V and 27 C with code 31 on TRIM5 to TRIM0 and PD low, and wait for the buffer's timer: from the start of a 10 us supply ramp, 150 us covers every corner and crossing (the release came by 107 us in the startup bench). After a slower ramp it can fail, as a 1 ms ramp does, since the timer ends before CF has reached VREF and VREFBUF then settles with RF*CF, about 320 us from the filter cell's values, after the release. There, wait until VREFBUF has settled before the reading.
2. Measure VREFBUF once with an ordinary meter; its source is the buffer's output, so a 10 Mohm meter loads it by 75 nA, far inside its load regulation.
3. Pick the code with the model: `fit.pick_code(measured, 0.75, fit.pick_params(measured))` in model/fit.py. It takes the measured VREFBUF and the unit counts alone, and solves the code's shift of Q1's base-emitter voltage with the loop's own response. The buffer's offset is a constant error inside the measurement, which the PTAT trim turns into slope: about 33 ppm/C for each 1%, and the offset's sigma is 0.03% (row buffer_offset_sigma).
4. Store the code in the chip's fuses or registers that drive the TRIM pins.

Over the trim bench's 20 samples at tt, the model's code from the one VREFBUF measurement lands on the sweep's code or one beside it (row model_code_pick), and VREFBUF at the model's code is within 0.5% of 0.75 V in every sample (row vrefbuf_trimmed; figures in the table above).

A measurement at VREF instead needs an input resistance above 1.2 Gohm: VREF's source is Rout, about 212 kohm, so a 10 Mohm meter reads 2.08% low, about eleven codes.

## Noise

From the noise bench (`.noise` from VDD at code 31, the filter in its run state; the kit's models that signoff loads give res_high_po its thermal noise, and the bench checks one unit against sqrt(4kTR): ratio 1.00 at every corner).

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| VREF, density at 1 kHz, 27 C | 1.18 | 1.12 | 1.22 | uV/rtHz |
| VREF, 0.1 to 10 Hz, 27 C | 71.1 | 65.2 | 75.3 | uV rms |
| VREF, 10 Hz to 100 kHz, 27 C | 168 | 158 | 174 | uV rms |
| VREFBUF, 10 Hz to 100 kHz, 27 C / 125 C | 71.3 / 66.9 | 64.9 / 61.5 | 77.0 / 71.7 | uV rms (budget 80) |
| VREFBUF, 1 kHz to 100 kHz, 27 C / 125 C | 27.4 / 34.2 | 26.2 / 33.1 | 29.2 / 35.5 | uV rms (budget 35) |

- VREF's noise is the op-amp's input noise times the offset gain of 13.9, 1/f below about 3 kHz over a white floor; the filter (RF about 16 Mohm, CF about 20 pF, a corner near 500 Hz) takes the white part above 1 kHz. What is left at VREFBUF from 1 kHz to 100 kHz is mostly the buffer's own pair; below 1 kHz, VREF's 1/f part, which only chopping removes.
- From 1 kHz to 100 kHz at 125 C, ff_hot reads 35.5 uV against our budget of 35 (pending).

![Noise spectra at VREF and VREFBUF, tt, 27 C](noise.png)

## Model

model/loubri.va is the Verilog-A model, compiled by `make model` with OpenVAF for ngspice. Its parameters come from the model bench: at each corner it simulates the loaded core at -40, 27 and 125 C and one resistor unit, fits eta and VG0 from VBE2 with Q2's own current (model/fit.py, scipy), solves a1, a2 and VBE1(Tr), writes the .model card into its run folder and runs the compiled model from -40 to 125 C.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model against transistors, -40 to 125 C | 0.020% | 0.025% | 0.018% |
| model against transistors at code 0 / code 63, 27 C | -0.015 / +0.044% | -0.004 / +0.044% | -0.017 / +0.041% |
| eta | 5.590 | 5.580 | 5.598 |
| VG0 | 1.1102 V | 1.1110 V | 1.1094 V |
| m1 (Q1's current, I ~ T^m) | 0.017 | 0.015 | 0.018 |
| m2 (Q2's current) | 0.842 | 0.841 | 0.844 |
| N as the loop sees it | 24.88 | 24.93 | 24.84 |

- eta and VG0 sit near the kit model's XTI (5) and EG (1.125 V). We attribute the difference to Q2's alpha: the fit takes Q2's emitter current (the PTAT current), while VBE follows the collector current, short of it by the base current, which moves with temperature; no run separates the two. Their spread over the corners is 0.018 in eta and 1.6 mV in VG0.
- The model describes VREF; VREFBUF is VREF plus the buffer's offset (table), which the model leaves out.
- The model has no op-amp offset and no change of it with temperature. The op-amp's offset change (16 to 19 uV over -40 to 125 C on its replica load, times the offset gain of 13.9) is most of what the model misses, 0.018 to 0.025%.
- The code acts through -Rout/Rd and the share of DAC units in Q1's current, with the Rd currents' pull on Q1 (design failures, the model's trim range).

## Application notes

- VREFBUF. The ADC's reference input connects here: 10 to 100 pF and up to 10 uA of DC load; a charge kick of 1 pF from 0 V is back within 0.01% of the value before the kick in the time of the table. A train of kicks moves the value that VREFBUF returns to, since each kick's charge reaches the buffer's input, held only by CF behind RF; with 1 pF every 10 us on 100 pF, VREFBUF does not hold 0.01% of its unkicked value. The buffer is a two-stage unity-gain amplifier (lvt pair, native NMOS follower output on a native cascode) biased from ten mirror units on GATE, so its current tracks the core's and starts with it; it draws about 8 uA of the supply current.
- Start-up of VREFBUF. Until the timer ends, the buffer takes VREF directly and CF is charged from VREFBUF; then the buffer's input moves to CF. The timer starts when the start-up detector last lets go; on a 10 us supply ramp it runs past VREF's 1% point at every corner (release margin in the table), and on a slow ramp it ends before CF has reached VREF (trim procedure, step 1).
- Supply. Rejection is given at DC and 100 kHz (PSRR rows); clocked logic's supply noise at tens of MHz shifts VREF's mean and reaches VREFBUF, so bring VDD through a filter or from a supply apart from the logic's.
- VREF load. VREF is the output resistor (21 units, about 212 kohm) with 12.9 pF across it and the buffer's input; a DC load of 1 Mohm lowers it by about 17%. Drive a high-impedance input only.
- Cout. The 12.9 pF is on chip (cap_mim_m3_1, 80 um x 80 um); with the buffer's input, S1 and RF, VREF sees about 14.3 pF. It sets the output pole near 53 kHz and the rejection at 100 kHz, and is no larger because its Rout*Cout tail is most of the start-up time. Nothing is needed outside.
- Start-up. A PTAT detector in the macro pulls GATE down and sinks a bias unit from B until the loop's PTAT voltage is there; a supply ramp of 10 us settles as in the table.
- Power-down. PD high pulls GATE to VDD (every mirror, bias and DAC unit off), pulls the op-amp's bias to VSS, opens the clamp's GATE pull-down, cuts the start-up cell's bias string and the trim cell's inverter supply, turns the buffer's bias off and pulls VREFBUF to VSS; VREF discharges through Rout. When PD falls the start-up cell sees no PTAT voltage and starts the core as on a supply ramp; the op-amp's clamp pull-down waits about 5 us for the op-amp's bias, so VREF stays under 0.79 V on a wake-up (table). PD may be held high through the supply ramp. The current with PD high is leakage: under 1 nA at tt and 27 C, but the core's lvt mirror units at VGS = 0 carry tens of nA when hot (table).
- TRIM pins. Static levels of the VDD domain; each pin drives one minimum inverter, so a pin must not float. The code acts as long as it is applied; the settling after a code change was not simulated.
- Logic. The macro has no logic (the static pins drive inverters), so no digital flow, logic bench or logic fault applies.

## Curves

Made by `make plots` (doc/plots.py) from the CI run's build folder.

![VREF against temperature after the 27 C trim, per corner, extracted core](vref_temperature.png)

![20 mismatch samples after their own trim, tt](samples.png)

![PSRR against frequency, per corner at -40 and 125 C](psrr.png)

![Start-up from a 10 us ramp](startup.png)

![Start-up at VREFBUF and VREF, with the timer's release](startup_vrefbuf.png)

![The drawn core](layout.png)

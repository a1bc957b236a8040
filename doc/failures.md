# Design failures

Each note gives what we saw, its cause and the fix. Figures are from the schematic, at the typical corner unless a corner is named, from `signoff sim` runs of the bench named in the note made while the fault was mended, or from the sign-off run where the note says so.

## Start-up detector tripped above the normal PTAT voltage
- Seen: VREF 0.845 V instead of 0.75 V and a curvature of 70 mV over temperature, in the first loop run.
- Cause: the weak pull-up that holds S high with the core off was a stack of grounded-gate PMOS carrying a share of the tail current comparable to the pair's difference current. The detector tripped at 88 to 97 mV, above the normal 82 mV at 27 C, so the B sink stayed partly on.
- Fix: the pull-up is now a PMOS biased from the start-up's own reference at 1/48 of its current. The trip point fell to 55 mV.

## Trim gate switches leaked into GATE when hot
- Seen: VREF fell by 2.7 mV from 80 to 125 C, with the op-amp input difference moving by 0.16 mV. A run with the DG nodes wired directly to GATE and VDD showed no fall.
- Cause: the switches were pfet_01v8_lvt and nfet_01v8_lvt of L=0.35 um, whose off current at 125 C is large enough to move GATE.
- Fix: the switches are lvt with L=2 um. The box at code 24 fell from 24 to 8 ppm/C.

## Mirror and DAC ratios moved at the slow corner
- Seen: at ss the chosen code moved by six codes and the drift rose to 33 ppm/C, with Q1's emitter 1.3 mV lower relative to A than at tt.
- Cause: the mirror devices were drawn as one multi-finger device (W=24 nf=48) and the DAC units as single fingers of W=0.5 um. At the ss corner the kit's model gives the multi-finger device 51.6 times the unit current, not 48.
- Fix: every mirror, bias and DAC ratio is now a count of one single-finger device (W=0.5 um, L=8 um); the op-amp's ratioed devices are counts of one unit too. The drift at ss fell to 12 ppm/C.

## Start-up slower than 50 us
- Seen: 66 to 73 us from a 10 us ramp.
- Cause: the GATE pull-down was a single bias unit of about 0.27 uA, which discharges the GATE line (about 10 pF with Miller) in tens of microseconds.
- Fix: eight bias units, about 2 uA. Start-up is now 33 us at tt.

## Resistor-only state held by the op-amp's second stage
- Seen: the false-state bench, started with the bipolars off, stayed at VREF 23 uV and 2.8 uA of supply current.
- Cause: with no bias current the op-amp's first-stage output X floats. Held low, it turns the second-stage PMOS fully on, which holds GATE at VDD against the 2 uA pull-down.
- Fix: a bias-lost clamp in the op-amp pulls X to VDD while the bias line NB is low, through an inverter pair from a copy of the tail.

## Bias-lost clamp fired when hot
- Seen: on the op-amp's replica load the offset grew by 2 mV/K above 55 C.
- Cause: the clamp's sense node had a load of two grounded-gate PMOS against one tail copy, and the load current grew with temperature until the inverter flipped.
- Fix: four grounded-gate PMOS in series against two tail copies.

## PSRR at 100 kHz below 35 dB
- Seen: 32 to 34 dB at tt over temperature, with a 10 pF output capacitor.
- Cause: near the loop crossover GATE no longer follows VDD closely, and the 75 kHz output pole gave too little filtering.
- Fix: the output capacitor is 20 pF (100 um x 100 um of cap_mim_m3_1), pole near 37 kHz: 36.8 to 38.5 dB at tt.

## DC points of the drift sweep were not converged
- Seen: steps of 0.15 to 0.6 mV between neighbouring temperatures.
- Cause: ngspice's default reltol leaves 0.1% in every DC point.
- Fix: the sweep benches set reltol to 1e-5.

## DC sweeps of the code fell back to gmin stepping
- Seen: a 64-code sweep took seven minutes; almost every point needed gmin stepping, with ngbehavior=hsa as signoff sets it. A DC sweep of temperature did the same (34 points in 132 s on the extracted core).
- Cause: ngspice solves each point of these sweeps from scratch, and Newton from scratch fails on this circuit; gmin stepping then takes 3 to 4 s a point.
- First fix: a successive-approximation search of 8 to 9 DC points, each from scratch.
- Fix now: one DC point at the nominal code is solved from scratch and checked against the normal-state window; its node voltages, less the trim pins and the trim cell's nodes, go into .nodeset for a sweep of all 64 codes and for the temperature points, one op a point. Newton converges directly at nearly every point. The trim bench at one corner went from 236 s to 43 s (tt, extracted core), and every code and temperature point is still checked against the window.

## Op-amp offset over the 1 mV window with mismatch
The budget is 0.4 mV sigma, and the normal-state window asks for abs(V(B) - V(A)) under 1 mV at every point. Offsets below are from the opamp bench on its replica load, 20 mismatch samples at tt; phase margins from the loop bench at tt.
- Seen: 2.1 mV sigma with a 200 um2 input pair and 8 um2 load units; 15 of 20 trim samples left the window. Taking the pair and the loads four times larger in turn showed the loads' threshold mismatch to be about 1.95 mV of it and the pair's about 0.8 mV.
- Attempt 1: load units W=4 L=16 um (eight times the area) and a 400 um2 pair. Sigma 0.77 mV, but the second stage's lower gm brought the phase margin to 34 to 39 degrees. Rejected.
- Attempt 2: the same with Cc raised to 6 pF. Phase margin 39 to 50 degrees, and the crossover fell to 55 kHz, onto the IB filter's pole. Rejected.
- Attempt 3, kept: load units W=4 L=8 um (four times the area, same W/L) and the 400 um2 pair. Sigma 1.19 mV with 52 to 58 degrees at tt. The mismatch rows stay pending with this figure.
- Next step: lower the loads' gm against the pair's, with source degeneration or deeper strong inversion, and move the IB filter pole down so that Cc can grow; chopping, as the architecture notes, is the step beyond.

## PSRR at 100 kHz below 35 dB after the op-amp change
- Seen: with the larger op-amp loads of the offset fix, the loop crossover fell and the rejection at 100 kHz dropped to 31.7 dB at ff_hot and 125 C, and 33.1 to 36.5 dB at the other corners and temperatures (full sign-off run, 20 pF).
- Attempt 1: the output capacitor from 10 to 20 pF, above: enough with the first op-amp, not with this one.
- Attempt 2: 40 pF. 36.9 dB at ff_hot and 125 C, but the start-up took 63 to 76 us, against 50.
- Attempt 3: 28.8 pF. 34.4 dB at ff_hot and 125 C, and 62 us of start-up at ss_cold. Rejected; 20 pF kept, where the start-up is 50.0 us at worst.
- Next step: make GATE follow VDD above the crossover (the second stage's source side) rather than filter VREF harder, and charge Cout faster at start-up.

## Start-up met 50 us with no margin (first op-amp)
- Seen: 50.0 us at ss_cold and 27 C in the sign-off run (design figure 30 us); VREF overshoots to about 1.75 V at 25 us, with a surge of 143 uA of supply current, then falls with the Rout*Cout time constant.
- Cause, from the start-up bench's waveforms: the core sits near a PTAT voltage of 62 mV, close to the detector's trip, for about 10 us; the B sink then drives the op-amp to pull GATE to the rail until the detector trips.
- Fix: the op-amp's clamp and the start-up cell below; the peak is now 0.79 V at most and the worst start-up 47.0 us (startup bench, ss_cold, 125 C).

## Trim step compressed by the DAC's degeneration
- Seen: with the mirror, bias and DAC units degenerated alike (one shared resistor string under all 48 + TRIM DAC units), the trim step fell from 0.235% to 0.07%, and the range with it.
- Cause: the DAC's units shared one source node, so each added unit lowered the source voltage of all of them; the degeneration took back most of every step.
- Fix: a steered DAC. Every unit is always on, into Q1 (56 fixed units and the selected bits) or into a dump to ground, so the shared source node carries the same current at every code. The binary units are 0.75, 1.5, 3, 6, 12 and 24 units (bits 0 and 1 as series stacks). Range +4.3% to -3.6% at tt, steps 0.094 to 0.18%, monotonic, nominal code 31 (trim bench, tt, extracted core).

## Steering switch into E1 starved at ss_cold
- Seen: at ss_cold, the first steered DAC's switches into E1 did not pass the bits' current in full, so the code sweep there lost range.
- Cause: the switches into E1 were nfet_01v8 with their gate at VDD and their source at E1 (about 0.75 V cold); at ss, -40 C and 1.62 V their overdrive was nearly gone.
- Fix: the E1 switches are nfet_01v8_lvt, L=1 um against leakage when hot; the dump switches to ground stay nfet_01v8.

## Op-amp offset for every sample's drift
The degenerated mirror gave the loop margin to spare (finding R15 of the review), so we bought offset with area. Figures from the opamp bench (replica load of the core's own units) and the loop, psrr and startup benches on the extracted core, tt unless named.
- Attempt 1: pair 120/20 (2400 um2 a side), loads seven 28/8 in series (1568 um2 a side), tail and sink as before. Offset sigma 134 uV over 20 samples, but start-up at ss_cold took 84 to 94 us with VREF up to 1.05 V, and psrr_100k fell to 38.7 dB.
- Cause: the bias-lost clamp held X at VDD while NB came up through its slow filter; the second-stage sink pulled GATE to 0 with nothing against it, and X then slewed 0.85 V on a weak tail. The tail of 1.4 uA also took about 10 us to charge the loads' 14 pF diode node once the bias was there.
- Attempt 2, the clamp as the review put it (X at VDD, sink off while clamped): 59 to 87 us, VREF up to 1.04 V: at release the sink takes GATE to 0 while X is still near VDD. With M6 switched off in series instead, a false state held (GATE 0.9 V, VREF 0.09 V).
- Attempt 3, kept: the clamp watches IB and ties X to D1 through an lvt switch (W=2: the pfet_01v8 of W=1 was too weak when cold, escape 61.4 us), so M6 runs at the loads' current density against the sink and X is near its operating point at release; a GATE pull-down of 1.4 to 5 uA acts only while clamped; the tail is 8 units on IB itself; M6 3 units; the sink filter 200 kohm and 3.2 pF (with 1 Mohm psrr_100k fell to 34.1 dB at ss_cold, -40 C; with none the gain margin fell to 6 to 7 dB). Offset sigma 173 uV over 20 samples, offset change 4.3 to 10.8 uV, phase margin 60.3 deg at worst (ff_hot), psrr_100k 44.9 dB at worst, start-up 46.0 us at ss_cold and 125 C.
- The clamp's pull-down uses two nfet_01v8 of L=8 um in series: one of L=20 um failed the start-up run's first time step in 3 of 3 tries.

## Model off by 0.16% with the weights from unit counts
- Seen: the first model, with a1 = -Rout/Rd and a2 = Rout*(1/R0 + 1/Rd) from the unit counts and VBE1(Tr) solved at 27 C alone, was 0.159% off the transistors at -40 C and 0.114% at 125 C (model bench, tt).
- Cause: VBE1 and VBE2 are each a few tenths of a millivolt off their equation at the ends, because Q1's and Q2's currents carry the resistors' TC and alpha, not a pure power of T; a1 and a2 of about -5 and +6 multiply those errors.
- Fix: a1, a2 and VBE1(Tr) are solved on the loaded circuit at the three temperatures (scipy least squares), while the code acts through -Rout/Rd of the unit counts (ard). 0.007 to 0.011% at the three corners.

## Model's trim range 20% too wide
- Seen: with Q1's current taken as the DAC's alone, the model gave +5.3% at code 0 and -4.0% at code 63, against +4.3% and -3.6% on the transistors.
- Cause: Q1 also takes the two Rd currents, which fall as VBE1 rises and take back part of each step.
- Fix: the code's shift of VBE1 is solved with the Rd pull (hrd = 2/(Rd*I1)) and the DAC's part of Q1's current (fdac): within 0.02% at code 0 and 0.04% at code 63.

## Start-up overshoot and the 35 us design figure
Figures from the startup bench (codes 0, 31 and 63, worst of the three) on the extracted core, `signoff sim signoff/loubri.toml startup --samples 20 -j 3`.
- Seen with the first op-amp: 51.8 to 53.5 us at ss_cold and VREF peaks of 0.99 to 1.26 V; the clamp held X at VDD while NB rose and the second-stage sink pulled GATE to about 0.1 V. Fixed in the op-amp (above): peak 0.79 V.
- The design figure of 35 us is missed at ss_cold and 125 C. Attempt 1, a 5:1 detector: 49.99 us, but 52.7 nA of B sink stayed on in the normal state for 1 of 20 samples at ff_hot, -40 C. Attempt 2, a second weak pull-down tripping near the normal PTAT voltage: 46.9 us, but 1.3 to 2.9 uA stayed on in normal operation and moved VREF by +0.5 to +0.8%. Attempt 3, kept: the start-up bias from a string of 12 res_high_po units (w=0.35 l=200) in place of a grounded-gate pfet, which narrows the pull-down's spread over the corners from 3.2 to 12 uA to 5.6 to 10 uA, and 16 pull-down units: 45.2 us, then 47.0 us once the op-amp's clamp pull-down was weakened for the MBIAS peak (below). The rest is VREF's Rout*Cout of about 6.3 us there: VREF needs about 29 us once the current is right, and the core turns on at about 10.5 us. The specification's 50 us is met everywhere, over the samples too.
- A delayed B sink through an RC on S stalled the core at ss_cold and 125 C (S is fed by about 5 nA); dropped. An over-current limiter that pulls GATE up at 1.4 times the PTAT voltage cut the MBIAS peak from 2.3 to 1.7 times, but VREF still reached 1.0 V with the first op-amp; dropped.
- The B sink switch leaked 0.73 nA at ff_hot and 125 C; L=4 um takes it to 0.31 nA.

## False states that the bench did not make
- Seen: the first bench's resistor-only case collapsed to A = B = 4 mV within 2 us, and its GATE-low case had GATE at 1.54 V at 12 ns (finding R13 of the review).
- A servo through 1 Mohm into GATE was overpowered by the op-amp's output. A hold of V(A) at 0.45 V when cold (the review's figure) made no state: there the op-amp's pair is off and its output pulls GATE down, which starts the core. The hold's integrator wound up during the supply ramp and never reached its level.
- Fix: each state is held through kit transistors and released at 40 us (1.05 ms after the 1 ms ramp); the resistor-only hold is an integrator with anti-windup that sets V(A) 0.18 V under Q2's normal VBE through a transmission gate. The bench checks that the hold made the state before it times the escape.
- No seed of the 20 held the resistor-only state without the start-up cell with the second op-amp, so the bench puts a 5 mV offset source at the op-amp's inverting input in every case and sample (20 times the offset sigma budget); 6 mV took the PTAT voltage out of the normal-state window at -40 C.
- Without the start-up cell the resistor-only state holds at -40 C at every corner and at ss_cold and 27 C; elsewhere the second op-amp escapes it alone. The zero state always escapes alone through the op-amp's clamped GATE pull-down.
- The peak supply current first read numerical ringing at t = 0 (74 uA at code 63); the peak is read from 1 us on.

## MBIAS start-up peak over budget at one crossing
- Seen: MBIAS's peak current in start-up reaches 2.03 times its settled value at ff_high_rc (ff, 1.98 V, high R and C) and -40 C, against our budget of 2 (`make crossings`); 1.87 at worst at the locked corners.
- Attempt 1: 14 pull-down units in place of 16 (in a copy): 2.057 there, worse, while ss_cold and 125 C stayed at 45.1 us. The overshoot is the loop's own, not the pull-down's.
- Attempt 2, kept: the op-amp's GATE pull-down while clamped of three L=8 um units in series in place of two: 1.875 there (`signoff sim crossings/crossings.toml startup --corner ff_high_rc`), every start-up and false-state row met at the locked corners and the crossings, the worst start-up 47.0 us at ss_cold and 125 C (from 45.2).

## Start-up margin: 40 us at every corner and crossing
The start-up row was met at 47.0 us (ss_cold, 125 C) against a design figure of 35 us, and 48.6 us at sf, 1.62 V, 125 C, low R and C. We aimed at 40 us at every corner and crossing.
- Seen, from a copy of the startup bench's deck at ss_cold and 125 C, code 31, with the op-amp's nodes saved: the detector releases at 10.5 us and the clamp at 12.5 us. X was tied to the load node D1 at 1.2 V, far above its settled 0.87 V, so GATE overshoots and then undershoots, the detector fires again at the dip, and D1 (14 pF of load gates) relaxes with about 5 us. V(B) - V(A) is still -1.8 mV at 30 us, 3.3% of VREF through the offset gain, so a smaller Cout alone cannot reach 40 us.
- Attempt 1, Cout alone: 12 pF gave 40.6 us and 6 pF 37.0 us at code 31 (same copy). Rejected: not enough, and 6 pF costs the rejection at 100 kHz.
- Attempt 2, the tail at 16 units (8 IB) with the second stage at the same density, Cc doubled and Cout 12 pF: 33.7 us in the copy and 34.4 us on the bench, phase margin 63.2 deg at worst (ff_hot), but the op-amp's systematic offset reached -97.8 uV at ff_hot (budget 100) and the tail's VDS 102.9 mV at ss_cold (budget 100). Rejected for those margins.
- Attempt 3, kept: the tail at 12 units (6 IB), the second stage two units, Cc 11.6 pF (76 um square) and Cout 14 pF (84 um square). Start-up 38.9 us at ss_cold and 125 C, 39.95 us at worst over the crossings (fs, 1.62 V, 125 C, high R and C), peak VREF 0.815 V at worst (sf, 1.98 V, -40 C); with 12 pF the peak there reached 0.842 V, over our 0.83 V. The op-amp bench gives an offset of -51 uV at worst, a change of 19 uV, 86 dB of gain, a tail VDS of 115 mV and a pair margin of 188 mV (ss_cold), and an offset sigma of 127 uV over 20 samples at tt (173 before); the loop 67.1 deg at worst (ff_hot, 125 C); PSRR at 100 kHz 41.6 dB at worst (ff_hot, -40 C, 44.9 before); supply current 29.1 uA at tt (27.7 before). Runs: `signoff sim signoff/loubri.toml BENCH --corner C --samples 0` for startup, opamp, loop, psrr, idd and falsestate at tt, ss_cold and ff_hot, and `signoff sim crossings/crossings.toml startup --corner C` at the four skewed crossings; schematic op-amp, trim and start-up cells, extracted core.

- At the crossings (`make crossings`, doc/crossings.md) the kept point costs the op-amp's own budgets: offset change 65.1 and 87.6 uV at ss_low_rc and fs_hot_hv (40 uV budget; 30.0 uV at ss_low_rc with the tail of eight units) and tail VDS 96.2 and 93.1 mV (100 mV budget), while every row of the specification stays met there. Start-up is 40.15 us at fs_cold_lv and 125 C. Open in the pending list; the next step is the tail's headroom (a wider tail unit or a lower tail VDSAT) before its current.

## MSB steering switch starved when cold
- Seen (review of the drawn circuit, finding R20): every switch into E1 was an lvt W=0.42 L=1, bit 0's size, while bit 5 steers 24 units (about 1.85 uA). The drift bench's new sweeps on that cell, ss_cold (`signoff sim signoff/loubri.toml drift --corner ss_cold --samples 0`, extracted core, schematic trim cell): 369 mV across the bit-5 switch at code 63 and -40 C, one step the wrong way at -40 C, the worst step 274% off its PTAT size, drift 28.3 ppm/C at code 32 against 5.6 at code 31. A throw-away deck on the same netlist gave 3.3, 7.0, 15, 33, 80 and 369 mV across bits 0 to 5: bit 4 was over 50 mV too.
- Cause: at ss, -40 C and 1.62 V the switch's gate is at VDD and its source at E1 (0.81 V), so it runs near threshold; bit 5's current saturates it and DK5 rises to 1.19 V, out of its units' VSD.
- Fix: W/L of 0.14 a unit at every bit, the dump switches the same: bits 0 and 1 by length (W=0.42, L=4 and 2), bits 2 to 5 by width at L=1 (0.42, 0.84, 1.68, 3.36). 11.3 to 14.8 mV across the switches at code 63, ss_cold, -40 C (throw-away deck; the bench prints 14.8 mV). Off leakage of the six E1 switches at code 0, ff_hot, 125 C: 0.47 nA against 0.20 nA before, where bit 0 carries 55 nA (throw-away deck).
- Not taken: W/L of 0.07 a unit (L=8, 4, 2, 1 at W=0.42, then 0.84 and 1.68) gave 22 to 32 mV, too close to 50 mV for a switch near threshold with its mismatch.
- What is left of the step error against T/T27 is the same sign at every code (tt: +8.4 to +12.0% at -40 C, -8.6 to -15.1% at 125 C), largest on bit 0's steps when hot, with at most 4.9 mV across a switch there; we have not broken it down further.

## Power-down
Figures from the powerdown bench, `signoff sim signoff/loubri.toml powerdown --corner C --samples 0` (extracted core, schematic op-amp, trim and start-up cells), and from operating points with PD high in a scratch deck run the same way.
- First circuit (GATE pull-up, IB pull-down, a series NMOS in the clamp's GATE pull-down, the start-up string cut at its top): 2.57 nA with PD high at tt, 27 C (operating point), against a budget of 1 nA. Cause: a minimum-length inverter whose output is low leaks 0.24 nA through its off PMOS at tt, 27 C; the trim cell's twelve gave 1.45 nA at code 31, the op-amp's clamp inverter and PD's own 0.24 nA each. Fix: the op-amp's two inverters at L=1 um, and the trim cell's supply through a PMOS that PD opens (XPT, first in the top, now inside the trim cell with PD as its last port). 0.59 nA at the operating point, 0.775 nA as the bench reads it.
- Of that 0.59 nA, 0.51 nA is ngspice's gmin of 1e-12 S across every reverse-biased junction (the core's mirror units' drains sit near 0 V): the same point with gmin at 1e-15 S gives 0.085 nA. The bench keeps the default gmin, so its figure errs high.
- The bench's figure still falls at 1 ms of PD high: 0.78 nA at 0.9 to 1.1 ms, 0.68 nA at 1.9 to 2.1 ms, against 0.59 nA at the operating point (tt, 27 C, code 31). Nodes without a DC path (X and D1 through the loads' leakage, the trim cell's cut supply) settle over milliseconds; we read 1.0 to 1.1 ms to keep the bench near 100 s a run. Sample by sample the transient supply current rings by about 40 nA; the mean over 100 us moved by under 0.01 nA between a 0.2 us and a 5 us step limit and with reltol 1e-5.
- With PD high at ff_hot and 125 C the supply current is 120.7 nA (bench), 115.8 nA of it in the core's lvt mirror, bias and DAC units at VGS = 0 (from the drops across their source strings: 26.2 nA each for MA, MB and MO, 5.5 for MBIAS, 31.7 for the DAC). GATE is at VDD; only a change to the core (cut source strings, or standard-threshold units) would lower it.
- Wake-up overshoot: with PD held through the supply ramp and released at 20 us, VREF peaks at 0.829 V at ff_hot and -40 C (GATE falls from VDD to 0.35 V in 1 us while the op-amp has no bias yet); after a 1 ms hold from running it stays under its settled value. With the op-amp's later tail and Cout it reached 0.896 V; mended by the wake delay on the clamp's pull-down (next section).
- ngspice: `reset` reloads the circuit and drops an earlier `alter @vpd[pwl]`, so the deck alters PD's waveform after each reset.

## VREF overshoot after a release of PD held through the ramp
- Seen: in the powerdown bench's ramp case (PD held high through the 10 us ramp, released at 20 us) VREF peaks at 0.896 V at ff_hot and -40 C, against the start-up's 0.83 V budget; the wake-ups after 1 ms of PD and the 1 us pulse stay under 0.82 V (sign-off run of the tree with the power-down, `signoff run signoff/loubri.toml`, outside CI).
- Cause, from a copy of that deck with the op-amp's nodes saved: X and D1 sit near VDD at the release, 10 us after the ramp, so the clamp ties X high while the start-up cell's pull-down and the clamp's own pull-down take GATE from VDD to 0.47 V in 1 us (0.85 V settled). The op-amp has no bias for about 3 us, until MBIAS's current lets the clamp go, and the core's current overshoots meanwhile.
- Attempt 1: a MIM capacitor on the start-up cell's bias node NBS, so that its pull-down comes up over a few microseconds as on a supply ramp. 1, 2 and 4 pF gave 0.894, 0.882 and 0.879 V (same copy). Not kept: the pull-down's strength is not what sets the peak.
- Where the peak comes from, in the same copy cut to the ramp case and run by ngspice directly (0.1 us step, ff_hot, -40 C, 0.891 V there against the bench's 0.896 V):
  - the clamp's GATE pull-down cut, 0.769 V; the X to D1 switch held open, 0.748 V, no overshoot; the start-up cell's GATE pull-down cut, 0.875 V.
  - So the clamp's own pull-down sets the peak. It pulls GATE while X is tied to D1 near VDD and the op-amp has no bias, and GATE stays near 0.55 V until the clamp lets go at 23 us.
- Attempt 2: the clamp's pull-down enabled late after a release.
  - Its series NMOS XGP4 takes PDD in place of PDB. PDD comes from a second inverter on PD, whose pull-up is four W=0.42 um, L=20 um PMOS in series, with 1.8 pF from PDD to VDD. PDD reaches 0.7 V about 5 us after PD falls, when the clamp has just let go (copy, ff_hot, -40 C). With PD low it follows a supply ramp through the capacitor.
  - Powerdown bench at ff_hot, `signoff sim -j 2 signoff/loubri.toml powerdown --corner ff_hot --samples 0` (extracted core, schematic cells): pd_peak 0.776, 0.781 and 0.786 V at -40, 27 and 125 C, each the wake at code 0 at its own settled VREF. The ramp case peaks at 0.767, 0.755 and 0.748 V (0.896 V before, at -40 C).
  - Wake-ups at -40, 27 and 125 C: ramp 16.7, 19.7 and 24.2 us; after 1 ms of PD 16.2, 20.7 and 25.1 us; pulse 14.8, 17.3 and 22.3 us. PD current at ff_hot, -40 C: 0.780 nA (0.777 nA before).
  - In the copy, 0.29 pF gave 0.881 V and 1 pF 0.778 V at -40 C; 1.8 pF gave 0.768 V.
  - The other rows, `signoff sim -j 2 signoff/loubri.toml BENCH --corner C --samples 0`, all met: start-up at ss_cold 26.5, 32.2 and 38.7 us at -40, 27 and 125 C (38.6 us before); start-up VREF peak 0.812 V at worst (ff_hot, -40 C); escape from the false states 35.8 us at worst (ss_cold, 125 C; tt 26.3, ff_hot 21.0); PD current at tt, 27 C 0.802 nA; the wake-ups 28.8 us at worst at tt and 34.1 us at ss_cold (125 C), pd_peak 0.787 V at both; at tt, supply current 29.1 uA, PSRR 58.4 dB at DC and 42.7 dB at 100 kHz, phase margin 70.2 deg at worst.
  - PD current at ff_hot is 1.85 nA at 27 C and 146.1 nA at 125 C, alike with attempt 3; we have no run of the earlier circuit at those points to set it against.
  - The planted fault pd_clamp_series, its patch moved to the new lines, applies to a clean copy, and there the bench reads 2363 nA at tt, 27 C (`signoff sim signoff/loubri.toml powerdown --corner tt --samples 0 --at temp=27` in the patched copy).
  - Kept.
- Attempt 3: the X to D1 switch held open by PDD as well, the clamp's inverter made a NAND of Y and PDD, with XGP4 back on PDB.
  - Same bench and corner: pd_peak 0.776, 0.781 and 0.786 V, again the wake at code 0. The ramp case stays at its settled 0.748 V at every temperature.
  - Slower wake-ups: ramp 21.0, 23.9 and 29.4 us; after 1 ms of PD 19.4, 24.5 and 30.6 us; pulse 15.7, 17.5 and 20.5 us. In the copy, with X free, VREF dips to 0.51 V at 30 us and the start-up cell fires a second time.
  - Not kept. Attempt 2 meets the row with faster wake-ups and two devices fewer.

## Drift after trim over the die population
Figures from the trim bench on the extracted core at tt, `signoff sim -j 2 signoff/loubri.toml trim --corner tt --samples 20`, with each sample's drift taken at the model's code. Core figures from `signoff sim signoff/loubri_core.toml core_ptat --corner tt`; LVS from `signoff extract`, DRC from `signoff run signoff/loubri_core.toml --only drc`.
- Seen: the drawn core of 1, 24 and 4 pnp units gives 0.7 to 24.5 ppm/C, mean 12.4, sigma 7.6. Mean plus 3 sigma is 35.1 ppm/C against the 30 of the new drift_mismatch_3sigma row. The untrimmed sigma is 3.42 mV.
- Cause, from the drift budget bench (doc/spread.md): Q2 leads at 11.5 ppm/C a sigma. It is a single unit, and the kit moves xti with is, so its error is not PTAT and enters the PTAT loop with the offset's gain. Next come the mirror gates (8.4), the op-amp's pair and loads (8.2) and the resistor strings (7.7), 18.5 ppm/C in all.
- Attempt 1: Q2 four units, QB 96, Q1 16, on a 12 x 12 array.
  - VREF at code 31 fell to 0.7280 V (-2.9%, core_ptat). The lower current density lowers VBE1 and VBE2 by VT ln 4, whose weights do not cancel.
  - Q1 at 18 units gave 0.7394 V. Q1 at 20 gave 0.7497 V, kept for the runs: cell 136.50 x 441.19 um, LVS matched, DRC clean.
  - The nominal die then drifted 17.3 ppm/C after trim (from 3.3), VREF falling with temperature. A PTAT trim cannot move a slope back.
  - 20 samples: mean 15.8, sigma 9.6, mean plus 3 sigma 44.6, worst 41.4 (sample 10). The untrimmed sigma was 3.25 mV. We did not isolate how the density moves the slope.
- Attempt 2: as 1, with R0 of 30.2 units a side (30 in series, then five in parallel at the ground end) to re-centre the slope. The budget gives about +27 ppm/C for +1% on both R0 strings.
  - VREF at code 31 was 0.7471 V (core_ptat), and the nominal die drifted 3.2 ppm/C at code 27. Cell 132.50 x 441.19 um, LVS matched, DRC clean, both planted faults still applied.
  - 20 samples: mean 12.7, sigma 10.3, mean plus 3 sigma 43.8, worst 34.1. Samples 5 and 6 fail the per-sample drift_mismatch row.
  - The drift budget bench did not finish on this core. One point of its nominal deck failed source stepping, and ngspice fell back to a transient operating point, which the bench counts as a failure.
  - Reverted to the core of 1, 24 and 4 units, where every sample is within 30.
- The 20 samples are a new draw after any netlist change: each added instance moves the mismatch draws of all that follow. Sample 6's untrimmed VREF was 0.7525, 0.7427 and 0.7565 V in the three runs. Between designs, a 20-sample mean plus 3 sigma moves by several ppm/C from the draw alone.
- Baseline on the current design (op-amp tail of 12 units, Cc 11.6 pF, Cout 14 pF, the PD pin), from the CI run of the unchanged tree (`bash .ci/run` on a clean clone), extracted core:
  - Drift at the model's code, samples 1 to 20: 6.58 1.45 17.32 10.60 20.89 8.68 11.49 18.20 10.23 7.94 34.72 35.90 5.41 21.33 10.28 20.87 20.76 2.09 26.38 6.85 ppm/C.
  - Mean 14.9, sigma 9.9, mean plus 3 sigma 44.57, worst 35.90 (sample 12). Samples 11 and 12 are above 30. Untrimmed VREF, mean and 3 sigma, 0.7376 to 0.7576 V.
  - Drift budget bench (`signoff sim signoff/loubri.toml drift_budget --corner tt --samples 0`, schematic core): slope sigma 18.4 ppm/C, predicted mean plus 3 sigma 49.0.
  - Its leading sources a sigma: Q2 11.5, MB 6.8, MA and MO 3.5 each, op-amp pair halves 4.8 each, load sides 2.9 each, RSB 4.6, R0B 4.0, RSA and RSO 2.4 each, Q1 2.4 ppm/C.
- Attempt 3: RSA, RSB and RSO at four times the units. Each is two strings of 20 units in parallel, so it keeps 10 units and the same drop. The schematic and the layout script's table changed together. The mirror was left as it is.
  - Cell 148.81 x 409.29 um, 60906 um2, against 131.02 x 407.69 um, 53416 um2 (`make layout`). LVS matched and DRC was clean (`signoff run signoff/loubri_core.toml --only drc,lvs`).
  - core_ptat gave 3.2175, VREF 0.74945 V at tt. Both planted faults still applied (`git apply --check` on a clean copy) once their context lines followed the new table rows.
  - Drift budget bench on this core (schematic core, same command as the baseline's): RSB 2.32, RSA 1.18, RSO 1.16 ppm/C a sigma, every other source unchanged. Slope sigma 17.8 ppm/C, predicted mean plus 3 sigma 47.3 (49.0 before), 10.2% of dies above 30.
  - Trim bench, 20 samples, `signoff sim -j 2 signoff/loubri.toml trim --corner tt --samples 20`, extracted core. Drift at the model's code, samples 1 to 20: 15.32 19.20 22.84 9.09 14.85 2.11 11.43 2.97 2.95 17.05 41.26 33.86 18.96 5.65 7.98 8.69 20.55 7.25 14.28 2.16 ppm/C.
  - Mean 13.9, sigma 10.4, mean plus 3 sigma 45.1 (44.57 before), worst 41.3 (sample 11; 35.90 before). Samples 11 and 12 are above 30, as in the baseline. Untrimmed VREF, mean and 3 sigma, 0.7392 to 0.7590 V, sigma 3.31 mV.
  - Other rows, all met, extracted core. At tt (`signoff sim -j 2 signoff/loubri.toml drift idd psrr loop model startup --corner tt --samples 0`):

| figure | attempt 3 |
|---|---|
| drift, nominal die at code 30 | 3.33 ppm/C |
| supply current | 29.1 uA |
| PSRR at DC, 100 kHz | 58.4 dB, 50.9 dB |
| phase margin | 70.2 deg |
| model against transistors | 0.020% (code 0 -0.015%, code 63 +0.044%) |
| start-up | 33.5 us (125 C) |

  - Start-up (`signoff sim -j 2 signoff/loubri.toml startup --corner ss_cold,ff_hot --samples 0`): 26.5, 32.2 and 38.6 us at ss_cold and -40, 27 and 125 C, and 30.4 us at ff_hot and 125 C. Peak VREF 0.811 V (ff_hot, -40 C).
  - Not kept. The 20 samples did not improve, and the budget's gain of 1.7 ppm/C in mean plus 3 sigma is well below what the redraw alone moves a 20-sample figure. Both figures stay far above 30, and the change costs 90 resistor units and 14% of the cell's area. The core is back at 10 units a degeneration group.
  - The redraw: sample by sample, the attempt's drifts correlate with the baseline's at 0.57 only, though the op-amp cell did not change.
- Not tried, for lack of time:
  - The mirror at twice the gate area, as stacks of two across the mirror, the DAC and MBIAS, which keeps their ratios. It doubles GATE's load, while start-up at ss_cold and 125 C already sits at 38.6 us against our design figure of 40.
  - Scaled by hand, not run: MA, MB and MO at 1/sqrt(2) of their budget shares (2.5, 4.8 and 2.5 ppm/C) on top of attempt 3 give a slope sigma of about 16.7 and a predicted mean plus 3 sigma of about 45, still above 30.
  - The op-amp's pair and loads alone give about 8.2 ppm/C of slope sigma, about 21 ppm/C of mean plus 3 sigma, and the core does not hold them.
- The budget bench's decks first hit a singular matrix in gmin stepping at one point in about 1600 (source MD0, 110 C). With `.option rshunt=1e12` in every deck none did; VREF moved by 10 ppm at most, alike in every deck.

## Buffered output, first cut
Figures from the schematic of loubri_buffer and loubri_filter on their own benches, bias from the benches' copy of the core's output group; runs `signoff sim CONFIG BENCH --corner C --samples 0` (and `--at temp=-40,27,125`), CONFIG being signoff/loubri.toml with the buffer's first rows appended (not kept), unless a throw-away deck is named.

### Cascode (Ahuja) compensation unstable
- Seen (buffer_ac, tt): a PMOS common-source output with Cc from VREFBUF into the X-side cascode's source gave a phase margin of -27 to -136 deg for Cc of 3.2 to 12.8 pF and 0.05 to 7.2 pF from X to VDD, with a resonance near 0.5 to 2 MHz.
- Cause: the cascode carries the pair's 0.8 uA, so its source is about 60 kohm; above gm/Cc (250 kHz at 10 pF) the Cc path is a resistor and the inner loop through the output stage is a double integrator.
- Fix: an output stage that rejects the supply by itself, an NMOS source follower with its drain on VDD, the dominant pole at X to VSS.

### Follower's drain passed VDD at 100 kHz
- Seen (buffer_ac, tt): 27.6 to 36.5 dB at 100 kHz with an lvt, a 3.3 V native and a 5 V native follower (W/L 20/0.9, 40/4, 40/8); 61 dB with the follower's drain on a clean supply in a throw-away deck.
- Cause: the follower's own gm/gds (about 30 dB; the 3.3 V native stops at L=0.9 um) with a loop gain near 1 at 100 kHz.
- Fix: a native cascode on the follower's drain, its gate one lvt VGS above VREFBUF: 46.4 to 56.9 dB at 100 kHz over the corners and temperatures.

### Bench bias that followed VDD
- Seen (buffer_ac, tt): 27 to 29 dB at 100 kHz with the bench's first GATE line (a diode-connected group with 21 resistor units to VSS), whose current moved about 86% for 1 V of supply; a fixed-gate NMOS in its place gave 47 to 53 dB but 38% less current at ss_cold than at tt.
- A GATE line from an ideal amplifier holding a copy of the core's output group at 0.75 V oscillated at a gain of 1000 with no pole (GATE from 0 to 1.8 V), and with 100 Mohm in series settled too slowly: at 49 us the buffer still sat at VREFBUF = 9 mV at ss_cold, -40 C (throw-away deck).
- Fix: gain 100 on GATE and 14 pF on the group's drain, as Cout: IB 0.74 uA at tt, 0.62 to 0.89 uA over the corners and temperatures.

### Supply current with PD high
- Seen (buffer_idd, tt): 3.84 uA; then 1.8 nA at tt and 0.75 uA at ff_hot, 125 C.
- Cause: the native follower and its cascode conduct at zero VGS, so pulling X and VREFBUF to VSS leaves a path; then the leakage of the minimum-length logic and PD switches when hot.
- Fix: a PMOS switch (L=2 um) in series with the natives' drain, and L=1 um for every logic and PD device: 0.59 nA at tt, 27 C; 11 nA at tt, 28 nA at ff_hot, 125 C.

### Offset drift over its budget
- Seen (buffer_offset): the first cascoded design changed by 55 to 91 uV from -40 to 125 C, against our 20 uV.
- Tried: PMOS cascode gate 0.1 V lower (diode L=12 to 20 um, the loads' VSD off their edge): 29 to 32 uV at tt and ss_cold, 49 uV at ff_hot; a stacked diode for that gate: the PMOS cascode left saturation at 125 C (0.03 V across it at ff_hot). NMOS cascodes at L=8 um in place of 4: no change; PMOS cascodes at L=8: 72 uV; X's PD switch removed: no change; six tail units in place of four: 82 to 102 uV.
- With four tail units and stacked loads (for the offset sigma, below): 46 uV (ss_cold), 59 uV (tt) and 75 uV (ff_hot), rising about 0.35 uV/K; 0.2 V more on X through a source in a copy moved the offset by 26 uV but not its change, so the change followed the swing of the level difference between the mirror's diode node and X with temperature (0.36 V at tt).
- Cause, as the fix shows it: the stacked loads at the edge of saturation (0.23 V across the stack at ss_cold, -40 C), where that level difference reaches the load currents.
- Kept: the PMOS cascode gate from half a unit in place of a quarter (0.36 to 0.52 V across the stack): 16.1 uV (tt), 16.6 uV (ss_cold), 23.2 uV (ff_hot); five and six eighths of a unit took ff_hot to 31 and 46 uV (the diode side's PMOS cascode at 0.05 V at six eighths), three eighths to 28 uV. Not met at ff_hot by 3 uV.

### Offset sigma against the load on VREF
- Seen (buffer_offset, `--samples 20`, tt, the first bench bias): 378 uV with an 800 um2 pair and W/L 20/20 loads; 314 uV and 1.76 pF on VREF with a 1120 um2 pair. A pair of two W/L 20/20 in series (moderate inversion, to screen the gate from the substrate) gave 1.49 pF and no better offset.
- Kept: two W/L 10/20 in series for each load (strong inversion, their share of the offset halved), the pair at 800 um2: 210 uV with the final bench bias.
- The capacitance on VREF in the hold state (buffer_noise, 10 kHz): 1.29 to 1.48 pF, of which about 0.37 pF is the filter's resistor string; about 1 pF was the aim. Not met.

### Kick settling at the slow and hot corners
- Seen (buffer_kick): 6.0 to 6.3 us at tt with ten sink units and 20 pF at X.
- Tried: thirteen sink units (the follower's pole at 100 pF), X's capacitor from 100 to 72 um square with 4 to 12 resistor units in series: at best 3.5 to 4.8 us at tt, but every set missed somewhere, 5.3 to 8.7 us at ss_cold or ff_hot with 100 pF.
- Cause: the 7 mV dip at 100 pF (55 mV at 10 pF) saturates the pair, which charges X's capacitor; VREFBUF overshoots by about 1.5 mV and rings out with the loop's slow pole (ff_hot, 125 C: +1.5 mV at 2 us, -0.14 mV at 7 us).
- Kept: 82 um square and nine units: 4.4 to 6.3 us at tt, 6.1 to 7.6 us at ss_cold, 3.4 to 7.4 us at ff_hot. Not met.

### Noise from 1 kHz to 100 kHz
- Seen (buffer_noise, tt): 35 to 37 uV at 27 C against 35 uV; the kit gives the pair about three times 4kT(2/3)/gm of channel noise (throw-away deck with per-device noise at 30 kHz: 50 and 39 nV/rtHz from the two pair halves, 76 nV/rtHz in all).
- Tried: six tail units: 35.3 uV at tt, but the offset drift and sigma above got worse; dropped. S3 at W=2 um (its channel noise) kept.
- Kept: 30.1 to 40.2 uV at -40 and 27 C over the corners (36.3 uV at tt, 27 C), 39.0 to 44.8 uV at 125 C; from 10 Hz to 100 kHz 74.8 to 84.0 uV against 80. Not met. The core's noise is added as its tt, 27 C spectrum at every corner and temperature.

### Detector threshold and convergence from zero
- Seen (throw-away deck, S swept): the first Schmitt trigger on S fell at 0.27 to 0.35 V and rose at 0.94 to 1.09 V, so S's rest at 0.27 V was marginal and its 0.73 V return never reset the timer.
- Fix: weaker hysteresis: falls at 0.34 to 0.48 V, rises at 0.59 to 0.73 V over the three corners and -40 to 125 C; the 0.73 V return resets the timer with as little as 4 mV to spare (ff_hot, -40 C), and the release comes 35.5 us or more after the last fall (ff_hot, -40 C).
- A single L=20 um NMOS in its feedback failed the first time point of every transient from zero at ss, -40 C ("timestep too small"); two L=10 um in series pass.

## CI time: the solver and the step limits
Figures from `signoff sim signoff/loubri.toml BENCH --corner C --at temp=T --samples S -j 1` (extracted core, schematic op-amp, trim and start-up cells) at tt 27 C, ss_cold -40 C and ff_hot 125 C, samples 2 for falsestate and startup at tt and ss_cold; the tree before against each change, every printed figure.
- KLU in place of the default solver (`.option klu`): the DC benches (trim, drift, model) and the loop bench gave the same figures to 1e-5 ppm/C and 1e-6 percentage points, in 40 to 70% less CPU time. Kept.
- KLU in the false-state bench: escapes within 0.05 us, every held and start-up-less state the same but V(B) of the held zero state (-0.2827 to -0.2828 mV at ff_hot, -40 C), also at tt and ss_cold at 125 C and over 4 samples at ff_hot, -40 C. 15 to 25% less at tt and ss_cold with two samples, 44% at ff_hot, -40 C with four, but the 125 C runs take under half: ff_hot 385 to 171 s, tt 44 to 24 s, ss_cold 39 to 20 s. Kept.
- KLU in the start-up and power-down benches: not kept. Start-up at ss_cold, -40 C moved by 0.89 us at code 31 (25.36 to 24.47 us), and the wake at code 63 at tt by 0.39 us (23.40 to 23.79 us). The whole wake trajectory moved by about 0.3 us, not just the last crossing of the 1% band, so these figures carry a few tenths of a microsecond of numerical noise. Taken later, with the buffer in the top, for every transient and AC deck as well: the noise is under a microsecond against limits of 50 us with 15 us or more to spare.
- Step limits (TMAX) of 0.5 and 1 us in place of 0.2 and 0.5 us, with KLU: not kept. In the false-state bench the resistor-only state without the start-up cell went elsewhere (V(B) 675.6 to 449.0 mV at tt), and the escape from the resistor-only state moved by 2.6 us at tt and 8.7 us in a sample, so that state is marginal. Start-up moved by up to 2.5 us (ss_cold, code 63), the wake by 1.35 us and the PD current by 3%.
- Where the 125 C CPU time goes, ff_hot: the false-state bench's zero state (1 ms ramp) spends about 65 s of its 67 s in the first 3 us, at a few mV of supply (79,000 Newton iterations for 2,966 time points, 730 rejected, in a copy of the deck run to 3 us). The power-down bench's ramp case with PD held takes steps of a few ns in the same way between 1 and 2 us, at 0.2 to 0.4 V of supply (5,525 of its 7,855 points; 620 s for the whole bench there). Newton's iteration limit (`itl4=50`) made no difference in that copy; `method=gear` took a quarter off it but moves every figure, so we did not try it on the benches. Open.
- The op-amp bench's `dc temp` sweep as one operating point a temperature: the same figures at tt, ss_cold and ff_hot in 30 to 40% less time, but in a mismatch sample the offset change moved from 9.909 to 9.958 uV (that sample's figure is read by no row). Not kept.

## Buffer, second pass
Figures from the schematic of loubri_buffer on the design benches in signoff/loubri.toml, bias from the benches' copy of the core's output group; runs `signoff sim signoff/loubri.toml BENCH --corner C --samples 0 --at temp=-40,27,125 -j 1` at tt, ss_cold and ff_hot, with the cell's sizes changed between runs. A kick time is the worse of the three temperatures unless one is named.

### Where the kick's time went
- Seen (buffer_kick, first cut): after the dip VREFBUF overshoots (1.3 mV at 100 pF, 9.5 mV at 10 pF, ss_cold, 125 C) and decays with a time constant of 1.3 to 2.6 us.
- Cause: with the zero, the loop's slow pole sits at 1/(Cx (Rz + 1/gm1)); at tt, 27 C the pair's gm1 is 14.3 uS, so 1/gm1 (70 kohm) adds to Rz (91 kohm) and the tail is about 2.2 us long. The follower's gm (104 uS at 4.8 uA) sets the pole at 100 pF (165 kHz), which keeps Cx and Rz large.

### Cx and Rz again, with fifteen sink units
- Tried, sink units on IB: Cx 72 um square and nine units: 7.5 us (tt, 125 C); 66 um and twelve units: 6.4 us; 60 um and fifteen units: the phase margin at 10 pF fell to 17 to 36 deg at -40 C. Dropped.

### Sink gates coupled to VREFBUF
- Tried: the sinks' gates (GS) on IB through a resistor and a MIM capacitor from VREFBUF onto GS, so that above the corner the sinks pull harder as VREFBUF rises and the output conductance adds the sinks' gm (89 uS at tt, 27 C) to the follower's, for no current.
- An NMOS at VDD's gate (W/L 0.42/20) as the resistor: the bench's operating point failed at ss_cold ("timestep too small", NaN on the bias line). Forty res_high_po units (0.4 Mohm) in its place converge.
- With Cx and Rz of the first cut (Cc 5 pF, thirteen sinks): 7.3 us at tt, 27 C, worse, as the slow pole did not move. Retuned (Cc 10 pF): six tail units with Cx 60 um and seven units gave 4.9 (ss_cold) to 6.4 us (tt), but the ac bench's offset at ff_hot went from 9.5 uV at -40 C to 38.7 uV at 125 C, a change of 29 uV, as in the first cut; dropped. Four tail units, fifteen sink units, Cx 52 um and thirteen units: 5.3 us (ss_cold, 125 C); Cx 48 um and fifteen units: 4.7 and 4.9 us at worst. With the start-up fixes below: Cx 44 um and seventeen units, 4.65 us (phase margin 62.5 deg at 100 pF); 46 um and nineteen units, 5.8 us at 10 pF (ff_hot, -40 C), the jump of X through the larger Rz; 46 um and seventeen units, 4.49 us. Kept.

### Start-up with the coupled sink
- Seen (buffer_startup, ss_cold, -40 C): 71.8 us to 1% against 38.1 us for the first cut.
- Cause: on a slow rise of VREFBUF the capacitor lifts GS by R Cc dV/dt (62 mV), the sinks draw about 25 uA, the follower's current stops at the same 25 uA in its series PD switch (W=4 um), and VREFBUF climbs at 13 mV/us.
- Tried: ten and twenty resistor units: 47.4 and 56.5 us. A PMOS clamp on GS (W=20 um, L=0.5 um) driven from a comparison of a quarter unit on GS against 1.5 quarter units: 47.8 us; at W=100 um: 50.0 us, as X now ran to the rail (1.45 V) and VREFBUF overshot to 0.81 V. An inverter from the comparison onto an NMOS pull-down latched: 89.5 us at tt, 27 C, and the kick never settled at tt, -40 C. The comparison's excess mirrored onto an NMOS pull-down, with a second clamp for GS falling: 44.7 us, 34.5 us with the wider PD switch below, but the phase margin at 100 pF fell to 33 and 31 deg at tt and ff_hot, 125 C, and the supply current with PD high reached 414 and 554 nA there; dropped. The second clamp alone moved 48.1 us to 45.7 us. The PD switch at W=12 um alone: 42.8 us.
- Kept: the simple PMOS clamp and the PD switch at W=12 um: 32.9 to 33.9 us over the three corners and temperatures.

### Offset change at ff_hot, again
- Tried (buffer_offset, ff_hot): the NMOS cascode's bias stack at L=12 um: 24.5 uV; at L=20 plus 10 um in series: 31.4 uV; its PMOS source at W=1.5 um in place of 2: 22.6 uV; X's PD switch at L=16 um: 22.8 uV. Against 22.7 uV kept. Not met by 2.7 uV.

### Result
Runs `signoff sim signoff/loubri.toml BENCH --corner C --samples 0 --at temp=-40,27,125 -j 1`, BENCH buffer_kick, buffer_ac, buffer_noise, buffer_startup, buffer_idd, buffer_offset; kick in us, phase margin in deg, PSRR in dB, noise in uV (own, 1 kHz to 100 kHz), capacitance on VREF in pF (hold state).

| corner | T (C) | kick 10 pF | kick 100 pF | PM 10 pF | PM 100 pF | PSRR DC | PSRR 100 kHz | noise | C on VREF | start-up to 1% (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.24 | 2.56 | 105.2 | 74.6 | 86.9 | 57.3 | 22.0 | 1.37 | 33.7 |
| tt | 27 | 2.78 | 3.01 | 100.9 | 72.4 | 88.3 | 55.6 | 27.1 | 1.36 | 33.6 |
| tt | 125 | 2.98 | 3.70 | 95.7 | 68.8 | 89.2 | 53.1 | 34.6 | 1.34 | 33.2 |
| ss_cold | -40 | 3.68 | 3.16 | 108.3 | 78.3 | 85.4 | 54.1 | 21.5 | 1.46 | 33.9 |
| ss_cold | 27 | 2.82 | 3.66 | 104.2 | 76.4 | 86.6 | 52.4 | 26.5 | 1.45 | 33.9 |
| ss_cold | 125 | 3.34 | 4.47 | 99.0 | 72.9 | 87.6 | 50.0 | 34.0 | 1.44 | 33.5 |
| ff_hot | -40 | 2.67 | 2.08 | 102.1 | 70.7 | 87.6 | 60.2 | 22.7 | 1.29 | 33.5 |
| ff_hot | 27 | 2.52 | 2.46 | 97.7 | 68.4 | 89.0 | 58.7 | 27.6 | 1.27 | 33.4 |
| ff_hot | 125 | 2.60 | 4.49 | 92.4 | 64.6 | 89.6 | 56.2 | 35.2 | 1.26 | 32.9 |

- Load regulation 1.9 to 4.1 uV. The planted fault buffer_zero_shorted (X's capacitor on X) gives 31 to 38 deg at 100 pF. Offset change from -40 to 125 C: 15.9 uV (tt), 16.4 uV (ss_cold), 22.7 uV (ff_hot), not met at ff_hot. Offset sigma over 20 samples at tt, 27 C: 210 uV (`--samples 20`).
- Supply current with the filter (buffer_idd): 8.12 uA at tt, 27 C (7.30 uA in the first cut), 6.80 to 9.72 uA over the corners; with PD high 0.87 nA at tt, 27 C (0.59 nA in the first cut), 28 nA at ff_hot, 125 C.
- Kick within 5 us everywhere, 4.49 us at worst (ff_hot, 125 C, 100 pF; 4.47 us at ss_cold, 125 C), so the 4.2 us aim is missed. The noise and the capacitance on VREF did not move (26.7 uV and 1.38 pF at tt, 27 C with the first-cut cell on the same bench): both still miss their aims.

## Buffered output in the macro
Figures from the extracted core with the buffer, filter, op-amp, trim and start-up cells as schematics; runs `signoff sim signoff/loubri.toml BENCH --corner C --samples 0`, or a throw-away copy of a run's deck where named.

### Temperature sweeps that no longer converged
- Seen (trim, tt): every point of the temperature sweep away from 27 C failed Newton, gmin and source stepping and fell to ngspice's transient operating point, which left the timer in its hold state at -25 to -15 C (VREFBUF 1.02 mV off VREF) and took 34 such points a sweep.
- Cause: the detector's Schmitt trigger. S rests at 0.27 to 0.33 V, inside its hysteresis at -40 C (0.33 V at tt), so the DC solution had two logic states; and a point more than about 20 C from the 27 C nodeset needs stepping, which the latch defeats (copies of the deck: 22 and 32 C converge straight, 7 and 67 C too, -3 C needs gmin stepping).
- Fix: a plain inverter on S, no hysteresis: it trips at 0.47 to 0.60 V over the corners and -40 to 125 C (throw-away deck, S swept), clear of S's rest and under its 0.73 V return; and the sweep walks out from 27 C in legs of 20 C, each deck from the last point of the one before. The -40 and 125 C code sweeps start from the nominal code's legs, as a point from scratch there failed source stepping at ss_cold.

### Leakage on the filter's node
- Seen (trim, tt): the buffer's offset, VREFBUF less VREF, went from 18 uV at -40 C to -953 uV at 125 C; VREFBUF drifted 9.9 ppm/C against VREF's 3.3.
- Cause: the switches' junctions on the 16 Mohm node between RF and CF, NMOS to VSS and PMOS to VDD, each 0.75 to 1 V reverse biased: about 60 pA through RF when hot.
- Fix: S1, S2 and S3 as PMOS alone, each in a well on VREFBUF, so that their junctions sit at the buffer's offset: 16.3 uV of change from -40 to 125 C and 3.5 ppm/C at VREFBUF (tt).

### Supply current with PD high
- Seen (powerdown, tt, 27 C): 17.1 nA against 1 nA; an operating point with PD high gave 0.73 nA.
- Cause: with the start-up string cut, S climbs towards VDD through a pull-up of pA for milliseconds, through the detector inverter's trip, where the inverter conducts.
- Fix: a PMOS that PD opens atop the inverter's PMOS stack and an NMOS that PD closes on its output: 0.88 nA.

### The buffer's loop read through its inverting input
- Seen (loop): Tian's probe on the wire into the buffer's inverting input gave a loop gain of -52000 at 0.01 Hz, a positive feedback that the margins refuse.
- Cause: a second return from VREFBUF into the buffer's other input, through the off switch S2 and the switches' wells on VREFBUF into the 16 Mohm node (6.6e-5 of VREFBUF at 0.01 Hz), which times the buffer's gain of 21500 is 1.4. With both inputs in the loop the net gain stays negative feedback.
- Fix: the probe between the buffer's output stage and VREFBUF, so that every return is inside it: 73.8 deg at 100 pF, 107 deg at 10 pF (tt, 27 C). The deck's `reset` before the buffer's runs also restored the op-amp probe's AC source; it is set to zero after the reset.

### The normal-state window at ff_hot
- Seen (drift, startup, powerdown at ff_hot): 44.3 to 45.0 uA against the window's 2 x 22 uA.
- Cause: the buffer's 8 uA in a window set for the core alone.
- Fix: the window's design current at 30 uA (60 uA allowed), still under the 94 to 100 uA of the GATE-low state (falsestate bench, tt).

### VREF's start-up peak from the load on S
- Seen (startup, ff_hot, -40 C, code 0): VREF peaked at 0.837 V against our 0.83 (0.812 V before the buffer).
- Cause: the filter's detector inverter (two W=2 L=1 NMOS and two W=0.42 L=8 PMOS gates, about 11 um2) on the start-up cell's S slowed S's fall, so the GATE pull-down stayed on longer. In a copy of the deck with S taken through an ideal buffer: 0.803 V.
- Fix: one lvt NMOS of W=0.42 L=0.5 on S against a PMOS load with its gate on VSS (trips at 0.55 to 0.64 V over the corners and -40 to 125 C, throw-away deck, S swept): 0.806 V.

### Noise at VREFBUF when hot
- Seen (noise, every corner): from 1 kHz to 100 kHz, 26.2 to 29.5 uV at 27 C and 33.8 to 35.5 uV at 125 C, 35.5 at ff_hot against 35; from 10 Hz to 100 kHz, 62 to 77 uV against 80.
- The filter's corner moved from 1 kHz (16 Mohm, 10 pF) to about 500 Hz (20 pF): the first cut's own bench, with the core's spectrum typed in, gave 39.0 to 44.8 uV at 125 C with 10 pF. At 27 C the macro's figure (27.4 uV at tt) is nearly the buffer's own (27.1 uV on its own bench), so CF no longer helps; the buffer's pair current does, and six tail units cost offset drift and sigma (first cut).
- Not met at ff_hot and 125 C by 0.5 uV; in the pending list.

### The buffer's offset sigma on the macro
- Seen (trim, 20 samples, tt): VREFBUF less VREF, sigma 317 uV, mean -6 uV, -493 to +589 uV, against 300; the buffer's own bench gave 210 uV over its own 20 samples on the first-cut cell.
- Not met; in the pending list with the attempts of the first cut.

### Operating points that fell to the transient fallback
- Seen (kick, CI run, ss_cold, 27 C; and sf_cold_hv, -40 C at the crossings): the deck's DC point failed Newton, gmin and source stepping even with the run-state nodeset, and ngspice's transient operating point (10 us by default) left the timer in its hold state; the bench refuses that state, so the run had no value.
- Fix: `optran 1 1 1 0.5u 300u 0` in the operating-point decks (psrr, noise, kick): the fallback runs 300 us from the supply, past the timer's release at every corner. The same run's deck then read HOLD at -1.8 mV (run state) and a kick recovery of 3.73 us.

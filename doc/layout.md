# Drawn core

The cell loubri_core is drawn flat by one klayout.db script, `$PYTHON_EXE layout/loubri_core.py`, which writes build/gds/loubri_core.gds. It places the kit's fixed pnp cell (sky130_fd_pr__pnp_05v5_W3p40L3p40) and draws the pfet_01v8_lvt units (W=0.5 L=8) and res_high_po units (w=1 l=30) from layers. Every strap is placed by the script. The unit counts sit in one table at the top of the script, one line a group (name, nets, count), and follow cells/loubri_core.sp. A change of a DAC, MBIAS or degeneration count, of a stack's length or of a resistor group's far-end branches is a one-line edit there. Rows, columns, interleaving and straps follow from the table.

The cell is 142.78 x 418.79 um, 59795 um2 (`make layout` and the area figure of `signoff run signoff/loubri_core.toml` in the CI run named in the README). It holds 283 MOS units, 232 resistor units and 49 pnp cells. The buffer's bias group MBUF (ten units, woven with MBIAS in the bias family) and its string RSBUF (48 units, beside RS) came with the buffered output; the coordinates in the floorplan table below are from the cell before them (131.02 x 407.69 um) and were not measured again.

![drawn core](layout.png)

The picture is made by `$PYTHON_EXE layout/plot.py` from the GDS.

## Floorplan

| group | where | arrangement |
|---|---|---|
| port trunks | left edge, x 0 to 45 um | one met4 line a net, full height, port labels at the top |
| Q2, QB, Q1, dummies | bottom, y 0 to 47 um | 7 x 7 kit cells on a 6.7 um pitch |
| all resistors | middle, y 49 to 264 um | 4 rows of 52 slots on a 1.27 um pitch, 42 to 50 units a row, dummies filling each end (1 to 5 a side) |
| MA, MB, MO, DAC, MBIAS | top, y 265 to 407 um | 4 columns of 72 to 82 slots on a 1.5 um pitch, channel along x |

- Columns alternate in x, so that neighbours share a met2 bus bundle (sources on one side, drains on the other). The mirrored columns sit half a pitch higher, so the two columns' straps into a shared bundle never meet.
- Every unit's gate is on GATE, one met1 spine a column. Below the columns, a met3 header line for each net leads to the trunks.
- The drain bundles carry E1f, DK0 to DK5 and an SD line beside the mirror drains (SD for the stacks' source ends, below).
- A DAC stack sits on consecutive slots of one column. It zig-zags from its DK end upwards, so that each inner node joins two neighbouring units on one side, in li1 and met1. A stack of two or four units thus ends on the drain side, on the bundle's SD line. No stack straddles a tap row.
- Resistor series straps and outputs are met2 tracks in the channels between rows, assigned by the left-edge rule. Eight internal nodes whose ends land in different channels go through met4 jumpers at the array's left edge.
- RSD is four units in series from VDD, then two in series beside one, to SD. The table gives it as far-end branches of two and one units; RP's are four of one.

## Matching

- Bipolars. Q2 sits at the centre. QB's 24 units fill the 5 x 5 square around it. Q1's 4 units sit at the midpoints of the outer ring, so their centroid is the centre, and the other 20 ring cells are dummies (emitter, base and collector at VSS). Every base and collector ring is joined in li1 to a met1 grid on the cell edges. Tap strips join neighbouring collector rings (their gap of 0.26 um is under difftap.3). The grid returns to the VSS trunk through one strap a grid line.
- Resistors. Every unit has the same w, l and orientation, in one array. Each row has one to five dummies at each end, with both heads at VSS. Each group gets its own symmetric share of every row. Within a family (R0A/R0B, RDA/RDB, RSA/RSB/RSO) the units alternate unit by unit (a b a b), and the families are spread along each row in proportion to their counts. Odd rows are reversed. The centroid offsets, and the linear gradient that would move each ratio by a tenth of its sigma (0.41% a unit), are in the table below. All offsets come from the slot map that the script's build() returns (unit centres, distance between the groups' centroids), recomputed for this layout.

| ratio | centroid offset | gradient for a tenth of sigma |
|---|---|---|
| R0B/R0A | 0.13 um | 83 %/mm |
| Rout/R0 | 1.24 um (21 units over 4 rows) | 8.4 %/mm |
| RP/R0 | 0.73 um | 19 %/mm |
| Rd/R0 | 0.19 um | 81 %/mm |
| RSB/RSA, RSO/RSA | 0.13, 0.25 um | 144, 72 %/mm |
| RSD/RSA | 10.98 um (7 units over 4 rows, 2 2 2 1) | 2 %/mm, a static error in the DAC's share that the 27 C trim takes out |

- Mirror. Each column has a run of 36 MA, MB and MO units in the order ABOABO, reversed in odd columns, so that the three groups share one centroid in both x and y. The DAC units (fixed and binary) and MBIAS sit beside the run, half below and half above, on the same gate line. They are woven by count, a stack counting as one piece and staying whole. Each group's units or stacks are shared symmetrically over the columns where the count allows: bit 3's six units go 1 2 2 1, bits 0 to 2 (three stacks or units) sit in the first three columns. The columns hold 80, 82, 82 and 72 slots. Each column ends in a dummy (gate, source and drain at VDD) and an n-tap row. Tap rows leave at most ten units between them.

## Wiring and ports

- The op-amp inputs have their own trunks. A is taken at Q2's emitter by a met3 track of its own, and B at the first head of RP. MA's current reaches Q2 on a separate force trunk, and MB's reaches the B node the same way.
- The fixed DAC drains reach Q1's emitters on their own trunk (E1f). The trim cell returns the steered binary currents through the E1 port, so E1 is labelled on E1f too. The Rd ends meet Q1 on the E1 trunk, which carries no DAC current.
- The binary drains DK0 to DK5 have their own trunks and ports.
- The emitter and ground trunks sit nearest the arrays. The two op-amp inputs are kept apart, with E1 between them, and VREF sits between emitter lines, away from GATE and VDD.
- Chains that end on E1 or EQB run from the top row down, so those ends land in the channel beside the bipolar array.
- Emitter and ground tracks in the resistor channels are 1.2 um met2, doubled in met3.
- Ports are labelled on their met4 trunks in the top cell, in the schematic's port order (VDD VSS GATE A B EQB E1 VREF IB DK0 to DK5). The trunks' order across the cell follows the wiring rules above rather than this list.

## Wiring resistance

Extraction is capacitance only, so we estimate by hand the resistance of each emitter, base and ground line. Sheet values are the kit's typical ones (ngspice r+c parameters): met1 and met2 0.125, met3 and met4 0.047 ohm/sq. The doubled channel tracks come to 0.034 ohm/sq. Lengths and widths come from the script's geometry. Via arrays have 6 or more cuts and add under 1 ohm each. The scale is the one of the design review, R19: 10 to 20 ohm on such a line costs 1 to 2 ppm/C.

| line | pieces | estimate | current | at R19's scale |
|---|---|---|---|---|
| Q2 emitter to op-amp input A | met3 46.8 x 0.73 um, then the A trunk | 3.0 ohm to the trunk | op-amp input only | none |
| Q2 emitter to the R0A heads (A force) | met3 44.1 x 0.73, met4 28 x 2, channel 25 x 1.2 | 2.8 + 0.7 + 0.7 = 4.2 ohm | IP, about 1.3 uA | 0.4 to 0.8 ppm/C, in series with R0 |
| QB emitters to the RP ends (EQB) | 4 rows of met3 52 x 2.9 in parallel, met4 19 to 141 x 3, channel 54 to 70 x 1.2 | 0.2 + 0.3 to 2.2 + 1.5 to 2.0 = 2.0 to 4.4 ohm | IP | 0.2 to 0.9 ppm/C, in series with RP |
| Q1 emitters to the Rd ends (E1) | met3 48.5 x 2.9 (rows 0, 6) or 68.6 x 0.73 (row 3), met4 14 to 54 x 2, channel 69 x 1.2 | 0.8 to 4.4 + 0.3 to 1.3 + 2.0 = 3.1 to 7.7 ohm | the Rd currents only, the fixed and steered DAC currents are on E1f | 0.3 to 1.5 ppm/C |
| bases and collectors to the VSS trunk | li1 rings into the met1 grid (1 um lines, 6.7 um cells), 8 met2 straps 1 x 12 um | grid under 1 ohm from the centre cell, straps 0.2 ohm in parallel | all emitter currents, about 8 uA | 0.1 to 0.2 ppm/C |
| VSS trunk to the R0 and Rout ground ends | met4 up to 252 x 3, channel 76 x 1.2 | up to 3.9 + 2.2 = 6.1 ohm | R0A, R0B and Rout currents | 0.6 to 1.2 ppm/C |

IP comes from the core_ptat bench on the schematic at tt (83.2 mV across 6.25 units of 10.1 kohm). Q1's current and the ground total are the architecture's budget figures. None of these lines was simulated with its resistance. The estimates stand against the drift budget of 20 ppm/C.

## Checks

`signoff run signoff/loubri_core.toml` ends SIGNOFF PASS. DRC has zero errors in the kit's KLayout deck and in Magic's full rules, LVS matches 486 devices and 15 ports, and the extracted layout carries 4486 fF of wiring. The whole run takes 9 to 10 s and `signoff extract signoff/loubri_core.toml loubri_core` about 3 s.

The row core_ptat runs benches/core_ptat.sp on the core alone. GATE comes from an ideal loop through 10 kohm that holds A and B equal. The loop rests at 0 V, so the zero and resistor-only states are no equilibria. The code is 31: DK0 to DK4 go to E1 and DK5 to ground, each through 1 kohm for the trim cell's switches. The row holds the PTAT voltage across RP over the thermal voltage, which is ln 24 = 3.178 for equal emitter currents.

| corner | ptat_ln, schematic and extracted | PTAT voltage | VREF at code 31 |
|---|---|---|---|
| tt | 3.2175 | 83.2 mV | 0.7494 V |
| ss_cold | 3.2208 | 64.7 mV | 0.7504 V |
| ff_hot | 3.2210 | 110.5 mV | 0.7485 V |

These are the figures of `signoff sim signoff/loubri_core.toml core_ptat --corner CORNER`, with and without `--schematic`. The bench is DC, so both netlists give the same figures. The steered DAC left ptat_ln where it was, so the limits stay 3.19 to 3.25. One QB unit more or less moves the figure by 0.042.

The extracted wire loads are larger than the estimates that the schematic carried before the core was drawn. Each figure is the sum over all capacitors on the net in the netlist of the sign-off run (build/signoff/loubri_core/netlists/loubri_core.spice), with the old estimate in brackets: GATE 445 fF (50), A 261 fF (20), B 271 fF (20), E1 286 fF (30), EQB 206 fF (10), VREF 201 fF (20). Coupling is 45 fF between A and B, 18 fF from VDD to VREF and 1.9 fF from GATE to VREF. Each DK line carries 146 to 167 fF, of which about 2.3 fF couples to A.

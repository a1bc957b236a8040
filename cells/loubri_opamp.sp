.subckt loubri_opamp VDD VSS INP INN OUT IB PD

* BIAS
* diode, two units: every bias current is a count of these
XMD1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, twelve units, 6 IB: the load node's pole, which sets the start-up tail
* on IB itself: the first stage is biased as soon as MBIAS conducts
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT8 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT9 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT10 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT11 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT12 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK FILTER
* 200 kohm, 3.2 pF and the sink gates: pole near 140 kHz
* slower costs supply rejection at 100 kHz, faster costs gain margin (MBIAS's negative conductance at GATE)
XRF1 IB NB VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCF NB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* INPUT PAIR
* W/L 120/20, 2400 um2 a side, weak inversion: 111 uV offset sigma a side
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=20 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
XM2 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=20 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96

* LOAD
* seven 28/8 in series, 1568 um2 a side: about 80 uV offset sigma a side at the input
* lvt: pair VDS margin when cold
XM3_1 L3_1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM3_2 L3_2 D1 L3_1 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM3_3 L3_3 D1 L3_2 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM3_4 L3_4 D1 L3_3 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM3_5 L3_5 D1 L3_4 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM3_6 L3_6 D1 L3_5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM3_7 D1 D1 L3_6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM4_1 L4_1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM4_2 L4_2 D1 L4_1 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM4_3 L4_3 D1 L4_2 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM4_4 L4_4 D1 L4_3 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM4_5 L4_5 D1 L4_4 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM4_6 L4_6 D1 L4_5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32
XM4_7 X D1 L4_6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=8 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32

* SECOND STAGE
* two units, W/L 1 at 6 IB: the load's current density, no systematic offset
XM6_1 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_2 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, twelve units, 6 IB
XM7_1 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_2 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_3 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_4 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_5 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_6 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_8 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_9 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_10 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_11 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_12 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* about 65 kohm: zero on the second pole
XRZ X XZ VSS sky130_fd_pr__res_high_po w=1 l=200
* about 11.6 pF: damps the ringing after the clamp lets go
XCC OUT XZ sky130_fd_pr__cap_mim_m3_1 w=76 l=76

* BIAS-LOST CLAMP
* while IB carries less than the pull-up (0.08 to 0.2 uA), X is tied to D1:
* M6 then runs at the load's density against the sink, so the sink never has GATE alone
* detector on IB, not NB: released as soon as MBIAS conducts
XCN1 Y IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2 Y IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up, four in series
XCP1 Y VSS YP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 YP1 VSS YP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 YP2 VSS YP3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP4 YP3 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter, L=1u: a short one leaks 0.24 nA at tt, 27 C, in power-down
XCN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP5 Z Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* GATE pull-down while clamped: with no bias GATE falls until MBIAS conducts and the clamp lets go
* three L=8u in series: MBIAS peak under 2x at ff, high R, -40 C; one L=20u fails the start-up run's first step
XGP1 OUT Y NGP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2 NGP Y NGP2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP3 NGP2 Y NGP3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* opened by PD, late: with IB at VSS the clamp turns on and would fight the GATE pull-up
* L=2u: off leakage when hot; on, a small part of the three L=8u
XGP4 NGP3 PDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch X to D1, lvt W=2u: holds X to D1 when cold, with the pair pulling X down
XCS X Z D1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
* input inverter, PDB high while running
* L=1u: off leakage, as the clamp's inverter
XPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* GATE to VDD: every mirror, bias and DAC unit off
* W=1u L=0.5u: beats the second-stage sink until NB falls
XPG OUT PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IB to VSS: tail, sink and clamp detector off
* L=1u: off leakage from IB when hot
XPB IB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WAKE DELAY
* PDD is PDB some 5 us late after PD falls: with the supply up, the clamp's pull-down waits
* until the op-amp has its bias, not dragging GATE under its point while X sits at D1
* L=1u: off leakage, as the clamp's inverter
XWN PDD PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up, four in series: the clamp's 0.08 to 0.2 uA
XWP1 PDD PD WP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP2 WP1 PD WP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP3 WP2 PD WP3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP4 WP3 PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.8 pF to VDD, not VSS: PDD follows a supply ramp with PD low
XCW PDD VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRES
CW1 X VSS 5f
CW2 OUT VSS 20f
CW3 TAIL VSS 5f
.ends loubri_opamp

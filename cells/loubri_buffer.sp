.subckt loubri_buffer VDD VSS INP INN OUT IB PD

* BIAS
* diode, two units of W/L 4/8: IB from ten MBUF units in the core, about 0.74 uA at tt
XMD1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, four units, 2 IB
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* a quarter unit into a PMOS diode, twice that into a stack on TAIL:
* VC sits one strong-inversion VGS above TAIL, so the pair's VDS tracks its own VGS
XMNB PB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC VC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 1/48: strong inversion at 0.17 uA; the pair's VDS 0.20 to 0.27 V
XMA VC VC TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS cascode gate: half a unit into a strong-inversion diode, 0.9 to 1.15 V below VDD
* the stacked loads get 0.36 to 0.52 V: at their edge they turned the levels of X and D1 into offset drift
XMNP VPC IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* W/L 40/20, 800 um2 a side: offset against the input capacitance on VREF
XM1 C1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 C2 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* CASCODES
* weak inversion, low VGS: headroom for the load at 1.62 V
XMC1 D1 VC C1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMC2 X VC C2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* LOAD
* two W/L 10/20 in series a side, 400 um2, strong inversion: its gm, and so its share of the offset, stays low,
* and its VSG keeps the cascode saturated when hot
* gates on the cascode's drain (wide swing): both loads at the same VSD, whatever X does
XM3A L3 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3B S3 D1 L3 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4A L4 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4B S4 D1 L4 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascodes: gain and supply rejection
XMQ3 D1 VPC S3 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMQ4 X VPC S4 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* OUTPUT STAGE
* NMOS source follower, drain on VDD: VREFBUF does not follow the supply
* native, W/L 20/0.9 (its longest L), weak inversion: VGS near zero, room for the cascoded load at 1.62 V
XMF FD X OUT VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.9 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* native cascode on its drain: the follower's own gm/gds passed VDD at 100 kHz (about 30 dB)
XMK VK VF FD VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.9 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* its gate one lvt VGS above OUT, from a quarter unit: 0.34 to 0.41 V across the follower
XMPF VF PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDF VF VF OUT VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, fifteen units, 7.5 IB, gates on GS: with the coupled gate, the pole at 100 pF
XMS1 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS9 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS10 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS11 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS12 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS13 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS14 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS15 OUT GS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK GATE
* forty units, about 0.4 Mohm, from IB: the sinks' DC level
XRS1 IB GS1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS2 GS1 GS2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS3 GS2 GS3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS4 GS3 GS4 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS5 GS4 GS5 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS6 GS5 GS6 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS7 GS6 GS7 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS8 GS7 GS8 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS9 GS8 GS9 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS10 GS9 GS10 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS11 GS10 GS11 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS12 GS11 GS12 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS13 GS12 GS13 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS14 GS13 GS14 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS15 GS14 GS15 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS16 GS15 GS16 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS17 GS16 GS17 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS18 GS17 GS18 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS19 GS18 GS19 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS20 GS19 GS20 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS21 GS20 GS21 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS22 GS21 GS22 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS23 GS22 GS23 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS24 GS23 GS24 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS25 GS24 GS25 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS26 GS25 GS26 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS27 GS26 GS27 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS28 GS27 GS28 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS29 GS28 GS29 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS30 GS29 GS30 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS31 GS30 GS31 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS32 GS31 GS32 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS33 GS32 GS33 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS34 GS33 GS34 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS35 GS34 GS35 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS36 GS35 GS36 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS37 GS36 GS37 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS38 GS37 GS38 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS39 GS38 GS39 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS40 GS39 GS VSS sky130_fd_pr__res_high_po w=1 l=30
* about 10 pF from OUT, four times the sinks' gates: above 30 kHz they follow OUT,
* so the sinks pull harder as OUT rises and the output conductance nearly doubles
XCS OUT GS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* CLAMP
* a quarter unit on GS against 1.5 quarter units from PB: N falls once GS is nVT ln 1.5 up,
* so a slow rise of OUT (start-up) does not turn the sinks against the follower
XMCS N GS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP N PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* clamp
XMCL VSS N GS VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* COMPENSATION
* dominant pole at X, about 4.4 pF to VSS: X stays still when VDD moves
XCX XZ VSS sky130_fd_pr__cap_mim_m3_1 w=46 l=46
* seventeen units, about 170 kohm: zero near 210 kHz; Cx (Rz + 1/gm1) sets the kick's slow tail
XRZ1 X XZ1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ2 XZ1 XZ2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ3 XZ2 XZ3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ4 XZ3 XZ4 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ5 XZ4 XZ5 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ6 XZ5 XZ6 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ7 XZ6 XZ7 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ8 XZ7 XZ8 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ9 XZ8 XZ9 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ10 XZ9 XZ10 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ11 XZ10 XZ11 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ12 XZ11 XZ12 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ13 XZ12 XZ13 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ14 XZ13 XZ14 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ15 XZ14 XZ15 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ16 XZ15 XZ16 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ17 XZ16 XZ VSS sky130_fd_pr__res_high_po w=1 l=30

* POWER-DOWN
XPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bias and X to VSS, PB and VPC to VDD: every branch off
XOFF1 IB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=8u: its leakage from X is an offset when hot
XOFF2 X PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF3 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF5 VPC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the natives conduct at zero VGS: a series switch opens their drain; L=2u: its leakage when hot;
* W=12u: at W=4u it held the follower near 25 uA in start-up and VREFBUF rose late
XOFF6 VK PD VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=2 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* VREFBUF to VSS
XOFF4 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRES
CW1 X VSS 5f
CW2 OUT VSS 20f
CW3 TAIL VSS 5f
CW4 C1 VSS 5f
CW5 C2 VSS 5f
.ends loubri_buffer

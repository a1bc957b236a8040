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
* sink, thirteen units, 6.5 IB: the follower's gm sets the pole at 100 pF
XMS1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS9 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS10 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS11 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS12 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS13 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* dominant pole at X, about 13.5 pF to VSS: X stays still when VDD moves
XCX XZ VSS sky130_fd_pr__cap_mim_m3_1 w=82 l=82
* nine units, about 91 kohm: zero near 130 kHz, phase margin at 100 pF, kick settling
XRZ1 X XZ1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ2 XZ1 XZ2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ3 XZ2 XZ3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ4 XZ3 XZ4 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ5 XZ4 XZ5 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ6 XZ5 XZ6 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ7 XZ6 XZ7 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ8 XZ7 XZ8 VSS sky130_fd_pr__res_high_po w=1 l=30
XRZ9 XZ8 XZ VSS sky130_fd_pr__res_high_po w=1 l=30

* POWER-DOWN
XPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bias and X to VSS, PB and VPC to VDD: every branch off
XOFF1 IB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=8u: its leakage from X is an offset when hot
XOFF2 X PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF3 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF5 VPC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the natives conduct at zero VGS: a series switch opens their drain; L=2u: its leakage when hot
XOFF6 VK PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VREFBUF to VSS
XOFF4 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRES
CW1 X VSS 5f
CW2 OUT VSS 20f
CW3 TAIL VSS 5f
CW4 C1 VSS 5f
CW5 C2 VSS 5f
.ends loubri_buffer

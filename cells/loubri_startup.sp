.subckt loubri_startup VDD VSS SENP SENN GATE PD S

* BIAS
* runs with no core current
* string cut at its top by PD, W=1u: a few kohm against 2.4 Mohm
XSW RB0 PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 2.4 Mohm: 0.35 to 0.62 uA over the corners, half a grounded-gate pfet's spread,
* so that the pull-down still beats the op-amp at ss and 125 C
XRB1 RB0 RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB12 RB11 NBS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMN NBS NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NBS to VSS in power-down: pull-down and B sink off, not left to the diode's tail
XNP NBS PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK PBS NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP PBS PBS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR
* 4:1 pair in weak inversion trips near n*VT*ln(4)
XMT ST NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA S SENP ST VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSB1 DS SENN ST VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSB2 DS SENN ST VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSB3 DS SENN ST VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSB4 DS SENN ST VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* lvt loads: headroom when cold
XLB DS DS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA S DS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up, I/48: S high with the core off
XPU S PBS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* B SINK
* L=4u: off leakage from B when hot, 0.3 nA at ff and 125 C
XKS SENP S KS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKM KS NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE PULL-DOWN
XGS GATE S KG VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sixteen bias units while S is high: the core is on before the ramp ends
* 5.6 to 10 uA over the corners
XGM1 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM2 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM3 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM4 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM5 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM6 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM7 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM8 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM9 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM10 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM11 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM12 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM13 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM14 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM15 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGM16 KG NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRES
CW1 S VSS 2f
.ends loubri_startup

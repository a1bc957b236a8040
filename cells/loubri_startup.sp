.subckt loubri_startup VDD VSS SENP SENN GATE

* BIAS
* grounded-gate, runs with no core current
* lvt: on early in the supply ramp; three in series, L=60u: about 0.4 uA at tt
XMB1 NBS VSS MB VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 MB VSS MB2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 MB2 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN NBS NBS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* 6 uA at tt, 3.2 to 12 uA over the corners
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

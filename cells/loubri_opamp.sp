.subckt loubri_opamp VDD VSS INP INN OUT IB

* BIAS FILTER
XMD1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 Mohm, 3.2 pF: pole near 50 kHz, below the loop crossover
XRF1 IB NF1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF2 NF1 NF2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF3 NF2 NF3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF4 NF3 NF4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF5 NF4 NB VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCF NB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* tail
XMT1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* W/L=4, 400 um2: weak inversion, offset
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=10 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=10 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* LOAD
* lvt: pair VDS margin when cold; 32 um2 units, their mismatch leads the offset
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 X D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
* six load units and three tails: no systematic offset
* ratios by whole units, so they hold at every corner
XM6_1 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_2 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_3 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_4 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_5 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6_6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_1 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_2 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_3 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_4 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_5 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7_6 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
XRZ X XZ VSS sky130_fd_pr__res_high_po w=1 l=60
XCC OUT XZ sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* BIAS-LOST CLAMP
* with no bias X can sit low and hold GATE at VDD: pull X up until NB is back
* two tail units against a 0.05 uA load: Y stays low when biased, at every corner
XCN1 Y NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2 Y NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP1 Y VSS YP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 YP1 VSS YP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 YP2 VSS YP3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP4 YP3 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP5 Z Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L=2u: off leakage into X when hot
XCS X Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRES
CW1 X VSS 5f
CW2 OUT VSS 20f
CW3 TAIL VSS 5f
.ends loubri_opamp

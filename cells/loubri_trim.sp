.subckt loubri_trim VDD VSS E1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DK0 DK1 DK2 DK3 DK4 DK5 PD

* SUPPLY
* the inverters' supply, cut by PD: twelve short inverters leak 1.45 nA at tt, 27 C
* L=0.5u: off leakage; no DC current while running
XPT VDDT PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 0
* input inverter, then buffer
XNI0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0 TB0 TRIM0 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB0 T0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0 T0 TB0 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* steering: bit high into E1, low into the dump
* lvt into E1: passes E1 when cold at ss; L=1u at least: leakage when hot
* W/L 0.14 a unit, every bit: about 15 mV across at ss, -40 C, 1.62 V
* dump switch the same W/L: off leakage in proportion to the bit
* L=4u: 0.75 units at W/L 0.105
XNE0 DK0 T0 E1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 DK0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1
XNI1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1 TB1 TRIM1 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB1 T1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 T1 TB1 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L=2u: 1.5 units at W/L 0.21
XNE1 DK1 T1 E1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1 DK1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2
XNI2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2 TB2 TRIM2 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB2 T2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 T2 TB2 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3 units at W/L 0.42
XNE2 DK2 T2 E1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2 DK2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 3
XNI3 TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3 TB3 TRIM3 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB3 T3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB3 T3 TB3 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 6 units at W/L 0.84
XNE3 DK3 T3 E1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND3 DK3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIT 4
XNI4 TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI4 TB4 TRIM4 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB4 T4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB4 T4 TB4 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 12 units at W/L 1.68
XNE4 DK4 T4 E1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XND4 DK4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* BIT 5
XNI5 TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI5 TB5 TRIM5 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB5 T5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB5 T5 TB5 VDDT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 24 units at W/L 3.36
XNE5 DK5 T5 E1 VSS sky130_fd_pr__nfet_01v8_lvt W=3.36 L=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XND5 DK5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

.ends loubri_trim

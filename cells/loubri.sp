.include loubri_core.sp
.include loubri_opamp.sp
.include loubri_trim.sp
.include loubri_startup.sp

.subckt loubri VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF
XCORE VDD VSS GATE A B EQB E1 VREF IB DK0 DK1 DK2 DK3 DK4 DK5 loubri_core
XAMP VDD VSS B A GATE IB PD loubri_opamp
XTRIM VDDT VSS E1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DK0 DK1 DK2 DK3 DK4 DK5 loubri_trim
XSTART VDD VSS B EQB GATE PD loubri_startup

* TRIM SUPPLY
* cut by PD: the trim cell's short inverters leak 1.45 nA at tt, 27 C, code 31
* L=0.5u: off leakage; carries no DC current while running
XPT VDDT PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT FILTER
* 20 pF with Rout: pole near 37 kHz, supply rejection at 100 kHz
XCOUT VREF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends loubri

.include loubri_core.sp
.include loubri_opamp.sp
.include loubri_trim.sp
.include loubri_startup.sp

.subckt loubri VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF
XCORE VDD VSS GATE A B EQB E1 VREF IB DK0 DK1 DK2 DK3 DK4 DK5 loubri_core
XAMP VDD VSS B A GATE IB PD loubri_opamp
XTRIM VDD VSS E1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DK0 DK1 DK2 DK3 DK4 DK5 PD loubri_trim
XSTART VDD VSS B EQB GATE PD loubri_startup

* OUTPUT FILTER
* 14 pF with Rout: pole near 53 kHz, supply rejection at 100 kHz
* no larger: its Rout*Cout tail is most of the start-up time
XCOUT VREF VSS sky130_fd_pr__cap_mim_m3_1 w=84 l=84
.ends loubri

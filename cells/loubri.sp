.include loubri_core.sp
.include loubri_opamp.sp
.include loubri_trim.sp
.include loubri_startup.sp
.include loubri_filter.sp
.include loubri_buffer.sp

.subckt loubri VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF VREFBUF
XCORE VDD VSS GATE A B EQB E1 VREF IB IBUF DK0 DK1 DK2 DK3 DK4 DK5 loubri_core
XAMP VDD VSS B A GATE IB PD loubri_opamp
XTRIM VDD VSS E1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DK0 DK1 DK2 DK3 DK4 DK5 PD loubri_trim
XSTART VDD VSS B EQB GATE PD S loubri_startup

* OUTPUT FILTER
* 12.9 pF with Rout: pole near 58 kHz, supply rejection at 100 kHz
* no larger: its Rout*Cout tail is most of the start-up time
* with the buffer's input, its switch and RF, about 14.3 pF on VREF as before the buffer
XCOUT VREF VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* BUFFERED OUTPUT
* RF and CF between VREF and the buffer's input; the timer on the detector's S
XFILT VDD VSS VREF S PD IBUF INB VREFBUF loubri_filter
* unity gain: the feedback wire at the top
XBUF VDD VSS INB VREFBUF VREFBUF IBUF PD loubri_buffer
.ends loubri

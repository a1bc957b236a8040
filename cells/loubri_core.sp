* MIRROR UNIT
* W=0.5u L=8u single finger: every mirror and DAC ratio is a count of this device
.subckt loubri_core_p8 D G S B
XU1 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU6 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU7 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU8 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends loubri_core_p8

* RESISTOR UNIT STRING
* w=1u l=30u, about 10.1 kohm: one unit everywhere, same head share and TC
.subckt loubri_core_r5 P N B
XU1 P n1 B sky130_fd_pr__res_high_po w=1 l=30
XU2 n1 n2 B sky130_fd_pr__res_high_po w=1 l=30
XU3 n2 n3 B sky130_fd_pr__res_high_po w=1 l=30
XU4 n3 n4 B sky130_fd_pr__res_high_po w=1 l=30
XU5 n4 N B sky130_fd_pr__res_high_po w=1 l=30
.ends loubri_core_r5

.subckt loubri_core VDD VSS GATE A B EQB E1 VREF IB IBUF DK0 DK1 DK2 DK3 DK4 DK5

* MIRROR
* 48 units each, L=8u: Early term
* every group's source sits 0.3 to 0.4 V below VDD: matching, supply rejection
XMA1 A GATE SA VDD loubri_core_p8
XMA2 A GATE SA VDD loubri_core_p8
XMA3 A GATE SA VDD loubri_core_p8
XMA4 A GATE SA VDD loubri_core_p8
XMA5 A GATE SA VDD loubri_core_p8
XMA6 A GATE SA VDD loubri_core_p8
XMB1 B GATE SB VDD loubri_core_p8
XMB2 B GATE SB VDD loubri_core_p8
XMB3 B GATE SB VDD loubri_core_p8
XMB4 B GATE SB VDD loubri_core_p8
XMB5 B GATE SB VDD loubri_core_p8
XMB6 B GATE SB VDD loubri_core_p8
XMO1 VREF GATE SO VDD loubri_core_p8
XMO2 VREF GATE SO VDD loubri_core_p8
XMO3 VREF GATE SO VDD loubri_core_p8
XMO4 VREF GATE SO VDD loubri_core_p8
XMO5 VREF GATE SO VDD loubri_core_p8
XMO6 VREF GATE SO VDD loubri_core_p8
* degeneration, 10 units a group
XRSA1 VDD rsa1 VSS loubri_core_r5
XRSA2 rsa1 SA VSS loubri_core_r5
XRSB1 VDD rsb1 VSS loubri_core_r5
XRSB2 rsb1 SB VSS loubri_core_r5
XRSO1 VDD rso1 VSS loubri_core_r5
XRSO2 rso1 SO VSS loubri_core_r5

* OP-AMP BIAS
* ten units, IM/4.8; 48 resistor units, the mirror's drop at nominal
* and near twice nominal current with GATE at ground
XMBIAS1 IB GATE SBIAS VDD loubri_core_p8
XMBIAS2 IB GATE SBIAS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBIAS3 IB GATE SBIAS VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRS1 VDD rs1 VSS loubri_core_r5
XRS2 rs1 rs2 VSS loubri_core_r5
XRS3 rs2 rs3 VSS loubri_core_r5
XRS4 rs3 rs4 VSS loubri_core_r5
XRS5 rs4 rs5 VSS loubri_core_r5
XRS6 rs5 rs6 VSS loubri_core_r5
XRS7 rs6 rs7 VSS loubri_core_r5
XRS8 rs7 rs8 VSS loubri_core_r5
XRS9 rs8 rs9 VSS loubri_core_r5
XRS10 rs9 rs10 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=1 l=30
XRS12 rs11 SBIAS VSS sky130_fd_pr__res_high_po w=1 l=30

* BUFFER BIAS
* ten units into the buffer's diode, as MBIAS: its current tracks IM
* 48 resistor units, the mirror's drop at nominal
XMBUF1 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF2 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF3 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF4 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF5 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF6 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF7 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF8 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF9 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF10 IBUF GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSBUF1 VDD rsbuf1 VSS loubri_core_r5
XRSBUF2 rsbuf1 rsbuf2 VSS loubri_core_r5
XRSBUF3 rsbuf2 rsbuf3 VSS loubri_core_r5
XRSBUF4 rsbuf3 rsbuf4 VSS loubri_core_r5
XRSBUF5 rsbuf4 rsbuf5 VSS loubri_core_r5
XRSBUF6 rsbuf5 rsbuf6 VSS loubri_core_r5
XRSBUF7 rsbuf6 rsbuf7 VSS loubri_core_r5
XRSBUF8 rsbuf7 rsbuf8 VSS loubri_core_r5
XRSBUF9 rsbuf8 rsbuf9 VSS loubri_core_r5
XRSBUF10 rsbuf9 rsbuf10 VSS sky130_fd_pr__res_high_po w=1 l=30
XRSBUF11 rsbuf10 rsbuf11 VSS sky130_fd_pr__res_high_po w=1 l=30
XRSBUF12 rsbuf11 SBUF VSS sky130_fd_pr__res_high_po w=1 l=30

* Q1 DAC
* every unit always on into E1 or the dump: one current through SD at every code
* 56 fixed units: nominal die near code 30
XMU1 E1 GATE SD VDD loubri_core_p8
XMU2 E1 GATE SD VDD loubri_core_p8
XMU3 E1 GATE SD VDD loubri_core_p8
XMU4 E1 GATE SD VDD loubri_core_p8
XMU5 E1 GATE SD VDD loubri_core_p8
XMU6 E1 GATE SD VDD loubri_core_p8
XMU7 E1 GATE SD VDD loubri_core_p8
* shared source, 4.67 units: the mirror's drop for 103 units
XRSD1 VDD rsd1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRSD2 rsd1 rsd2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRSD3 rsd2 rsd3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRSD4 rsd3 rsd4 VSS sky130_fd_pr__res_high_po w=1 l=30
XRSD5 rsd4 rsd5 VSS sky130_fd_pr__res_high_po w=1 l=30
XRSD6 rsd5 SD VSS sky130_fd_pr__res_high_po w=1 l=30
XRSD7 rsd4 SD VSS sky130_fd_pr__res_high_po w=1 l=30
* binary units, drains steered by the trim cell
* LSB 0.75 unit: range and step from one 27 C trim
* bit 0, three stacks of four
XMD0_11 DK0 GATE m01a VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_12 m01a GATE m01b VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_13 m01b GATE m01c VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_14 m01c GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_21 DK0 GATE m02a VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_22 m02a GATE m02b VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_23 m02b GATE m02c VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_24 m02c GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_31 DK0 GATE m03a VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_32 m03a GATE m03b VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_33 m03b GATE m03c VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_34 m03c GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1, three stacks of two
XMD1_11 DK1 GATE m11 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1_12 m11 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1_21 DK1 GATE m12 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1_22 m12 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1_31 DK1 GATE m13 VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1_32 m13 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bits 2 to 5, 3 to 24 units
XMD2_1 DK2 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2_2 DK2 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2_3 DK2 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_1 DK3 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_2 DK3 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_3 DK3 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_4 DK3 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_5 DK3 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_6 DK3 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_1 DK4 GATE SD VDD loubri_core_p8
XMD4_2 DK4 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_3 DK4 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_4 DK4 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_5 DK4 GATE SD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD5_1 DK5 GATE SD VDD loubri_core_p8
XMD5_2 DK5 GATE SD VDD loubri_core_p8
XMD5_3 DK5 GATE SD VDD loubri_core_p8

* R0
* 30 units a side, about 304 kohm
XR0A1 A r0a1 VSS loubri_core_r5
XR0A2 r0a1 r0a2 VSS loubri_core_r5
XR0A3 r0a2 r0a3 VSS loubri_core_r5
XR0A4 r0a3 r0a4 VSS loubri_core_r5
XR0A5 r0a4 r0a5 VSS loubri_core_r5
XR0A6 r0a5 VSS VSS loubri_core_r5
XR0B1 B r0b1 VSS loubri_core_r5
XR0B2 r0b1 r0b2 VSS loubri_core_r5
XR0B3 r0b2 r0b3 VSS loubri_core_r5
XR0B4 r0b3 r0b4 VSS loubri_core_r5
XR0B5 r0b4 r0b5 VSS loubri_core_r5
XR0B6 r0b5 VSS VSS loubri_core_r5

* RD
* 4 units a side: Rout/Rd sets the curvature weight a1
XRDA1 A rda1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRDA2 rda1 rda2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRDA3 rda2 rda3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRDA4 rda3 E1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRDB1 B rdb1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRDB2 rdb1 rdb2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRDB3 rdb2 rdb3 VSS sky130_fd_pr__res_high_po w=1 l=30
XRDB4 rdb3 E1 VSS sky130_fd_pr__res_high_po w=1 l=30

* RP
* 6 units plus 4 in parallel, 6.25 units: nominal code near 30
XRP1 B rp1 VSS loubri_core_r5
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1 l=30
XRP3 rp2 EQB VSS sky130_fd_pr__res_high_po w=1 l=30
XRP4 rp2 EQB VSS sky130_fd_pr__res_high_po w=1 l=30
XRP5 rp2 EQB VSS sky130_fd_pr__res_high_po w=1 l=30
XRP6 rp2 EQB VSS sky130_fd_pr__res_high_po w=1 l=30

* ROUT
* 21 units: Rout/R0 = 0.7 sets VREF at zero slope
XRO1 VREF ro1 VSS loubri_core_r5
XRO2 ro1 ro2 VSS loubri_core_r5
XRO3 ro2 ro3 VSS loubri_core_r5
XRO4 ro3 ro4 VSS loubri_core_r5
XRO5 ro4 VSS VSS sky130_fd_pr__res_high_po w=1 l=30

* BIPOLARS
* Q2 one unit at the array centre, QB 24 around it
XQ2 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB9 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB10 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB11 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB12 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB13 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB14 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB15 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB16 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB17 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB18 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB19 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB20 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB21 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB22 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB23 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB24 VSS VSS EQB sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q1 four units: density near Q2's
XQ1_1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_2 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_3 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_4 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends loubri_core

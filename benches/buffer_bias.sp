* BUFFER BIAS
* a GATE line like the core's: 48 units on 10 resistor units from VDD, diode-connected,
* about 77 nA a unit at tt
* PDB low (PD high) pulls GATE to VDD and opens the resistor's foot, as the core does in power-down
XBG1 GATE GATE BGS VDD loubri_buffer_bench_p8
XBG2 GATE GATE BGS VDD loubri_buffer_bench_p8
XBG3 GATE GATE BGS VDD loubri_buffer_bench_p8
XBG4 GATE GATE BGS VDD loubri_buffer_bench_p8
XBG5 GATE GATE BGS VDD loubri_buffer_bench_p8
XBG6 GATE GATE BGS VDD loubri_buffer_bench_p8
* degeneration, 10 units
XBGR1 VDD bgs1 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR2 bgs1 bgs2 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR3 bgs2 bgs3 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR4 bgs3 bgs4 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR5 bgs4 bgs5 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR6 bgs5 bgs6 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR7 bgs6 bgs7 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR8 bgs7 bgs8 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR9 bgs8 bgs9 0 sky130_fd_pr__res_high_po w=1 l=30
XBGR10 bgs9 BGS 0 sky130_fd_pr__res_high_po w=1 l=30
* the line's current, 48 units' worth: a degenerated kit NMOS from a fixed gate,
* so that the current stays put when VDD moves, as the core's loop holds IM
VBG BGG 0 1.13
XBGI GATE BGG BGI 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBGL1 BGI bgf1 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL2 bgf1 bgf2 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL3 bgf2 bgf3 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL4 bgf3 bgf4 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL5 bgf4 bgf5 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL6 bgf5 bgf6 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL7 bgf6 bgf7 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL8 bgf7 bgf8 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL9 bgf8 bgf9 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL10 bgf9 BGF 0 sky130_fd_pr__res_high_po w=1 l=30
XBGN BGF PDB 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBGP GATE PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MBUF
* ten units into the buffer's IB, on 48 resistor units, as MBIAS
* Vib reads their current
XMBUF1 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF2 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF3 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF4 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF5 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF6 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF7 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF8 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF9 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF10 IBM GATE SBUF VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMBUFR1 VDD sbuf1 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR2 sbuf1 sbuf2 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR3 sbuf2 sbuf3 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR4 sbuf3 sbuf4 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR5 sbuf4 sbuf5 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR6 sbuf5 sbuf6 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR7 sbuf6 sbuf7 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR8 sbuf7 sbuf8 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR9 sbuf8 sbuf9 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR10 sbuf9 sbuf10 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR11 sbuf10 sbuf11 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR12 sbuf11 sbuf12 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR13 sbuf12 sbuf13 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR14 sbuf13 sbuf14 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR15 sbuf14 sbuf15 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR16 sbuf15 sbuf16 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR17 sbuf16 sbuf17 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR18 sbuf17 sbuf18 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR19 sbuf18 sbuf19 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR20 sbuf19 sbuf20 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR21 sbuf20 sbuf21 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR22 sbuf21 sbuf22 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR23 sbuf22 sbuf23 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR24 sbuf23 sbuf24 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR25 sbuf24 sbuf25 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR26 sbuf25 sbuf26 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR27 sbuf26 sbuf27 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR28 sbuf27 sbuf28 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR29 sbuf28 sbuf29 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR30 sbuf29 sbuf30 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR31 sbuf30 sbuf31 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR32 sbuf31 sbuf32 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR33 sbuf32 sbuf33 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR34 sbuf33 sbuf34 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR35 sbuf34 sbuf35 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR36 sbuf35 sbuf36 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR37 sbuf36 sbuf37 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR38 sbuf37 sbuf38 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR39 sbuf38 sbuf39 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR40 sbuf39 sbuf40 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR41 sbuf40 sbuf41 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR42 sbuf41 sbuf42 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR43 sbuf42 sbuf43 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR44 sbuf43 sbuf44 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR45 sbuf44 sbuf45 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR46 sbuf45 sbuf46 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR47 sbuf46 sbuf47 0 sky130_fd_pr__res_high_po w=1 l=30
XMBUFR48 sbuf47 SBUF 0 sky130_fd_pr__res_high_po w=1 l=30
Vib IBM IB 0

* MIRROR UNITS, eight
.subckt loubri_buffer_bench_p8 D G S B
XU1 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU5 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU6 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU7 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU8 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends loubri_buffer_bench_p8

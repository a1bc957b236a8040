* BUFFER BIAS
* the core's output group: 48 units on 10 resistor units from VDD into Rout, 21 resistor units,
* with GATE set by an ideal amplifier so that the group's drain sits at 0.75 V: the core's IM = VREF / Rout,
* about 74 nA a unit at tt, with the kit's resistor corners; PDB low (PD high) puts GATE at VDD
XBG1 BGI GATE BGS VDD loubri_buffer_bench_p8
XBG2 BGI GATE BGS VDD loubri_buffer_bench_p8
XBG3 BGI GATE BGS VDD loubri_buffer_bench_p8
XBG4 BGI GATE BGS VDD loubri_buffer_bench_p8
XBG5 BGI GATE BGS VDD loubri_buffer_bench_p8
XBG6 BGI GATE BGS VDD loubri_buffer_bench_p8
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
* Rout, 21 units
XBGL1 BGI bgo1 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL2 bgo1 bgo2 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL3 bgo2 bgo3 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL4 bgo3 bgo4 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL5 bgo4 bgo5 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL6 bgo5 bgo6 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL7 bgo6 bgo7 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL8 bgo7 bgo8 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL9 bgo8 bgo9 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL10 bgo9 bgo10 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL11 bgo10 bgo11 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL12 bgo11 bgo12 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL13 bgo12 bgo13 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL14 bgo13 bgo14 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL15 bgo14 bgo15 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL16 bgo15 bgo16 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL17 bgo16 bgo17 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL18 bgo17 bgo18 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL19 bgo18 bgo19 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL20 bgo19 bgo20 0 sky130_fd_pr__res_high_po w=1 l=30
XBGL21 bgo20 0 0 sky130_fd_pr__res_high_po w=1 l=30
* gain 100 on GATE, Cout on the drain: one pole, crossover near 5 MHz
Bbg GATE 0 V = v(PDB) > 0.5 * v(VDD) ? max(0, min(v(VDD), 100 * (v(BGI) - 0.75))) : v(VDD)
Cbg BGI 0 14p

* MBUF
* ten units into the buffer's IB, on 48 resistor units, as MBIAS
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
* Vib reads their current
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
